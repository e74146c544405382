import pytest

from alduo.spread import cross, post

from conftest import ROOT

EVENTS = ROOT / "benches" / "events"


def result(measured):
    return post.Result(1, 1, [], [], [], [], [], [], measured)


def test_figures_agree_up_to_2_ps_and_not_past():
    assert cross.judge([("skew S/S_N", 100e-12, 101.99e-12, 1.99)])[0]
    assert not cross.judge([("skew S/S_N", 100e-12, 102.01e-12, 2.01)])[0]


def test_a_figure_missing_in_one_run_disagrees():
    assert not cross.judge([("settle S", 0.8e-9, None, None)])[0]
    assert not cross.judge([("settle S", None, 0.8e-9, None)])[0]
    assert cross.judge([("settle S", None, None, None)])[0]
    assert not cross.judge([])[0]


def test_differences_do_not_depend_on_which_run_is_first():
    one = result({(0, 3): {"skew S/S_N": 90e-12, "restore SX": 0.7e-9}})
    other = result({(0, 0): {"skew S/S_N": 93e-12, "restore SX": 0.69e-9}})
    forward = cross.compare(one, other, 3)
    backward = cross.compare(result({(0, 3): other.measured[(0, 0)]}), result({(0, 0): one.measured[(0, 3)]}), 3)
    assert [row[3] for row in forward] == pytest.approx([row[3] for row in backward])
    assert [row[3] for row in forward] == pytest.approx([10.0, 3.0])


def test_the_worst_slot_is_the_largest_skew_in_either_order():
    slots = [{}, {}]
    assert cross.worst_slot(result({(0, 0): {"skew X/X_N": 50e-12}, (0, 1): {"skew X/X_N": 80e-12}}), slots) == 1
    assert cross.worst_slot(result({(0, 0): {"skew X/X_N": 80e-12}, (0, 1): {"skew X/X_N": 50e-12}}), slots) == 0


@pytest.mark.parametrize("number", [0, 9, 15])
def test_the_one_instance_deck_repeats_the_slot(number, tmp_path):
    header, slots = post.read_manifest(ROOT / "benches" / "spread_fa_dd_1.sp")
    _, text = cross.single_deck("alduo__fa_dd_1", EVENTS, ROOT / "lib", slots[number])
    (tmp_path / "single.sp").write_text(text)
    one_header, one_slots = post.read_manifest(tmp_path / "single.sp")
    assert one_header["instances"] == 1 and len(one_slots) == 1
    keys = ("pin", "direction", "lead", "load", "before", "after")
    assert {k: one_slots[0][k] for k in keys} == {k: slots[number][k] for k in keys}
    assert "spread_switch" not in text.split(".model spread_switch", 1)[1]


def test_an_unknown_corner_fails():
    with pytest.raises(cross.CrossError, match="no corner nosuch"):
        cross.corner_of(ROOT / "signoff" / "alduo.limits.toml", "nosuch")
