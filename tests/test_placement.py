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
