VENV := .venv
PYTHON := $(VENV)/bin/python
ALDUO := $(VENV)/bin/alduo
STAGE := scripts/stage
SIGNOFF := signoff run signoff/alduo.toml
GDSTK := -D backend=gdstk -D out=build/gdstk

.PHONY: lib test unit cells prims extract install signoff signoff-gdstk clean

lib: cells extract

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	$(VENV)/bin/pip install --quiet -e ".[pdkmaster]" \
		|| echo "install: PDKMaster cannot be installed, so the cells will be drawn with gdstk"
	touch $@

install: $(VENV)/.installed

build:
	mkdir -p build

cells: install | build
	$(STAGE) cells $(ALDUO) cells -o build
	@echo "cells: build/ was drawn with $$(cat build/backend)"
	$(STAGE) cells-gdstk env ALDUO_BACKEND=gdstk $(ALDUO) cells -o build/gdstk

prims: install | build
	$(STAGE) prims-pdkmaster env ALDUO_BACKEND=pdkmaster $(PYTHON) -m alduo.arrays -o build/prims
	$(STAGE) prims-gdstk env ALDUO_BACKEND=gdstk $(PYTHON) -m alduo.arrays -o build/gdstk/prims

extract: cells
	$(STAGE) extract signoff extract signoff/alduo.toml

unit: install | build
	$(STAGE) pytest $(PYTHON) -m pytest -q tests

signoff-gdstk: cells
	$(STAGE) signoff-gdstk $(SIGNOFF) $(GDSTK) --only drc,abutment,lvs,lef

signoff: lib
	$(STAGE) signoff bash -o pipefail -c 'backend=$$(cat build/backend) && $(SIGNOFF) -D backend=$$backend | tee build/signoff.txt'
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff-gdstk signoff

clean:
	rm -rf build
