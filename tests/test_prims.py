import os
import subprocess
import sys

import pytest

from alduo import backend, tech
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
    (dict(model="nfet_01v8", w=1.0, l=0.15, fingers=0), "fingers"),
    (dict(model="nokit_fet", w=1.0, l=0.15, fingers=1), "nokit_fet"),
])
def test_invalid_parameters_are_refused(kwargs, words):
    with pytest.raises(PrimitiveError, match=words):
        FingeredFet(backend=backend.get("gdstk"), **kwargs)


def test_refusal_comes_before_any_back_end_is_loaded(monkeypatch):
    def explode(*args, **kwargs):
        raise AssertionError("drawn before the check")
    monkeypatch.setattr(backend, "get", explode)
    with pytest.raises(PrimitiveError):
        FingeredFet("nfet_01v8", w=0.41, l=0.15, fingers=1)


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
