import errno
import os
import subprocess
import sys
from pathlib import Path

import pytest

from alduo import backend, build
from conftest import need


def alduo(*args, prefix=()):
    return subprocess.run([*prefix, sys.executable, "-m", "alduo", *args], capture_output=True, text=True)


def refused(run):
    lines = run.stderr.splitlines()
    return run.returncode == 2 and len(lines) == 1 and lines[0].startswith("alduo: ")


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


def test_unknown_cell_makes_no_folder(tmp_path):
    run = alduo("cell", "nokit_xor", "-o", str(tmp_path / "missing"))
    assert run.returncode == 2
    assert not list(tmp_path.iterdir())


def test_unknown_drive_is_refused(tmp_path):
    run = alduo("cell", "buf", "--drive", "3", "-o", str(tmp_path))
    assert run.returncode == 2 and "drives are 8" in run.stderr
    assert not list(tmp_path.iterdir())


def test_missing_folder_is_made(tmp_path):
    out = tmp_path / "missing" / "deeper"
    run = alduo("cell", "buf", "-o", str(out))
    assert run.returncode == 0, run.stderr
    assert sorted(p.name for p in out.iterdir()) == [f"alduo__buf_8.{k}" for k in ("gds", "lef", "spice", "v")]


# OUTPUT FOLDERS THAT CANNOT BE USED
@pytest.mark.parametrize("command", [["cell", "buf"], ["cells"]], ids=["cell", "cells"])
@pytest.mark.parametrize("below", ["", "sub"], ids=["file", "under-a-file"])
def test_a_file_is_no_folder(tmp_path, command, below):
    target = tmp_path / "plain"
    target.write_text("kept\n")
    run = alduo(*command, "-o", str(target / below if below else target))
    assert refused(run), run.stderr
    assert f"'{target}' is a file" in run.stderr
    assert [p.name for p in tmp_path.iterdir()] == ["plain"] and target.read_text() == "kept\n"


@pytest.mark.parametrize("command", [["cell", "buf"], ["cells"]], ids=["cell", "cells"])
@pytest.mark.parametrize("below", ["", "sub"], ids=["folder", "below-it"])
def test_an_unwritable_folder_is_refused(tmp_path, command, below):
    # Root writes through any mode bits, so the run drops the capabilities that let it
    prefix = ()
    if os.geteuid() == 0:
        prefix = (need("setpriv"), "--bounding-set=-dac_override,-dac_read_search")
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    try:
        run = alduo(*command, "-o", str(locked / below if below else locked), prefix=prefix)
    finally:
        locked.chmod(0o755)
    assert refused(run), run.stderr
    assert f"'{locked}' is not writable" in run.stderr
    assert not list(locked.iterdir())


# A FAILURE PART WAY THROUGH THE WRITE
@pytest.mark.parametrize("below", ["", "made"], ids=["existing-folder", "made-folder"])
def test_failure_mid_write_leaves_no_file(tmp_path, monkeypatch, below):
    out = tmp_path / below
    on_disk = []
    write_text = Path.write_text

    def failing(path, *args, **kwargs):
        if path.suffix == ".v":
            on_disk.extend(p.name for p in path.parent.iterdir())
            raise OSError(errno.ENOSPC, "deliberately broken for a test")
        return write_text(path, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", failing)
    with pytest.raises(build.BuildError, match="deliberately broken"):
        build.write_cell("buf", None, out, backend.get("gdstk"))
    assert {"alduo__buf_8.gds", "alduo__buf_8.spice"} <= set(on_disk)
    assert not list(tmp_path.iterdir())


def test_library_failure_mid_write_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "FAMILIES", {name: build.FAMILIES[name] for name in ("buf", "tap")})
    on_disk = []
    write_text = Path.write_text

    def failing(path, *args, **kwargs):
        if path.name == "backend":
            on_disk.extend(p.relative_to(path.parent) for p in path.parent.rglob("*") if p.is_file())
            raise OSError(errno.ENOSPC, "deliberately broken for a test")
        return write_text(path, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", failing)
    with pytest.raises(build.BuildError, match="deliberately broken"):
        build.write_all(tmp_path, backend.get("gdstk"))
    assert Path("gds/alduo__buf_8.gds") in on_disk
    assert not list(tmp_path.iterdir())
