import subprocess

import pytest

from alduo import backend, build, tech, views
from conftest import need


def _fill(drive, name="gdstk"):
    return build.build("fill", drive, backend.get(name))


# WIDTHS
def test_fillers_are_one_two_and_four_sites():
    assert build.FAMILIES["fill"].DRIVES == (1, 2, 4)
    for drive in (1, 2, 4):
        _, circuit, layout = _fill(drive)
        assert circuit.name == f"alduo__fill_{drive}"
        assert layout.width == drive * tech.SITE_W
        boundary = [r for r in layout.shapes.rects if r.layer == "prboundary"]
        assert [(r.x0, r.y0, r.x1, r.y1) for r in boundary] == [(0, 0, drive * tech.SITE_W, tech.ROW_H)]


@pytest.mark.parametrize("drive", [0, 3, 5])
def test_a_filler_of_another_width_is_refused(drive):
    with pytest.raises(build.BuildError, match=f"cell 'fill' has no drive {drive}; its drives are 1, 2, 4"):
        build.resolve("fill", drive)


def test_a_filler_without_a_drive_is_one_site():
    _, drive = build.resolve("fill", None)
    assert drive == 1


# BANDS
def _covers(layout, layer, x0, y0, x1, y1):
    return any(r.layer == layer and r.x0 <= x0 and r.y0 <= y0 and r.x1 >= x1 and r.y1 >= y1
               for r in layout.shapes.rects)


@pytest.mark.parametrize("name", backend.NAMES)
@pytest.mark.parametrize("drive", [1, 2, 4])
def test_wells_and_implants_span_the_filler(name, drive):
    _, _, layout = _fill(drive, name)
    w, h, edge, ext = layout.width, tech.ROW_H, tech.NWELL_Y, tech.NWELL_EXT
    assert _covers(layout, "nwell", -ext, edge, w + ext, h + ext)
    assert _covers(layout, "nsdm", 0, -ext, w, edge)
    assert _covers(layout, "psdm", 0, edge, w, h + ext)
    assert not _covers(layout, "nwell", 0, edge - 1, w, edge)


def test_a_filler_holds_no_device_and_no_signal_pin():
    _, circuit, layout = _fill(4)
    assert circuit.devices == [] and circuit.inputs == [] and circuit.outputs == []
    assert circuit.ports == ["VGND", "VNB", "VPB", "VPWR"]
    assert not [r for r in layout.shapes.rects if r.layer in ("diff", "tap", "poly", "li1", "li1.pin")]
    assert sorted(label.text for label in layout.shapes.labels) == ["VGND", "VNB", "VPB", "VPWR"]


# ABSTRACT AND MODEL
def test_lef_class_follows_the_family():
    classes = {}
    for short in ("fill", "tap", "buf"):
        family, circuit, layout = build.build(short, None, backend.get("gdstk"))
        text = views.lef(circuit, layout, family)
        classes[short] = [line.strip() for line in text.splitlines() if line.strip().startswith("CLASS")]
    assert classes == {"fill": ["CLASS CORE SPACER ;"], "tap": ["CLASS CORE WELLTAP ;"], "buf": ["CLASS CORE ;"]}


FILL_BENCH = """
module bench;
  wire vgnd = 1'b0, vnb = 1'b0, vpb = 1'b1, vpwr = 1'b1;
`ifdef USE_POWER_PINS
  alduo__fill_2 gap (.VGND(vgnd), .VNB(vnb), .VPB(vpb), .VPWR(vpwr));
`else
  alduo__fill_2 gap ();
`endif
  initial $display("built");
endmodule
"""


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power-pins"])
def test_filler_model_compiles_with_and_without_power_pins(tmp_path, power):
    iverilog, vvp = need("iverilog"), need("vvp")
    family, circuit, _ = _fill(2)
    (tmp_path / "cell.v").write_text(views.verilog(circuit, family))
    (tmp_path / "bench.v").write_text(FILL_BENCH)
    define = ["-DUSE_POWER_PINS"] if power else []
    subprocess.run([iverilog, *define, "-o", str(tmp_path / "sim"), str(tmp_path / "cell.v"), str(tmp_path / "bench.v")],
                   check=True, capture_output=True)
    run = subprocess.run([vvp, "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    assert run.stdout.split() == ["built"]
