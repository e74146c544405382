import pytest

from alduo import backend
from alduo.cells.common import GAP, row
from alduo.circuit import Circuit
from alduo.layout import CellLayout, LayoutError


def _columns(lay):
    """Net of every source and drain column, in column order."""
    return sorted((col, net) for placed in lay.fets for net, col, _ in placed.strips())


def _pair(fingers):
    c = Circuit("probe", ["A"], ["X", "X_N"])
    c.add("MN1", "nfet_01v8", 0.42, 0.15, d="X", g="A", s="VGND", fingers=fingers)
    c.add("MN2", "nfet_01v8", 0.42, 0.15, d="X_N", g="A", s="VGND", fingers=fingers)
    return c


def test_odd_fingers_share_the_middle_net():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    end = row(lay, _pair(1), "n", 3, ["MN1", "MN2"])
    assert _columns(lay) == [(3, "X"), (5, "VGND"), (5, "VGND"), (7, "X_N")]
    assert end == 7


def test_even_fingers_start_and_end_on_the_shared_net():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    end = row(lay, _pair(2), "n", 3, ["MN1", "MN2"])
    nets = [net for _, net in _columns(lay)]
    assert nets == ["VGND", "X", "VGND", "VGND", "X_N", "VGND"]
    assert end == 11


def test_devices_with_no_net_in_common_get_a_diffusion_each():
    c = Circuit("probe", ["A", "B"], ["X", "Y"])
    c.add("MN1", "nfet_01v8", 0.42, 0.15, d="X", g="A", s="P")
    c.add("MN2", "nfet_01v8", 0.42, 0.15, d="Y", g="B", s="Q")
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    end = row(lay, c, "n", 3, ["MN1", "MN2"])
    first, second = lay.fets
    assert second.sd_cols[0] == first.sd_cols[-1] + GAP and end == second.sd_cols[-1]


def test_the_cell_is_narrowed_to_its_devices():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    row(lay, _pair(2), "n", 3, ["MN1", "MN2"])
    lay.fit()
    assert lay.sites == 7      # last column 11 needs 2 * sites - 2 >= 11
    lay.fit(2)
    assert lay.sites == 9


def test_a_pin_on_no_device_is_refused():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    row(lay, _pair(1), "n", 3, ["MN1", "MN2"])
    with pytest.raises(LayoutError, match="pin Z is on no placed device"):
        lay.pin("Z")


def test_an_even_device_starts_on_its_drain_where_the_drain_is_shared():
    c = Circuit("probe", ["A"], ["X", "Y"])
    c.add("MN1", "nfet_01v8", 0.42, 0.15, d="VGND", g="A", s="X", fingers=2)
    c.add("MN2", "nfet_01v8", 0.42, 0.15, d="Y", g="A", s="VGND")
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    row(lay, c, "n", 3, ["MN1", "MN2"])
    assert [net for _, net in _columns(lay)] == ["VGND", "X", "VGND", "VGND", "Y"]


def _stacks():
    """Two input nfets on A around X, each on a stack node of its own, and a two-finger pfet on A over them."""
    c = Circuit("probe", ["A", "B"], ["X"])
    c.add("MF0", "nfet_01v8", 0.42, 0.15, d="S0", g="B", s="VGND")
    c.add("MN0", "nfet_01v8", 0.42, 0.15, d="X", g="A", s="S0")
    c.add("MN1", "nfet_01v8", 0.42, 0.15, d="X", g="A", s="S1")
    c.add("MF1", "nfet_01v8", 0.42, 0.15, d="S1", g="B", s="VGND")
    c.add("MP", "pfet_01v8", 0.84, 0.15, d="X", g="A", s="VPWR", fingers=2)
    return c


def test_a_pfet_takes_its_gates_from_two_nfets():
    c = _stacks()
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    row(lay, c, "n", 3, ["MF0", "MN0", "MN1", "MF1"])
    below = dict(lay.last_chain)
    inputs = [below["MN0"], below["MN1"]]
    row(lay, c, "p", below["MN0"].first_col, ["MP"], {"MP": inputs})
    pfet = lay.fets[-1]
    assert pfet.follower and all(n.partner is pfet for n in inputs)
    assert pfet.gate_cols == sorted(inputs[0].gate_cols + inputs[1].gate_cols)
    assert below["MF0"].partner is None and below["MF1"].partner is None


@pytest.mark.parametrize("wrong", ["columns", "gate"])
def test_a_pfet_refuses_gates_that_do_not_match(wrong):
    c = _stacks()
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    row(lay, c, "n", 3, ["MF0", "MN0", "MN1", "MF1"])
    below = dict(lay.last_chain)
    inputs = [below["MN0"], below["MF1"]] if wrong == "gate" else [below["MN0"], below["MN1"]]
    first = below["MN0"].first_col + (2 if wrong == "columns" else 0)
    with pytest.raises(LayoutError, match="cannot share the gate"):
        row(lay, c, "p", first, ["MP"], {"MP": inputs})


def _near(lay, names_cols):
    """nfets placed at the given first columns as they are, whatever the diffusion rules, so that only the
    joining of their threshold layers is judged."""
    for name, model, col in names_cols:
        lay.fet(name, model, 0.65, 0.15, 1, "n", col, f"{name}_D", "G", f"{name}_S")


def _lvtn(lay):
    return [r for r in lay.shapes.rects if r.layer == "lvtn"]


def test_lvtn_of_near_devices_is_joined():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    _near(lay, [("MN1", "nfet_01v8_lvt", 3), ("MN2", "nfet_01v8_lvt", 6)])
    first, second = ([r.moved(p.x0, p.y0) for r in p.fet.shapes.rects if r.layer == "lvtn"][0] for p in lay.fets)
    assert 0 < second.x0 - first.x1 < 380
    fills = lay._join_thresholds()
    assert [(f.layer, f.x0, f.x1) for f in fills] == [("lvtn", first.x1, second.x0)]


def test_lvtn_far_apart_is_left():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    _near(lay, [("MN1", "nfet_01v8_lvt", 3), ("MN2", "nfet_01v8_lvt", 9)])
    assert lay._join_thresholds() == []


def test_lvtn_is_not_joined_across_a_standard_gate():
    lay = CellLayout("probe", 40, backend.get("gdstk"))
    _near(lay, [("MN1", "nfet_01v8_lvt", 3), ("MN3", "nfet_01v8", 4), ("MN2", "nfet_01v8_lvt", 6)])
    with pytest.raises(LayoutError, match="across MN3"):
        lay._join_thresholds()
