import re
import subprocess

import pytest

from alduo import backend, build, views
from alduo.circuit import Circuit, CircuitError
from alduo.geometry import Rect
from alduo.layout import _close_notches
from conftest import ROOT, need


def test_both_back_ends_give_the_same_abstracts(built):
    for name in build.FAMILIES:
        _, c, a = built["pdkmaster"][name]
        _, _, b = built["gdstk"][name]
        family = build.FAMILIES[name]
        assert views.lef(c, a, family) == views.lef(c, b, family)


def test_pins_sit_on_the_track_grid(built):
    for name, (_, circuit, layout) in built["pdkmaster"].items():
        for r in layout.shapes.rects:
            if r.layer == "li1.pin":
                assert (r.x0 + r.x1) // 2 % 460 == 230, (name, r)
                assert (r.y0 + 85 - 170) % 340 == 0, (name, r)


# NODE LISTS FOR THE BENCHES
def _circuit(name):
    family = build.FAMILIES[name]
    return family.circuit(family.DRIVES[0], build.sizing_table())


def test_every_family_keeps_the_node_rule():
    for name in build.FAMILIES:
        _circuit(name).check_levels()


def test_a_restored_node_that_drives_no_gate_is_caught():
    c = _circuit("fa_dd")
    c.restored.append("S")
    with pytest.raises(CircuitError, match="restored node S drives no gate"):
        c.check_levels()


def test_a_restored_input_is_caught():
    c = _circuit("fa_sd")
    c.restored.append("A")
    with pytest.raises(CircuitError, match="restored node A is not driven inside the cell"):
        c.check_levels()


def test_a_pass_node_that_drives_a_gate_is_caught():
    c = _circuit("fa_dd")
    c.pass_nodes.append("H")
    with pytest.raises(CircuitError, match="pass node H drives a gate"):
        c.check_levels()


def test_a_pass_node_outside_the_cell_is_caught():
    c = _circuit("fa_sd")
    c.pass_nodes.append("Z")
    with pytest.raises(CircuitError, match="pass node Z is not driven inside the cell"):
        c.check_levels()


@pytest.mark.parametrize("name, node", [("fa_sd", "B_N"), ("cplxor2_dd", "QN"), ("buf", "XB")])
def test_an_unlisted_node_that_drives_a_gate_is_caught(name, node):
    c = _circuit(name)
    c.restored.remove(node)
    with pytest.raises(CircuitError, match=f"node {node} drives a gate but is neither restored nor an output"):
        c.check_levels()


def test_an_output_that_no_device_drives_is_caught():
    c = _circuit("cplxor2_dd")
    c.outputs.append("Y")
    with pytest.raises(CircuitError, match="output Y is driven by no device"):
        c.check_levels()


def test_a_small_circuit_that_keeps_the_rule_passes():
    c = Circuit("probe", ["A", "B"], ["X"])
    c.add("MPASS", "nfet_01v8", 0.42, 0.15, d="P", g="B", s="A")       # pass node P feeds a drain only
    c.add("MN", "nfet_01v8", 0.42, 0.15, d="Q", g="A", s="P")
    c.add("MP", "pfet_01v8", 0.42, 0.15, d="Q", g="A", s="VPWR")
    c.add("MNX", "nfet_01v8", 0.42, 0.15, d="X", g="Q", s="VGND")
    c.restored, c.pass_nodes = ["Q"], ["P"]
    c.check_levels()
    c.restored = []
    with pytest.raises(CircuitError, match="node Q drives a gate"):
        c.check_levels()


def test_build_refuses_a_circuit_that_breaks_the_rule(monkeypatch):
    family = build.FAMILIES["cplxor2_dd"]
    circuit = family.circuit

    def unlisted(drive, sizing):
        c = circuit(drive, sizing)
        c.restored = []
        return c

    monkeypatch.setattr(family, "circuit", unlisted)
    with pytest.raises(CircuitError, match="node Q drives a gate"):
        build.build("cplxor2_dd", None, backend.get("gdstk"))


# SIZING TABLE
def test_a_checkout_reads_the_repository_table():
    assert build.default_sizing_path() == ROOT / "sizing" / "restore.toml"


@pytest.mark.parametrize("text", [None, "[cplxor2_dd\nw = 0.42\n"], ids=["missing", "garbled"])
def test_an_unreadable_sizing_table_is_refused(tmp_path, text):
    table = tmp_path / "restore.toml"
    if text is not None:
        table.write_text(text)
    with pytest.raises(build.BuildError, match="sizing table"):
        build.sizing_table(table)


def test_restoring_pfets_follow_the_sizing_table(tmp_path):
    table = tmp_path / "restore.toml"
    text = (ROOT / "sizing" / "restore.toml").read_text()
    i = text.index("[cplxor2_dd]")
    j = text.index("\n[", i + 1)
    part = re.sub(r"^w = [0-9.]+$", "w = 0.5", text[i:j], flags=re.M)
    part = re.sub(r"^l = [0-9.]+$", "l = 0.2", part, flags=re.M)
    assert part != text[i:j]
    table.write_text(text[:i] + part + text[j:])
    c = build.FAMILIES["cplxor2_dd"].circuit(1, build.sizing_table(table))
    assert {(d.w, d.l) for d in c.devices if d.name.startswith("MREST")} == {(0.5, 0.2)}


def test_schematic_comes_from_the_circuit():
    c = build.FAMILIES["cplxor2_dd"].circuit(1, build.sizing_table())
    text = c.spice()
    assert text.splitlines()[1] == ".subckt alduo__cplxor2_dd_1 A A_N B B_N VGND VNB VPB VPWR X X_N"
    assert text.count("sky130_fd_pr__") == c.transistors() == 12


# NOTCHES
def test_a_gap_just_under_the_spacing_is_filled():
    a, b = Rect("li1", 0, 0, 170, 500), Rect("li1", 339, 0, 509, 500)
    assert _close_notches([a, b], 170) == [Rect("li1", 170, 0, 339, 500)]
    assert _close_notches([b, a], 170) == [Rect("li1", 170, 0, 339, 500)]


def test_a_gap_at_the_spacing_is_left():
    a, b = Rect("li1", 0, 0, 170, 500), Rect("li1", 340, 0, 510, 500)
    assert _close_notches([a, b], 170) == []


# FUNCTIONAL MODELS
def _iverilog(tmp_path, model, bench):
    iverilog, vvp = need("iverilog"), need("vvp")
    (tmp_path / "cell.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench)
    subprocess.run([iverilog, "-o", str(tmp_path / "sim"), str(tmp_path / "cell.v"), str(tmp_path / "bench.v")],
                   check=True, capture_output=True)
    run = subprocess.run([vvp, "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    return run.stdout


XOR_BENCH = """
module bench;
  reg a, b;
  wire x, x_n, y, y_n;
  alduo__cplxor2_dd_1 good (.X(x), .X_N(x_n), .A(a), .A_N(~a), .B(b), .B_N(~b));
  // a complement pin wired to the true rail, as a generator slip would
  alduo__cplxor2_dd_1 miswired (.X(y), .X_N(y_n), .A(a), .A_N(a), .B(b), .B_N(~b));
  integer k;
  initial begin
    for (k = 0; k < 4; k = k + 1) begin
      {a, b} = k; #1;
      $display("%b %b %b %b %b %b", a, b, x, x_n, y, y_n);
    end
  end
endmodule
"""


def test_xor_model_follows_its_function(tmp_path):
    family = build.FAMILIES["cplxor2_dd"]
    c = family.circuit(1, build.sizing_table())
    rows = _iverilog(tmp_path, views.verilog(c, family), XOR_BENCH).split()
    for k in range(4):
        a, b, x, x_n = rows[6 * k:6 * k + 4]
        assert x == str(int(a) ^ int(b)) and x_n == str(1 - (int(a) ^ int(b)))


def test_miswired_complement_gives_x(tmp_path):
    family = build.FAMILIES["cplxor2_dd"]
    c = family.circuit(1, build.sizing_table())
    rows = _iverilog(tmp_path, views.verilog(c, family), XOR_BENCH).split()
    for k in range(4):
        y, y_n = rows[6 * k + 4:6 * k + 6]
        assert y == "x" and y_n == "x"
