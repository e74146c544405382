import os
import subprocess
import sys

import pytest

from alduo import backend, tech
from alduo.geometry import Rect
from alduo.prims import FingeredFet, PrimitiveError, ViaStack, WellTap

BACKENDS = [backend.get(name) for name in backend.NAMES]


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_user_call_gives_four_fingers_of_one_micron(drawer):
    fet = FingeredFet("nfet_01v8", w=1.0, l=0.15, fingers=4, backend=drawer)
    assert fet.devices == [("nfet_01v8", 1000, 150)] * 4
    diff = [r for r in fet.shapes.rects if r.layer == "diff"]
    assert max(r.height for r in diff) == 1000
    gates = {(r.x0, r.x1) for r in fet.shapes.rects if r.layer == "poly"}
    assert len(gates) == 4 and all(x1 - x0 == 150 for x0, x1 in gates)
    assert len(fet.ports["S"]) + len(fet.ports["D"]) == 5


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_least_sizes_are_accepted(drawer):
    fet = FingeredFet("pfet_01v8", w=0.42, l=0.15, fingers=1, backend=drawer)
    assert fet.devices == [("pfet_01v8", 420, 150)]


@pytest.mark.parametrize("kwargs, words", [
    (dict(model="nfet_01v8", w=0.41, l=0.15, fingers=1), "0.41"),
    (dict(model="nfet_01v8", w=1.0, l=0.14, fingers=1), "0.14"),
    (dict(model="nfet_01v8", w=0.418, l=0.15, fingers=1), r"0\.418 um is under 0\.42 um \(difftap\.2"),
    (dict(model="nfet_01v8", w=1.0, l=0.148, fingers=1), r"0\.148 um is under 0\.15 um \(poly\.1a"),
    (dict(model="nfet_01v8", w=0.4225, l=0.15, fingers=1), r"0\.4225 um is off the 5 nm grid \(x\.1b\)"),
    (dict(model="nfet_01v8", w=1.0, l=0.1525, fingers=1), r"0\.1525 um is off the 5 nm grid \(x\.1b\)"),
    (dict(model="nfet_01v8", w="1.0", l=0.15, fingers=1), "number"),
    (dict(model="nfet_01v8", w=1.0, l=0.15, fingers=0), "fingers"),
    (dict(model="nokit_fet", w=1.0, l=0.15, fingers=1), "nokit_fet"),
])
def test_invalid_parameters_are_refused(kwargs, words):
    with pytest.raises(PrimitiveError, match=words):
        FingeredFet(backend=backend.get("gdstk"), **kwargs)


@pytest.mark.parametrize("w, l", [(0.41, 0.15), (0.418, 0.15), (1.0, 0.148), (0.4225, 0.15)])
def test_refusal_comes_before_any_back_end_is_loaded(monkeypatch, w, l):
    def explode(*args, **kwargs):
        raise AssertionError("drawn before the check")
    monkeypatch.setattr(backend, "get", explode)
    with pytest.raises(PrimitiveError):
        FingeredFet("nfet_01v8", w=w, l=l, fingers=1)


def _gates(fet):
    """Each gate as (x0, x1, y0, y1): poly over diffusion."""
    diff = [r for r in fet.shapes.rects if r.layer == "diff"]
    y0, y1 = min(r.y0 for r in diff), max(r.y1 for r in diff)
    return sorted({(r.x0, r.x1, r.y0, r.y1) for r in fet.shapes.rects if r.layer == "poly"}), (y0, y1)


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
@pytest.mark.parametrize("model", list(tech.MODELS))
@pytest.mark.parametrize("w, l", [(0.425, 0.15), (1.0, 0.155), (0.425, 0.155), (0.42, 0.5)])
def test_legal_sizes_are_drawn_exactly(drawer, model, w, l):
    fet = FingeredFet(model, w=w, l=l, fingers=3, backend=drawer)
    gates, (d0, d1) = _gates(fet)
    assert d1 - d0 == tech.exact_nm(w)
    assert len(gates) == 3
    for x0, x1, y0, y1 in gates:
        assert x1 - x0 == tech.exact_nm(l)
        assert d0 - y0 >= tech.RULES["poly.8"] and y1 - d1 >= tech.RULES["poly.8"]
    for r in fet.shapes.rects:
        assert all(v % tech.GRID == 0 for v in (r.x0, r.y0, r.x1, r.y1)), r
    assert fet.devices == [(model, tech.exact_nm(w), tech.exact_nm(l))] * 3


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "pfet_01v8_hvt"])
def test_threshold_layer_encloses_every_gate(drawer, model):
    layer, rule = tech.MODELS[model]["vt"]
    enc = tech.RULES[rule]
    fet = FingeredFet(model, w=0.425, l=0.155, fingers=2, backend=drawer)
    gates, (d0, d1) = _gates(fet)
    cover = [r for r in fet.shapes.rects if r.layer == layer]
    for x0, x1, _, _ in gates:
        assert any(c.x0 <= x0 - enc and c.x1 >= x1 + enc and c.y0 <= d0 - enc and c.y1 >= d1 + enc
                   for c in cover), (layer, x0, x1)


def test_standard_models_draw_no_threshold_layer():
    for drawer in BACKENDS:
        for model in ("nfet_01v8", "pfet_01v8"):
            fet = FingeredFet(model, w=0.42, l=0.15, backend=drawer)
            assert not {"lvtn", "hvtp"} & {r.layer for r in fet.shapes.rects}


def test_both_back_ends_agree_on_diffusion_and_gates():
    for model in tech.MODELS:
        a, b = (FingeredFet(model, w=0.425, l=0.155, fingers=2, backend=d) for d in BACKENDS)
        assert _gates(a) == _gates(b)
        assert a.abutment == b.abutment


@pytest.mark.parametrize("kwargs, words", [
    (dict(kind="p", w=0.165, h=0.69), r"under 0\.17 um \(licon\.1"),
    (dict(kind="p", w=0.17, h=0.40), r"under 0\.41 um \(licon\.7"),
    (dict(kind="p", w=0.17, h=0.41), r"under 0\.07011 um2 \(nsd\.10b"),
    (dict(kind="n", w=0.1725, h=0.69), r"off the 5 nm grid \(x\.1b\)"),
])
def test_taps_that_break_a_rule_are_refused(kwargs, words):
    with pytest.raises(PrimitiveError, match=words):
        WellTap(backend=backend.get("gdstk"), **kwargs)


def test_least_tap_area_is_accepted_and_is_the_default_height():
    for h in (0.415, None):
        tap = WellTap("p", 0.17, h, backend=backend.get("gdstk"))
        assert [r for r in tap.shapes.rects if r.layer == "tap"] == [Rect("tap", 0, 0, 170, 415)]
    tap = WellTap("n", 0.3, backend=backend.get("gdstk"))
    assert [(r.width, r.height) for r in tap.shapes.rects if r.layer == "tap"] == [(300, 410)]


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
@pytest.mark.parametrize("top", ["met1", "met2"])
def test_single_via_stack_meets_every_least_area(drawer, top):
    stack = ViaStack("li1", top, backend=drawer)
    for layer, rule in ViaStack.AREA.items():
        pads = stack.shapes.on(layer)
        if layer == "met2" and top == "met1":
            assert not pads
            continue
        assert max(r.width * r.height for r in pads) >= tech.RULES[rule], layer


def test_long_gate_takes_a_wider_pitch():
    fet = FingeredFet("pfet_01v8", w=0.42, l=1.0, fingers=1, backend=backend.get("gdstk"))
    assert fet.pitch == 1380
    assert fet.pitch >= 1000 + 2 * tech.RULES["licon.11"] + tech.RULES["licon.1"]


@pytest.mark.parametrize("drawer", BACKENDS, ids=backend.NAMES)
def test_taps_and_via_stacks_draw(drawer):
    tap = WellTap("n", 0.17, 0.69, backend=drawer)
    assert [r for r in tap.shapes.rects if r.layer == "tap"]
    assert [r for r in tap.shapes.rects if r.layer == "nsdm"]
    stack = ViaStack("li1", "met2", 2, 1, backend=drawer)
    assert len([r for r in stack.shapes.rects if r.layer == "mcon"]) == 2
    with pytest.raises(PrimitiveError):
        ViaStack("met1", "li1")
    with pytest.raises(PrimitiveError):
        WellTap("x", 0.17)


def _choose(env_backend, fake_broken_pdk, tmp_path):
    env = dict(os.environ)
    env.pop("ALDUO_BACKEND", None)
    if env_backend is not None:
        env["ALDUO_BACKEND"] = env_backend
    if fake_broken_pdk:
        package = tmp_path / "c4m"
        (package / "pdk").mkdir(parents=True)
        (package / "__init__.py").write_text("")
        (package / "pdk" / "__init__.py").write_text("raise ImportError('deliberately broken for a test')\n")
        env["PYTHONPATH"] = str(tmp_path)
    code = "from alduo import backend; print(backend.get().name)"
    return subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True)


def test_explicit_back_end_that_cannot_load_is_an_error(tmp_path):
    run = _choose("pdkmaster", True, tmp_path)
    assert run.returncode != 0
    assert "cannot load" in run.stderr
    assert "gdstk" not in run.stdout


def test_unknown_explicit_back_end_is_an_error(tmp_path):
    run = _choose("nokit", False, tmp_path)
    assert run.returncode != 0 and "unknown back-end 'nokit'" in run.stderr


def test_fall_back_is_printed(tmp_path):
    run = _choose(None, True, tmp_path)
    assert run.returncode == 0
    assert run.stdout.strip() == "gdstk"
    assert "falling back to gdstk" in run.stderr


def test_default_is_pdkmaster_where_it_loads(tmp_path):
    run = _choose(None, False, tmp_path)
    assert run.stdout.strip() == "pdkmaster", run.stderr
