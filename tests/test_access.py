import subprocess
import sys

import pytest

from alduo import access, build, views
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "access"


@pytest.fixture(scope="module")
def limits():
    return {r.macro: r for r in access.check(access.read(CASES / "limits.lef"))}


def run(*paths):
    return subprocess.run([sys.executable, "-m", "alduo.access", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


# LIMITS
def test_a_pin_boxed_in_0_005_too_close_has_no_access(limits):
    result = limits["boxed_in"]
    assert not result.ok
    assert result.slack == pytest.approx(-5)
    assert "short by 0.0050 um" in result.reason


def test_the_same_pin_at_exactly_the_spacing_has_access(limits):
    result = limits["just_free"]
    assert result.ok
    assert (result.point, result.direction, result.slack) == ((690, 1530), "N", 0)


def test_a_power_pin_counts_as_the_cells_metal(limits):
    assert not limits["rail_close"].ok
    assert limits["rail_free"].ok and limits["rail_free"].slack == 0


def test_the_via_pad_needs_the_spacing_too(limits):
    assert not limits["pad_close"].ok and limits["pad_close"].slack == pytest.approx(-5)
    assert limits["pad_free"].ok and limits["pad_free"].slack == 0


def test_corner_clearance_is_euclidean(limits):
    assert not limits["corner_close"].ok
    assert limits["corner_close"].slack == pytest.approx(-0.68, abs=0.01)
    assert limits["corner_clear"].ok
    assert limits["corner_clear"].slack == pytest.approx(0.71, abs=0.01)


def test_the_cut_must_lie_wholly_on_the_pin(limits):
    assert not limits["cut_off_pin"].ok
    assert limits["cut_off_pin"].reason == "no track point holds the mcon cut"
    assert limits["cut_on_two_rects"].ok


def test_the_wire_must_stay_inside_the_outline(limits):
    assert limits["outline_edge"].ok and limits["outline_edge"].direction == "E"
    assert not limits["outline_past"].ok


# CHOICE OF ACCESS
def test_the_direction_with_more_clearance_is_taken_either_way(limits):
    assert (limits["north_wider"].direction, limits["north_wider"].slack) == ("N", 160)
    assert (limits["south_wider"].direction, limits["south_wider"].slack) == ("S", 160)


def test_the_nearest_metal_sets_the_slack_in_either_order(limits):
    assert limits["nearer_first"].slack == 60
    assert limits["nearer_last"].slack == 60


# INPUTS THAT CANNOT BE READ
@pytest.mark.parametrize("name, message", [
    ("garbled_line.lef", ":6: unexpected 'ANTENNAGATEAREA 0.126 ;' in PIN P"),
    ("garbled_no_end.lef", ":10: PIN P has no END before 'PIN Q'"),
    ("garbled_rect.lef", ":8: RECT needs 4 values, found 3"),
])
def test_a_garbled_pin_block_fails(name, message):
    with pytest.raises(access.LefError, match=message):
        access.read(CASES / name)
    command = run(CASES / name)
    assert command.returncode == 2
    assert message in command.stderr


def test_a_pin_without_end_at_the_end_of_the_file_fails():
    text = (CASES / "limits.lef").read_text()
    text = text[:text.index("  END P")]
    with pytest.raises(access.LefError, match="PIN P has no END"):
        access.parse(text, "cut short")


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(access.LefError, match="cannot be read"):
        access.read(tmp_path / "nokit.lef")
    command = run(tmp_path / "nokit.lef", ROOT / "lef" / "alduo__buf_8.lef")
    assert command.returncode == 2
    assert "nokit.lef: cannot be read" in command.stderr


def test_a_pin_without_access_fails_the_command():
    command = run(CASES / "limits.lef")
    assert command.returncode == 1
    assert "boxed_in P: NO ACCESS" in command.stdout
    assert "16 signal pins, 6 without access" in command.stdout


# THE LIBRARY
def _library_pins():
    pins = set()
    for name, family in build.FAMILIES.items():
        for drive in family.DRIVES:
            circuit = family.circuit(drive, build.sizing_table())
            pins |= {(circuit.name, pin) for pin in circuit.inputs + circuit.outputs}
    return pins


def test_every_signal_pin_of_every_committed_lef_has_access():
    results = []
    for path in sorted((ROOT / "lef").glob("*.lef")):
        results += access.check(access.read(path))
    assert {(r.macro, r.pin) for r in results} == _library_pins()
    assert [(r.macro, r.pin, r.reason) for r in results if not r.ok] == []
    assert run(*sorted((ROOT / "lef").glob("*.lef"))).returncode == 0


def test_every_signal_pin_of_every_built_cell_has_access(built):
    results = []
    for backend_name, cells in built.items():
        for name, (family, circuit, layout) in cells.items():
            text = views.lef(circuit, layout, family)
            results += [(backend_name, r) for r in access.check(access.parse(text, f"{backend_name} {name}"))]
    expected = {(name, *pin) for name in built for pin in _library_pins()}
    assert {(name, r.macro, r.pin) for name, r in results} == expected
    assert [(name, r.macro, r.pin, r.reason) for name, r in results if not r.ok] == []
