import re
import shutil
from itertools import product

import pytest

from alduo.char import events as ev
from alduo.spread import deck

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "spread"
EVENTS = ROOT / "benches" / "events"


# COMMITTED FILES
@pytest.mark.parametrize("cell", deck.CELLS)
def test_committed_deck_is_the_generated_one(cell, tmp_path):
    # The committed Liberty stands in for build/lib, which signoff's rebuilt check holds equal to it
    path = deck.write(cell, EVENTS, ROOT / "lib", tmp_path)
    committed = ROOT / "benches" / path.name
    assert committed.read_text() == path.read_text(), f"run 'make spread-decks' and commit {committed}"


@pytest.mark.parametrize("cell", deck.CELLS)
def test_listed_events_switch_every_output_both_ways(cell):
    family, circuit = deck.circuit_of(cell)
    bench = deck.load_bench(cell, EVENTS, ROOT / "lib")
    slots = deck.schedule(ev.groups(circuit.inputs), bench.events)
    edges = set()
    for slot in slots:
        if slot.listed is None:
            continue
        for output, expression in family.FUNCTION.items():
            before, after = ev.evaluate(expression, slot.before), ev.evaluate(expression, slot.after)
            if before != after:
                edges.add((output, after))
    assert edges == {(output, value) for output in circuit.outputs for value in (0, 1)}


@pytest.mark.parametrize("cell", deck.CELLS)
def test_every_restored_node_has_its_logic(cell):
    _, circuit = deck.circuit_of(cell)
    assert set(deck.RESTORED_LOGIC[cell]) == set(circuit.restored)
    groups = ev.groups(circuit.inputs)
    for bits in product((0, 1), repeat=len(groups)):
        values = dict(zip((g.true for g in groups), bits))
        for expression in deck.RESTORED_LOGIC[cell].values():
            assert ev.evaluate(expression, values) in (0, 1)


# EVENTS FILES
@pytest.mark.parametrize("case, words", [
    ("events_garbled.toml", "not TOML"),
    ("events_missing_state.toml", "state must give exactly B"),
    ("events_wrong_pin.toml", "not the true rail"),
    ("events_wrong_value.toml", "0 or 1"),
    ("events_wrong_direction.toml", "neither rise nor fall"),
    ("events_other_cell.toml", "is for cell"),
    ("no_such_file.toml", "cannot be read"),
])
def test_a_bad_events_file_fails(case, words):
    with pytest.raises(deck.DeckError, match=words):
        deck.read_events(CASES / case, "alduo__cplxor2_dd_1")


# SCHEDULE
def test_moves_lead_into_each_state_one_input_at_a_time():
    _, circuit = deck.circuit_of("alduo__fa_dd_1")
    groups = ev.groups(circuit.inputs)
    events = deck.read_events(CASES / "events_apart.toml", "alduo__fa_dd_1")
    slots = deck.schedule(groups, events)
    assert [(s.group.true, s.direction, s.listed, s.load) for s in slots] == [
        ("A", "rise", 0, "min"), ("A", "fall", None, "min"), ("B", "rise", None, "min"),
        ("CI", "rise", None, "min"), ("B", "fall", 1, "min"),
        ("CI", "fall", None, "max"), ("A", "rise", 0, "max"), ("A", "fall", None, "max"),
        ("B", "rise", None, "max"), ("CI", "rise", None, "max"), ("B", "fall", 1, "max")]
    for first, second in zip(slots, slots[1:]):
        assert first.after == second.before
        assert first.end <= second.start
        changed = [k for k in second.before if second.before[k] != second.after[k]]
        assert changed == [second.group.true]


def test_the_walk_takes_the_order_with_the_fewest_moves_whatever_the_listed_order():
    _, circuit = deck.circuit_of("alduo__fa_dd_1")
    groups = ev.groups(circuit.inputs)
    events = deck.read_events(CASES / "events_order.toml", "alduo__fa_dd_1")
    assert deck.walk_order(events) == [0, 2, 1, 3]
    for listed in (events, [events[0], events[3], events[2], events[1]]):
        slots = deck.schedule(groups, listed)
        assert sum(slot.listed is None for slot in slots) == 3      # one in the first round, two in the second
        assert sorted(slot.listed for slot in slots if slot.listed is not None) == [0, 0, 1, 1, 2, 2, 3, 3]


def test_the_leading_rail_alternates_and_flips_between_passes():
    _, circuit = deck.circuit_of("alduo__fa_dd_1")
    bench = deck.load_bench("alduo__fa_dd_1", EVENTS, ROOT / "lib")
    slots = deck.schedule(ev.groups(circuit.inputs), bench.events)
    leads = [s.lead == s.group.true for s in slots]
    half = len(slots) // 2
    assert all(a != b for a, b in zip(leads[:half], leads[1:half]))
    assert [not lead for lead in leads[:half]] == leads[half:]


def test_rails_of_a_pair_move_100_ps_apart():
    _, circuit = deck.circuit_of("alduo__cplxor2_dd_1")
    groups = ev.groups(circuit.inputs)
    events = deck.read_events(EVENTS / "alduo__cplxor2_dd_1.toml", "alduo__cplxor2_dd_1")
    slots = deck.schedule(groups, events)
    changes = deck.rail_changes(slots, groups)
    for slot in slots:
        times = {rail: [t for t, _ in changes[rail] if slot.start <= t < slot.end] for rail in slot.group.rails}
        lag = next(rail for rail in slot.group.rails if rail != slot.lead)
        assert times[slot.lead] == [slot.start]
        assert times[lag] == [pytest.approx(slot.start + 0.1)]


# LIBERTY
def libraries(tmp_path, first, second):
    paths = []
    for name, (transition, capacitance) in (("a.lib", first), ("b.lib", second)):
        text = (CASES / "buf.lib").read_text()
        text = text.replace("max_transition : 1.2", f"max_transition : {transition}")
        text = text.replace("max_capacitance : 0.1", f"max_capacitance : {capacitance}")
        (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    return paths


def test_liberty_limits_take_the_tighter_corner_in_either_order(tmp_path):
    for first, second in (((1.2, 0.1), (1.4, 0.08)), ((1.4, 0.08), (1.2, 0.1))):
        pins = deck.liberty_pins(libraries(tmp_path, first, second), "alduo__buf_8")
        assert pins["A"].max_transition_ns == pytest.approx(1.2)
        assert pins["X"].max_capacitance_ff == pytest.approx(80)


def test_a_pin_without_max_transition_fails(tmp_path):
    shutil.copy(CASES / "buf.lib", tmp_path / "buf.lib")
    text = (tmp_path / "buf.lib").read_text().replace("      max_transition : 1.2;\n", "")
    (tmp_path / "buf.lib").write_text(text.replace("  default_max_transition : 1.5;\n", ""))
    events = tmp_path / "events"
    events.mkdir()
    shutil.copy(EVENTS / "alduo__buf_8.toml", events)
    with pytest.raises(deck.DeckError, match="no max_transition"):
        deck.load_bench("alduo__buf_8", events, tmp_path)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no Liberty"):
        deck.load_bench("alduo__buf_8", EVENTS, tmp_path)


def test_a_garbled_liberty_fails(tmp_path):
    (tmp_path / "bad.lib").write_text((CASES / "buf.lib").read_text()[:200])
    with pytest.raises(deck.DeckError, match="cannot be parsed"):
        deck.liberty_pins([str(tmp_path / "bad.lib")], "alduo__buf_8")


def test_edge_capacitance_gives_the_transition():
    limits = deck.PinLimits("input", capacitance_ff=6.0, max_transition_ns=1.5)
    value = deck.edge_capacitance_ff(limits)
    tau = (value + 6.0) * 1e-15 * (deck.EDGE_OHMS + deck.DRIVER_OHMS)
    assert tau * 1.3862944 == pytest.approx(1.5e-9)
    with pytest.raises(deck.DeckError):
        deck.edge_capacitance_ff(deck.PinLimits("input", capacitance_ff=6.0, max_transition_ns=0.005))


def test_edge_share_shortens_the_edge():
    limits = deck.PinLimits("input", capacitance_ff=6.0, max_transition_ns=0.3)
    value = deck.edge_capacitance_ff(limits, 0.89)
    tau = (value + 6.0) * 1e-15 * (deck.EDGE_OHMS + deck.DRIVER_OHMS)
    assert tau * 1.3862944 == pytest.approx(0.89 * 0.3e-9)
    assert deck.edge_capacitance_ff(limits, 1.0) == deck.edge_capacitance_ff(limits)
    for outside in (0.0, -0.5, 1.001):
        with pytest.raises(deck.DeckError):
            deck.edge_capacitance_ff(limits, outside)


def test_one_liberty_file_is_read_alone():
    files = deck.built_libraries(ROOT / "lib")
    assert len(files) == 2
    assert deck.built_libraries(files[0]) == [files[0]]
    one = deck.liberty_pins([files[0]], "alduo__cplxor2_dd_1")
    both = deck.liberty_pins(files, "alduo__cplxor2_dd_1")
    assert both["A"].max_transition_ns <= one["A"].max_transition_ns


# DECK TEXT
def test_each_instance_has_its_own_drivers_and_loads(tmp_path):
    text = deck.write("alduo__fa_dd_1", EVENTS, ROOT / "lib", tmp_path).read_text()
    assert text.splitlines()[0].startswith("Spread bench of alduo__fa_dd_1")
    assert text.splitlines()[1].startswith("* Generated by python -m alduo.spread.deck")
    cells = re.findall(r"^x(\d+) .* alduo__fa_dd_1$", text, re.M)
    assert cells == [str(k) for k in range(deck.INSTANCES)]
    drivers = re.findall(r"^xd(\d+)_(\w+) s_\w+ k\1_\2 vdd 0 spread_driver", text, re.M)
    assert len(drivers) == deck.INSTANCES * 6 and len(set(drivers)) == len(drivers)
    switched = re.findall(r"^sx(\d+)_(\w+) k\1_\2 kx\1_\2 load_in 0 spread_switch$", text, re.M)
    assert len(switched) == deck.INSTANCES * 4
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert tran.group(3) == deck.MAX_STEP
