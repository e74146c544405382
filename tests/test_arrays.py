import os
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from alduo import arrays, backend, tech, views
from alduo.geometry import Label, Rect, Shapes, distance
from alduo.prims import FingeredFet, PrimitiveError, ViaStack, WellTap, abutment_box

BACKENDS = [backend.get(name) for name in backend.NAMES]
CATALOGUE = {a.name: a for a in arrays.catalogue()}
DEVICELESS = [name for name, a in CATALOGUE.items() if all(u.primitive != "fet" for u in a.units)]


def _primitives(drawer):
    for model in tech.MODELS:
        for fingers in (1, 2, 4):
            yield FingeredFet(model, 0.425, 0.155, fingers, backend=drawer)
    yield FingeredFet("nfet_01v8", 2.0, 0.5, 3, backend=drawer)
    yield WellTap("p", 0.17, 0.69, backend=drawer)
    yield WellTap("n", 0.17, 1.7, backend=drawer)
    yield ViaStack("li1", "met1", backend=drawer)
    yield ViaStack("li1", "met2", backend=drawer)
    yield ViaStack("li1", "met2", 2, 2, backend=drawer)


def _too_close(a, b):
    """Shapes of one layer, one from each copy, closer than the layer's spacing."""
    out = []
    for ra in a.rects:
        if ra.layer in tech.FILLED:
            continue
        rule = tech.RULES[tech.SPACING[ra.layer]]
        out += [(ra, rb) for rb in b.rects if rb.layer == ra.layer and distance(ra, rb) < rule]
    return out


# ABUTMENT BOX
@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_neighbours_on_the_abutment_box_keep_every_spacing(drawer):
    for prim in _primitives(drawer):
        box, shapes = prim.abutment, prim.tiled()
        for dx, dy in ((box.width, 0), (0, box.height)):
            assert not _too_close(shapes, shapes.moved(dx, dy)), (prim, dx, dy)


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_filled_layers_meet_at_the_shared_edge(drawer):
    for prim in _primitives(drawer):
        box, shapes = prim.abutment, prim.tiled()
        for layer in tech.FILLED:
            rects = shapes.on(layer)
            if rects:
                assert rects == [box.on(layer)], (prim, layer)
                assert not [r for r in prim.shapes.on(layer) if r.x0 < box.x0 or r.x1 > box.x1
                            or r.y0 < box.y0 or r.y1 > box.y1]


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_one_grid_step_closer_than_the_box_breaks_a_spacing(drawer):
    for prim in _primitives(drawer):
        box, shapes = prim.abutment, prim.tiled()
        for dx, dy in ((box.width - tech.GRID, 0), (0, box.height - tech.GRID)):
            assert _too_close(shapes, shapes.moved(dx, dy)), (prim, dx, dy)


def test_box_takes_the_widest_margin_in_either_order():
    diff = Rect("diff", 0, 0, 1000, 500)
    li = Rect("li1", -100, 200, 50, 900)       # li1 reaches further out, with a smaller margin
    for rects in ([diff, li], [li, diff]):
        box = abutment_box(Shapes(rects=rects))
        assert (box.x0, box.y0, box.x1, box.y1) == (-185, -135, 1135, 985)


def test_filled_layers_have_no_margin_in_the_box():
    box = abutment_box(Shapes(rects=[Rect("diff", 0, 0, 500, 500), Rect("nsdm", -125, -125, 625, 625)]))
    assert (box.x0, box.x1) == (-135, 635)
    box = abutment_box(Shapes(rects=[Rect("diff", 0, 0, 500, 500), Rect("nsdm", -140, -140, 640, 640)]))
    assert (box.x0, box.x1) == (-140, 640)


def test_box_of_nothing_or_an_unknown_layer_is_refused():
    with pytest.raises(PrimitiveError, match="empty"):
        abutment_box(Shapes())
    with pytest.raises(PrimitiveError, match="nokit"):
        abutment_box(Shapes(rects=[Rect("nokit", 0, 0, 10, 10)]))


# DESCRIPTIONS
def test_sweep_holds_every_size_asked_for():
    for model in arrays.FET_MODELS:
        sweep = CATALOGUE[f"prim_sweep_{model}"]
        sizes = {(u.params["w"], u.params["l"], u.params["fingers"]) for u in sweep.units if u.primitive == "fet"}
        assert {u.params["model"] for u in sweep.units if u.primitive == "fet"} == {model}
        assert {0.42, 0.425, 1.0, 2.0} <= {w for w, _, _ in sizes}
        assert {0.15, 0.155, 0.5} <= {l for _, l, _ in sizes}
        assert {1, 2, 3, 4} <= {f for _, _, f in sizes}
        assert len(sizes) == 48


def test_every_primitive_has_both_arrays():
    for stem in [*arrays.FET_MODELS, "ptap", "ntap", "via_li1_met1", "via_li1_met2"]:
        assert {f"prim_{stem}_2x2", f"prim_{stem}_row8"} <= set(CATALOGUE)
    assert len(CATALOGUE["prim_nfet_01v8_2x2"].units) == 4
    assert len(CATALOGUE["prim_via_li1_met2_row8"].units) == 8


def test_hvt_array_has_a_standard_vt_neighbour_in_one_well():
    array = CATALOGUE["prim_pfet_hvt_beside_svt"]
    assert array.well and array.abut
    assert Counter(u.params["model"] for u in array.units) == {"pfet_01v8_hvt": 3, "pfet_01v8": 1}


# SCHEMATIC AGAINST THE LAYOUT DESCRIPTION
def _devices_in_schematic(text):
    found = Counter()
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            size = dict(word.split("=") for word in words[6:])
            found[(words[5].replace("sky130_fd_pr__", ""), tech.exact_nm(float(size["w"])),
                   tech.exact_nm(float(size["l"])))] += 1
    return found


def test_schematic_lists_every_device_of_the_description():
    drawer = backend.get("gdstk")
    for array in CATALOGUE.values():
        drawn = Counter()
        for unit in array.units:
            if unit.primitive == "fet":
                p = unit.params
                drawn.update(FingeredFet(p["model"], p["w"], p["l"], p["fingers"], backend=drawer).devices)
        assert _devices_in_schematic(arrays.schematic(array)) == drawn, array.name


def test_a_dropped_device_is_seen():
    array = CATALOGUE["prim_nfet_01v8_2x2"]
    text = arrays.schematic(array)
    lines = text.splitlines()
    shorter = "\n".join(lines[:2] + lines[3:])
    assert _devices_in_schematic(shorter) != _devices_in_schematic(text)


def test_schematic_ports_are_the_description_ports():
    for array in CATALOGUE.values():
        header = arrays.schematic(array).splitlines()[1].split()
        assert header[:2] == [".subckt", array.name]
        assert header[2:] == arrays.ports(array)
        assert len(set(header[2:])) == len(header[2:])


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_every_port_is_labelled_on_its_metal(drawer):
    metal = {label: drawn for drawn, label in arrays.LABEL.items()}
    for array in CATALOGUE.values():
        shapes = arrays.layout(array, drawer)
        assert {label.text for label in shapes.labels} == set(arrays.ports(array)), array.name
        for label in shapes.labels:
            assert any(r.x0 <= label.x <= r.x1 and r.y0 <= label.y <= r.y1 for r in shapes.on(metal[label.layer]))


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_every_edge_of_every_array_is_on_the_grid(drawer):
    for array in CATALOGUE.values():
        for r in arrays.layout(array, drawer).rects:
            assert all(v % tech.GRID == 0 for v in (r.x0, r.y0, r.x1, r.y1)), (array.name, r)


def _gates(shapes):
    """Poly over diffusion; PDKMaster's diffusion comes in overlapping pieces, so each gate once."""
    out = set()
    for p in shapes.on("poly"):
        for d in shapes.on("diff"):
            x0, y0, x1, y1 = max(p.x0, d.x0), max(p.y0, d.y0), min(p.x1, d.x1), min(p.y1, d.y1)
            if x0 < x1 and y0 < y1 and d.y0 <= p.y0 + tech.RULES["poly.8"] <= d.y1:
                out.add(Rect("gate", x0, y0, x1, y1))
    return sorted(out, key=lambda r: (r.y0, r.x0))


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_hvtp_keeps_off_the_standard_gate_and_covers_the_hvt_ones(drawer):
    shapes = arrays.layout(CATALOGUE["prim_pfet_hvt_beside_svt"], drawer)
    hvtp = shapes.on("hvtp")
    enc = tech.RULES["hvtp.3"]
    covered = [g for g in _gates(shapes)
               if any(h.x0 <= g.x0 - enc and h.x1 >= g.x1 + enc and h.y0 <= g.y0 - enc and h.y1 >= g.y1 + enc
                      for h in hvtp)]
    standard = [g for g in _gates(shapes) if g not in covered]
    assert len(covered) == 6 and len(standard) == 2
    assert min(distance(g, h) for g in standard for h in hvtp) >= tech.RULES["hvtp.4"]
    assert min(distance(g, c) for g in standard for c in covered) >= tech.RULES["hvtp.3"] + tech.RULES["hvtp.4"]


# PORT NETS OF THE DEVICE-LESS ARRAYS
def _write(tmp_path, array, shapes):
    path = tmp_path / f"{array.name}.gds"
    views.gds_library(arrays.Drawn(array.name, shapes)).write_gds(str(path))
    return path


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
@pytest.mark.parametrize("name", DEVICELESS)
def test_deviceless_arrays_have_their_port_nets(tmp_path, drawer, name):
    array = CATALOGUE[name]
    assert arrays.port_problems(_write(tmp_path, array, arrays.layout(array, drawer)), array) == []


def _broken(array, change):
    shapes = arrays.layout(array, backend.get("gdstk"))
    change(shapes)
    return shapes


def _first_via_gone(shapes):
    first = min(shapes.on("via"), key=lambda r: (r.y0, r.x0))
    shapes.rects.remove(first)


def _first_two_bridged(shapes):
    pads = sorted(shapes.on("met2"), key=lambda r: (r.y0, r.x0))
    shapes.add(Rect("met2", pads[0].x0, pads[0].y0, pads[1].x1, pads[0].y1))


def _label_gone(shapes):
    shapes.labels = [label for label in shapes.labels if label.text != "P3"]


def _label_off_metal(shapes):
    label = next(label for label in shapes.labels if label.text == "P2")
    label.x -= 2000


def _stray_label(shapes):
    pad = shapes.on("met2")[0]
    shapes.labels.append(Label("met2.label", "nokit", pad.x0 + 10, pad.y0 + 10))


def _tap_contact_gone(shapes):
    tap = min(shapes.on("tap"), key=lambda r: (r.y0, r.x0))
    shapes.rects = [r for r in shapes.rects if not (r.layer == "licon1" and tap.x0 <= r.x0 and r.x1 <= tap.x1
                                                    and tap.y0 <= r.y0 and r.y1 <= tap.y1)]


@pytest.mark.parametrize("name, change, problem", [
    ("prim_via_li1_met2_2x2", _first_via_gone, "port P0 does not reach li1"),
    ("prim_via_li1_met2_2x2", _first_two_bridged, "ports P0 and P1 are one net"),
    ("prim_via_li1_met2_2x2", _label_gone, "port P3 has no label"),
    ("prim_via_li1_met2_2x2", _label_off_metal, "label P2 lies on no met2"),
    ("prim_via_li1_met2_2x2", _stray_label, "label nokit names no port"),
    ("prim_ptap_2x2", _tap_contact_gone, "port VNB is in 2 pieces"),
    ("prim_ntap_row8", _tap_contact_gone, "port VPB is in 2 pieces"),
])
def test_a_broken_port_net_is_found(tmp_path, name, change, problem):
    array = CATALOGUE[name]
    assert problem in arrays.port_problems(_write(tmp_path, array, _broken(array, change)), array)


def test_port_nets_of_a_missing_or_garbled_file_cannot_be_judged(tmp_path):
    array = CATALOGUE["prim_ptap_2x2"]
    with pytest.raises(arrays.ArrayError, match="does not exist"):
        arrays.port_problems(tmp_path / "nokit.gds", array)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(arrays.ArrayError, match="cannot be read"):
        arrays.port_problems(garbled, array)
    other = _write(tmp_path, CATALOGUE["prim_ntap_2x2"], arrays.layout(CATALOGUE["prim_ntap_2x2"],
                                                                        backend.get("gdstk")))
    with pytest.raises(arrays.ArrayError, match="no cell prim_ptap_2x2"):
        arrays.port_problems(other, array)


def test_arrays_with_devices_are_left_to_signoff(tmp_path):
    with pytest.raises(arrays.ArrayError, match="holds devices"):
        arrays.port_problems(tmp_path / "any.gds", CATALOGUE["prim_nfet_01v8_2x2"])


# CONFIGURATION
def _configured_cells(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def test_signoff_configuration_lists_every_array():
    path = Path(__file__).resolve().parents[1] / "signoff" / "prims.toml"
    assert _configured_cells(path) == list(CATALOGUE)


def test_an_array_left_out_of_the_configuration_is_seen(tmp_path):
    path = Path(__file__).resolve().parents[1] / "signoff" / "prims.toml"
    shorter = tmp_path / "prims.toml"
    shorter.write_text(path.read_text().replace('"prim_pfet_hvt_beside_svt",', ""))
    assert _configured_cells(shorter) != list(CATALOGUE)


# COMMAND LINE
def test_generator_writes_every_layout_and_schematic(tmp_path):
    env = dict(os.environ, ALDUO_BACKEND="gdstk")
    run = subprocess.run([sys.executable, "-m", "alduo.arrays", "-o", str(tmp_path)], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in CATALOGUE:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith("* Generated by")


def test_generator_with_an_unknown_back_end_fails(tmp_path):
    env = dict(os.environ, ALDUO_BACKEND="nokit")
    run = subprocess.run([sys.executable, "-m", "alduo.arrays", "-o", str(tmp_path)], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "unknown back-end 'nokit'" in run.stderr
    assert not (tmp_path / "gds").exists()


def test_a_drain_strap_may_not_cross_into_the_row_above():
    array = arrays.fet_array("nfet_01v8", "2x2")
    for unit in array.units:
        unit.params["fingers"] = 3
    with pytest.raises(arrays.ArrayError, match="row above"):
        arrays.layout(array, backend.get("gdstk"))
