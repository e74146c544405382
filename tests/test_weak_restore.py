"""Whether the weak-restore fault loses only at the slow corner: on the patched copy the tt item of
cplxor2_dd_1-good must still pass (signoff sim at tt, the row's two samples)."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "weak_restore.patch"
BENCH = "spread_cplxor2_dd_1"
NEEDED = 0.99                   # the row's min, as a mean of its samples
SAMPLES = 2
COPIED = ("src", "sizing", "signoff", "cells", "lef", "benches", "pyproject.toml")


def ok_shares(text):
    found = [float(value) for value in re.findall(r"^\s*ok_share\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)]
    if len(found) != SAMPLES:
        raise AssertionError(f"signoff sim printed {len(found)} ok_share figures, not {SAMPLES}:\n{text[-2000:]}")
    return found


def test_ok_shares_are_read():
    assert ok_shares("ok_share = 1\nskew_p99_ps = 60\nok_share = 0.98\n") == [1.0, 0.98]
    for broken in ("ok_share = 1\n", "ok_share = one\nok_share = 1\n", ""):
        with pytest.raises(AssertionError):
            ok_shares(broken)


# Listed miss: cplxor2_dd_1's tt item is itself marginal at the chosen width (0.99), because a few mismatch
# instances let A's 100 ps rail skew through whatever the pull-up width; at 1.05, 1.26 and 1.365 um the patched
# copy gave 0.97, 0.98 and 0.98 at tt, so no narrower pull-up was found that loses at ss alone.
@pytest.mark.xfail(strict=True, reason="the tt item of cplxor2_dd_1-good is marginal (0.99 at 1.47 um) and "
                                       "misses on the patched copy too (0.97 at 1.05 um)")
def test_weak_restore_passes_at_tt(tmp_path):
    for tool in ("signoff", "patch", "magic"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    built = ROOT / "build" / "gds"
    if not built.is_dir():
        pytest.fail(f"no {built}; run 'make lib' first")

    # Patched copy, with the other cells as built
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in COPIED:
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / name)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    (copy / ".venv").symlink_to(ROOT / ".venv")        # the bench's post script runs from it
    shutil.copytree(built, copy / "build" / "gds")
    shutil.copytree(ROOT / "build" / "lef", copy / "build" / "lef")
    drawn = subprocess.run([sys.executable, "-m", "alduo", "cell", "cplxor2_dd", "-o", "build/gds"], cwd=copy,
                           capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy / "src")))
    assert drawn.returncode == 0, drawn.stderr

    run = subprocess.run(["signoff", "sim", "signoff/alduo.toml", BENCH, "--corner", "tt",
                          "--samples", str(SAMPLES)], cwd=copy, capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    shares = ok_shares(run.stdout)
    assert sum(shares) / len(shares) >= NEEDED, shares
