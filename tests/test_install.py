import os
import shutil
import subprocess
import sys

import pytest

from alduo import backend, build
from conftest import ROOT


def _without_pdkmaster(tmp_path):
    """The environment of a machine where PDKMaster is installed but cannot be imported."""
    package = tmp_path / "broken" / "c4m"
    (package / "pdk").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "pdk" / "__init__.py").write_text("raise ImportError('deliberately broken for a test')\n")
    env = dict(os.environ, PYTHONPATH=str(tmp_path / "broken"))
    env.pop("ALDUO_BACKEND", None)
    return env


def _alduo(env, *args, cwd=None):
    return subprocess.run([sys.executable, "-m", "alduo", *args], env=env, cwd=cwd, capture_output=True, text=True)


# FALL BACK TO GDSTK
def test_cell_falls_back_to_gdstk_without_pdkmaster(tmp_path):
    run = _alduo(_without_pdkmaster(tmp_path), "cell", "cplxor2_dd", "-o", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert "falling back to gdstk" in run.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == \
        [f"alduo__cplxor2_dd_1.{k}" for k in ("gds", "lef", "spice", "v")]


def test_library_falls_back_to_gdstk_and_records_it(tmp_path):
    out = tmp_path / "new" / "lib"
    run = _alduo(_without_pdkmaster(tmp_path), "cells", "-o", str(out))
    assert run.returncode == 0, run.stderr
    assert "falling back to gdstk" in run.stderr
    assert (out / "backend").read_text() == "gdstk\n"
    cells = [f"{circuit}.gds" for circuit in ("alduo__cplxor2_dd_1", "alduo__fa_sd_1", "alduo__fa_dd_1",
                                                "alduo__buf_8", "alduo__tap_1", "alduo__fill_1", "alduo__fill_2",
                                                "alduo__fill_4")]
    assert sorted(p.name for p in (out / "gds").iterdir()) == sorted(cells)


@pytest.mark.parametrize("name", backend.NAMES)
def test_library_records_its_back_end(tmp_path, monkeypatch, name):
    monkeypatch.setattr(build, "FAMILIES", {"tap": build.FAMILIES["tap"]})
    build.write_all(tmp_path, backend.get(name))
    assert (tmp_path / "backend").read_text() == f"{name}\n"


# INSTALL WITHOUT THE SOURCE TREE
def test_a_plain_install_builds_a_cell(tmp_path):
    # Build from a copy, because pip builds in place and would leave its build/ in ours
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    ignored = shutil.ignore_patterns("__pycache__", "*.egg-info")
    for folder in ("src", "sizing"):
        shutil.copytree(ROOT / folder, source / folder, ignore=ignored)
    site = tmp_path / "site"
    pip = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--no-index",
                          "--no-build-isolation", "--target", str(site), str(source)],
                         capture_output=True, text=True)
    assert pip.returncode == 0, pip.stderr
    packaged = site / "alduo" / "sizing" / "restore.toml"
    assert packaged.read_bytes() == (ROOT / "sizing" / "restore.toml").read_bytes()

    shutil.rmtree(source)
    env = dict(os.environ, PYTHONPATH=str(site), ALDUO_BACKEND="gdstk")
    code = "from alduo import build; print(build.__file__); print(build.default_sizing_path())"
    where = subprocess.run([sys.executable, "-c", code], env=env, cwd=tmp_path, capture_output=True, text=True)
    assert where.stdout.split() == [str(site / "alduo" / "build.py"), str(packaged)], where.stderr
    run = _alduo(env, "cell", "cplxor2_dd", "-o", str(tmp_path / "out"), cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == \
        [f"alduo__cplxor2_dd_1.{k}" for k in ("gds", "lef", "spice", "v")]
