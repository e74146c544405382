import subprocess

from alduo import build, tech, views
from alduo.geometry import Rect
from alduo.layout import _close_notches
from conftest import need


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


def test_cell_width_is_whole_sites(built):
    for name, (_, circuit, layout) in built["pdkmaster"].items():
        assert layout.width % tech.SITE_W == 0
        boundary = [r for r in layout.shapes.rects if r.layer == "prboundary"][0]
        assert (boundary.x1, boundary.y1) == (layout.width, tech.ROW_H)


def test_rails_are_met1_centred_on_the_edges(built):
    for name, (_, circuit, layout) in built["pdkmaster"].items():
        rails = [r for r in layout.shapes.rects if r.layer == "met1.pin"]
        assert {(r.y0, r.y1) for r in rails} == {(-480, 480), (tech.ROW_H - 480, tech.ROW_H + 480)}


def test_restored_nodes_drive_gates():
    for name, family in build.FAMILIES.items():
        c = family.circuit(family.DRIVES[0], build.sizing_table())
        if c.devices:
            assert c.restored, name
        assert set(c.restored) <= c.gate_nets(), name
        assert not set(c.pass_nodes) & c.gate_nets(), name


def test_a_listed_node_that_drives_no_gate_is_caught():
    c = build.FAMILIES["fa_dd"].circuit(1, build.sizing_table())
    c.restored.append("S")
    assert not set(c.restored) <= c.gate_nets()


def test_restoring_pfets_follow_the_sizing_table(tmp_path):
    table = tmp_path / "restore.toml"
    table.write_text("[cplxor2_dd]\nw = 0.5\nl = 0.2\n")
    c = build.FAMILIES["cplxor2_dd"].circuit(1, build.sizing_table(table))
    assert {(d.w, d.l) for d in c.devices if d.name.startswith("MREST")} == {(0.5, 0.2)}


def test_schematic_comes_from_the_circuit():
    c = build.FAMILIES["cplxor2_dd"].circuit(1, build.sizing_table())
    text = c.spice()
    assert text.splitlines()[1] == ".subckt alduo__cplxor2_dd_1 A A_N B B_N VGND VNB VPB VPWR X X_N"
    assert text.count("sky130_fd_pr__") == c.transistors() == 10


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
