import subprocess
import sys

import pytest

from alduo import build, views


def alduo(*args):
    return subprocess.run([sys.executable, "-m", "alduo", *args], capture_output=True, text=True)


def test_cell_writes_its_four_views(tmp_path):
    run = alduo("cell", "cplxor2_dd", "-o", str(tmp_path))
    assert run.returncode == 0, run.stderr
    names = sorted(p.name for p in tmp_path.iterdir())
    assert names == [f"alduo__cplxor2_dd_1.{k}" for k in ("gds", "lef", "spice", "v")]
    assert all(str(tmp_path / n) in run.stdout for n in names)


def test_unknown_cell_is_refused_with_the_list(tmp_path):
    run = alduo("cell", "nokit_xor", "-o", str(tmp_path))
    assert run.returncode == 2
    assert "unknown cell 'nokit_xor'" in run.stderr and "cplxor2_dd" in run.stderr and "buf" in run.stderr
    assert not list(tmp_path.iterdir())


def test_unknown_drive_is_refused(tmp_path):
    run = alduo("cell", "buf", "--drive", "3", "-o", str(tmp_path))
    assert run.returncode == 2 and "drives are 8" in run.stderr
    assert not list(tmp_path.iterdir())


def test_missing_folder_is_refused(tmp_path):
    run = alduo("cell", "buf", "-o", str(tmp_path / "missing"))
    assert run.returncode == 2 and "does not exist" in run.stderr


def test_a_file_is_no_folder(tmp_path):
    target = tmp_path / "plain"
    target.write_text("")
    run = alduo("cell", "buf", "-o", str(target))
    assert run.returncode == 2


def test_failure_mid_write_leaves_no_file(tmp_path, monkeypatch):
    def broken(*args):
        raise RuntimeError("deliberately broken for a test")
    monkeypatch.setattr(views, "verilog", broken)
    with pytest.raises(RuntimeError):
        build.write_cell("buf", None, tmp_path)
    assert not list(tmp_path.iterdir())
