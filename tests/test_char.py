import struct

import numpy as np
import pytest

from alduo import build
from alduo.char import build as charlib
from alduo.char import engine, events as ev, grid
from alduo.char.measure import crossing, edge, integral
from alduo.char.spice import SimulationError, read_raw

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def spec_of(short):
    family = build.FAMILIES[short]
    circuit = family.circuit(family.DRIVES[0], build.sizing_table())
    return charlib.cell_spec(short, family, circuit, ROOT / "cells" / f"{circuit.name}.spice")


# CROSSINGS AND INTEGRALS
RAMP_T = np.array([0.0, 1.0, 2.0, 3.0])
RAMP_V = np.array([0.0, 0.0, 1.0, 1.0])


def test_a_crossing_is_interpolated():
    assert crossing(RAMP_T, RAMP_V, 0.25, 0.0, True) == pytest.approx(1.25)
    assert crossing(RAMP_T, RAMP_V, 0.25, 0.0, False) is None


def test_a_crossing_just_past_the_window_is_not_found():
    assert crossing(RAMP_T, RAMP_V, 0.5, 0.0, True, before=1.49) is None
    assert crossing(RAMP_T, RAMP_V, 0.5, 0.0, True, before=1.51) == pytest.approx(1.5)


def test_slew_of_a_straight_ramp_is_six_tenths_of_it():
    mid, slew = edge(RAMP_T, RAMP_V * 1.8, 1.8, 0.0, True)
    assert mid == pytest.approx(1.5) and slew == pytest.approx(0.6)
    falling = edge(RAMP_T, (1 - RAMP_V) * 1.8, 1.8, 0.0, False)
    assert falling[1] == pytest.approx(0.6)
    assert edge(RAMP_T, RAMP_V * 1.8, 1.8, 0.0, False) is None


def test_integral_of_a_ramp():
    assert integral(RAMP_T, RAMP_V, 0.0, 3.0) == pytest.approx(1.5)
    assert integral(RAMP_T, RAMP_V, 1.5, 2.0) == pytest.approx(0.375)


# EVENTS
def test_every_xor_event_switches_both_rails_oppositely():
    found = ev.events(["A", "A_N", "B", "B_N"], build.FAMILIES["cplxor2_dd"].FUNCTION)
    assert len(found) == 8
    for event in found:
        senses = dict(event.outputs)
        assert set(senses) == {"X", "X_N"} and senses["X"] != senses["X_N"]


def test_carry_switches_only_where_the_other_inputs_differ():
    found = ev.events(["A", "B", "CI"], build.FAMILIES["fa_sd"].FUNCTION)
    for event in found:
        if event.group.true != "A":
            continue
        state = dict(event.state)
        assert ("CO" in dict(event.outputs)) == (state["B"] != state["CI"])


@pytest.mark.parametrize("text", ["A + B", "__import__('os')", "", "A ; B"])
def test_a_garbled_function_is_refused(text):
    with pytest.raises(ValueError):
        ev.evaluate(text, {"A": 1, "B": 0})


def test_senses_of_the_full_adder():
    spec = spec_of("fa_dd")
    group = next(g for g in spec.groups if g.true == "A")
    assert charlib.sense_of(spec, group, "A", "CO") == "positive_unate"
    assert charlib.sense_of(spec, group, "A_N", "CO") == "negative_unate"
    assert charlib.sense_of(spec, group, "A", "S") == "non_unate"
    assert charlib.sense_of(spec_of("buf"), spec_of("buf").groups[0], "A", "X") == "positive_unate"


# WALKS
def test_a_walk_sets_each_state_before_its_measured_events():
    spec = spec_of("fa_dd")
    group = spec.groups[0]
    items = [(5.0, 0.1, group, s) for s in engine.side_states(spec, group)] + \
            [(20.0, 0.1, group, s) for s in engine.side_states(spec, group)]
    steps, loads, stop = engine.walk(spec, items)
    levels = {g.true: 0 for g in spec.groups}
    seen = []
    for step in steps:
        if step.measured:
            seen.append((step.load_ff, tuple((g, b) for g, b in levels.items() if g != group.true), step.direction))
        levels[step.group.true] = 1 if step.direction == "rise" else 0
    wanted = [(load, s, d) for load, _, _, s in items for d in ("rise", "fall")]
    assert seen == wanted
    assert [value for _, value in loads] == [5.0, 20.0]
    starts = [step.start for step in steps]
    assert starts == sorted(starts) and stop > starts[-1]
    switch = loads[1][0]
    assert all(not (s.start < switch < s.start + engine.window_s(s.transition_ns)) for s in steps)


def test_complement_rails_mirror_the_true_rails():
    spec = spec_of("cplxor2_dd")
    items = [(1.0, 0.04, spec.groups[0], s) for s in engine.side_states(spec, spec.groups[0])]
    inst = engine.instance_for(spec, 1.8, items)
    assert [(t, 1.8 - v) for t, v in inst.waves["A"]] == inst.waves["A_N"]


# CHOICES
def _screen(spec, group, delays):
    """A screen record where the rise of S in each listed state has the delay given."""
    out = {}
    for state, delay in delays.items():
        for ti, li in grid.SCREEN:
            for direction in ("rise", "fall"):
                event = engine._event(spec, group, state, direction)
                result = engine.Measured()
                for output, _ in event.outputs:
                    result.delay[output] = delay
                key = (spec.loads_ff[li], grid.TRANSITIONS_NS[ti], group, state, direction)
                out[key] = (event, result)
    return out


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_state_is_chosen_in_either_order(order):
    spec = spec_of("fa_dd")
    group = spec.groups[0]
    states = engine.side_states(spec, group)
    slow, fast = (states[0], states[3]) if order == 0 else (states[3], states[0])
    screen = _screen(spec, group, {slow: 2e-10, fast: 1e-10})
    chosen = charlib.slowest_states(spec, screen)
    assert chosen[(group, "S", "rise")] == [slow]


@pytest.mark.parametrize("order", [0, 1])
def test_the_reference_state_switches_the_most_outputs(order):
    spec = spec_of("fa_dd")
    group = spec.groups[0]
    states = engine.side_states(spec, group)
    both = [s for s in states if dict(s)["B"] != dict(s)["CI"]]
    delays = {both[order]: 3e-10, both[1 - order]: 1e-10, states[0]: 9e-10}
    reference = charlib.reference_states(spec, _screen(spec, group, delays))
    assert reference[group] == both[order]


def test_a_missing_grid_point_stops_the_tables():
    spec = spec_of("buf")
    record = {"grid": {}, "reference": {spec.groups[0]: ()}}
    with pytest.raises(RuntimeError, match="no rise"):
        charlib.tables(spec, record, spec.groups[0], "X", "rise")


def test_capacitance_covers_the_spread_of_its_charges():
    for values in ([2.0, 3.0], [3.0, 2.0]):
        assert charlib.capacitance(values) == pytest.approx(6 ** 0.5)


# INDEX POINTS AND CORNERS
def test_load_index_runs_from_the_least_to_the_last_load():
    loads = grid.loads_ff("cplxor2_dd")
    assert len(loads) == 7 and loads[0] == 0.5 and loads[-1] == 20.0
    assert grid.loads_ff("buf")[-1] == 100.0
    assert 0.5 in grid.TRANSITIONS_NS and len(grid.TRANSITIONS_NS) == 7


def test_corners_come_from_the_limits_file():
    corners = grid.corners(ROOT / "signoff" / "alduo.limits.toml")
    assert corners["ss"].corner.vdd == 1.6 and corners["ss"].corner.temp == -40
    assert corners["tt"].lib.endswith("alduo_tt_025C_1v80.lib")


def test_a_missing_or_empty_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        grid.corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        grid.corners(empty)


# RAW FILES
def _raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"] + [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)] + ["Binary:"]
    body = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_a_raw_file_is_read(tmp_path):
    _raw(tmp_path / "a.raw", ["time", "v(x)"], [(0.0, 1.0), (1.0, 2.0)])
    vectors = read_raw(tmp_path / "a.raw")
    assert list(vectors["v(x)"]) == [1.0, 2.0]


def test_a_short_or_garbled_raw_file_fails(tmp_path):
    _raw(tmp_path / "short.raw", ["time", "v(x)"], [(0.0, 1.0)], points=2)
    with pytest.raises(SimulationError, match="not 2 x 2"):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: text\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    from alduo.char.spice import run
    with pytest.raises(SimulationError, match="ngspice"):
        run(tmp_path, "* broken\nx1 a b nokit_cell\n.control\ntran 1p 1n\nwrite out.raw\nquit\n.endc\n.end\n")


# LIMITS FROM THE SIZING STUDY
def test_limits_from_the_sizing_table_set_the_pins_and_the_load_index():
    family = build.FAMILIES["cplxor2_dd"]
    circuit = family.circuit(1, build.sizing_table())
    table = {"cplxor2_dd": {"w": 0.42, "l": 0.15, "limits": {
        "ss": {"max_transition_ns": {"A": 0.4}, "max_capacitance_ff": {"X": 12.0, "X_N": 14.0},
               "min_capacitance_ff": {"X": 2.5}}}}}
    spec = charlib.cell_spec("cplxor2_dd", family, circuit, "none.spice", table)
    assert spec.loads_ff[-1] == 14.0 and spec.loads_ff[0] == 0.5
    ss = grid.corners(ROOT / "signoff" / "alduo.limits.toml")["ss"].corner
    tt = grid.corners(ROOT / "signoff" / "alduo.limits.toml")["tt"].corner
    assert charlib.limit(spec, ss, "max_transition_ns", "A", 1.5) == 0.4
    assert charlib.limit(spec, tt, "max_transition_ns", "A", 1.5) == 1.5
    assert charlib.limit(spec, ss, "min_capacitance_ff", "X_N", None) is None


@pytest.mark.parametrize("limits", [{"ss": {"max_slew": {"A": 1}}}, {"ss": {"max_transition_ns": {"A": -1}}},
                                    {"ss": {"max_transition_ns": {"A": "fast"}}}, {"ss": 3}])
def test_garbled_limits_are_refused(limits):
    with pytest.raises(ValueError, match="sizing table"):
        grid.sizing_limits({"cplxor2_dd": {"limits": limits}}, "cplxor2_dd")


def test_cells_without_inputs_need_no_deck(tmp_path):
    found, costs = charlib.characterise([spec_of("tap")], grid.corners(ROOT / "signoff" / "alduo.limits.toml"),
                                        tmp_path, 1)
    assert found == {} and costs == []
