VENV := .venv
PYTHON := $(VENV)/bin/python
ALDUO := $(VENV)/bin/alduo
STAGE := scripts/stage
SIGNOFF := signoff run signoff/alduo.toml
GDSTK := -D backend=gdstk -D out=build/gdstk
export FLOW_HOME ?= /opt/orfs/flow
BLOCK := alduo_csa4
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/alduo/$(BLOCK)/base
BLOCK_FLOW := MAKEFLAGS= make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/$(BLOCK)/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=2

.PHONY: lib test unit cells prims extract liberty lib-check spread-events install block signoff signoff-gdstk \
	signoff-prims clean spread-decks spread-cross spread spread-case datasheets size

lib: cells extract liberty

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

prims: cells
	$(STAGE) prims env ALDUO_BACKEND=$$(cat build/backend) $(PYTHON) -m alduo.arrays -o build/prims
	$(STAGE) prims-gdstk env ALDUO_BACKEND=gdstk $(PYTHON) -m alduo.arrays -o build/gdstk/prims

signoff-prims: prims
	$(STAGE) signoff-prims bash -o pipefail -c 'signoff run signoff/prims.toml -D backend=$$(cat build/backend) | tee build/signoff-prims.txt'
	tail -n 1 build/signoff-prims.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
	$(STAGE) signoff-prims-gdstk bash -o pipefail -c 'signoff run signoff/prims.toml -D backend=gdstk -D out=build/gdstk/prims | tee build/signoff-prims-gdstk.txt'
	tail -n 1 build/signoff-prims-gdstk.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

extract: cells
	$(STAGE) extract signoff extract signoff/alduo.toml

liberty: extract
	$(STAGE) liberty $(ALDUO) lib

spread-events: liberty
	$(STAGE) spread-events $(PYTHON) -m alduo.spread.events -o benches/events

lib-check: liberty
	$(STAGE) lib-check $(ALDUO) lib --check

unit: install | build
	$(STAGE) pytest $(PYTHON) -m pytest -q tests

# The flow's results, logs and reports all go under build/block, which is emptied first
block: liberty
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(STAGE) block-platform $(PYTHON) -m alduo.block.platform -o build/platform/alduo
	$(STAGE) block-models $(PYTHON) -m alduo.block.csa4 --models build/cells --work $(BLOCK_WORK)/sim-models
	$(STAGE) block-flow bash -o pipefail -c '$(BLOCK_FLOW) > $(BLOCK_WORK)/flow.log 2>&1 \
		|| { tail -n 30 $(BLOCK_WORK)/flow.log; exit 1; }'
	tac $(BLOCK_WORK)/flow.log | sed '/^Log  *Elapsed/q' | tac | grep -v '^make'
	$(STAGE) block-routed $(PYTHON) -m alduo.block.csa4 --netlist $(BLOCK_RESULTS)/6_final.v \
		--source blocks/$(BLOCK).v --models build/cells --work $(BLOCK_WORK)/sim-routed
	$(STAGE) block-skew $(PYTHON) -m alduo.block.skew --netlist blocks/$(BLOCK).v \
		--routed $(BLOCK_RESULTS)/6_final.v --spef $(BLOCK_RESULTS)/6_final.spef \
		--input-transition-ps 100 --output-load-ff 5 --pending signoff/pending

# The spread decks are committed; a unit test holds them equal to what this writes from lib/
spread-decks: liberty
	$(STAGE) spread-decks $(PYTHON) -m alduo.spread.deck --lib build/lib -o benches

# The array, a one-instance walk and one slot alone, without mismatch: about two and a half CPU minutes
spread-cross: liberty
	$(STAGE) spread-cross $(PYTHON) -m alduo.spread.cross fa_dd_1 --corner ss

# Every single-pair event of the central cells with mismatch at every corner and temperature, at max_transition
# edges; about ten CPU hours. It writes doc/spread.md and build/spread/, and is not part of make test.
# A reduced set: make spread SPREAD_ARGS="--only 'cplxor2_dd_1:*:*' --workers 3"
spread: liberty
	$(STAGE) spread $(PYTHON) -m alduo.spread.study $(SPREAD_ARGS)

# The tt draw of cplxor2_dd_1 that review rows name: every edge with each rail leading at both loads, six seeds
# (300 instances), each driver's edge at 0.89 of the tt max_transition so that every pin edge stays inside it.
# About ten CPU minutes; it writes doc/spread-case.md and build/spread-case/, and is not part of make test.
spread-case: liberty
	$(STAGE) spread-case $(PYTHON) -m alduo.spread.study --only 'cplxor2_dd_1:tt:25' \
		--lib build/lib/alduo_tt_025C_1v80.lib --seeds 1-6 --edge-share 0.89 --edges-inside --no-compare \
		--work build/spread-case --doc doc/spread-case.md

# Sheets of the central cells from the committed Liberty and a signoff run's spread figures
DATASHEET_RUN ?= build/signoff/alduo-pdkmaster
datasheets: install
	$(PYTHON) -m alduo.datasheet --signoff $(DATASHEET_RUN) --out doc/datasheets

# The sizing study of the three CPL cells at tt and ss; it writes sizing/restore.toml and build/sizing/
size: liberty
	$(STAGE) size-cplxor2_dd_1 $(ALDUO) size cplxor2_dd_1 --write
	$(STAGE) size-fa_dd_1 $(ALDUO) size fa_dd_1 --write
	$(STAGE) size-fa_sd_1 $(ALDUO) size fa_sd_1 --write

signoff-gdstk: cells
	$(STAGE) signoff-gdstk $(SIGNOFF) $(GDSTK) --only drc,abutment,lvs,lef

signoff: lib block
	$(STAGE) signoff bash -o pipefail -c 'backend=$$(cat build/backend) && $(SIGNOFF) -D backend=$$backend | tee build/signoff.txt'
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: lib unit signoff-gdstk signoff-prims lib-check signoff

clean:
	rm -rf build
