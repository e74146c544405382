import pytest

from alduo import backend, build
from alduo.cells import common
from alduo.circuit import CircuitError

FAMILY_ROWS = {
    "cplxor2_dd": ['model = "pfet_01v8"', "w = 1.26", "l = 0.15", "stage = { wn = 1.0, wp = 1.26 }"],
    "fa_sd": ['model = "pfet_01v8"', "w = 1.05", "l = 0.15", "stage = { wn = 1.0, wp = 1.68 }",
              "inputs = { wn = 0.65, wp = 0.84 }"],
    "fa_dd": ['model = "pfet_01v8"', "w = 1.26", "l = 0.15", "stage = { wn = 1.0, wp = 1.68 }"],
}


def _table(tmp_path, family=None, old=None, new=None):
    """A whole table, with one line of one family replaced (new=None drops it)."""
    lines = []
    for name, rows in FAMILY_ROWS.items():
        lines.append(f"[{name}]")
        for line in rows:
            if name == family and line.startswith(old):
                if new is not None:
                    lines.append(new)
            else:
                lines.append(line)
    path = tmp_path / "restore.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def _refusal(path):
    with pytest.raises(build.BuildError) as caught:
        build.sizing_table(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


# READING
def test_the_repository_table_is_read():
    table = build.sizing_table()
    assert table["fa_sd"]["inputs"] == {"wn": 1.5, "wp": 2.1}
    assert table["fa_dd"]["stage"] == {"wn": 1.0, "wp": 1.68}


def test_a_whole_table_is_read(tmp_path):
    assert build.sizing_table(_table(tmp_path))["cplxor2_dd"]["w"] == 1.26


def test_keys_of_the_study_are_kept(tmp_path):
    path = _table(tmp_path)
    path.write_text(path.read_text() + "base_w = 0.84\nmargin_w = 0.42\nevents = [\"B rise\"]\n"
                    "[fa_dd.limits.ss]\nmax_transition_ns = { CI = 0.4 }\n")
    table = build.sizing_table(path)
    assert table["fa_dd"]["margin_w"] == 0.42
    assert table["fa_dd"]["limits"]["ss"]["max_transition_ns"] == {"CI": 0.4}


# REFUSALS
@pytest.mark.parametrize("family, key", [
    ("cplxor2_dd", "model"), ("cplxor2_dd", "w"), ("fa_dd", "l"), ("fa_dd", "stage"), ("fa_sd", "inputs"),
])
def test_a_missing_key_is_refused(tmp_path, family, key):
    message = _refusal(_table(tmp_path, family, f"{key} =", None))
    assert f"{family}.{key} is missing" in message


def test_a_missing_family_is_refused(tmp_path):
    path = tmp_path / "restore.toml"
    path.write_text("[cplxor2_dd]\n" + "\n".join(FAMILY_ROWS["cplxor2_dd"]) + "\n")
    assert "[fa_sd] is missing" in _refusal(path)


@pytest.mark.parametrize("pair, key", [("stage", "wn"), ("stage", "wp")])
def test_a_missing_inverter_width_is_refused(tmp_path, pair, key):
    other = "wp = 1.68" if key == "wn" else "wn = 1.0"
    message = _refusal(_table(tmp_path, "fa_dd", f"{pair} =", f"{pair} = {{ {other} }}"))
    assert f"fa_dd.{pair}.{key} is missing" in message


def test_an_unknown_inverter_key_is_refused(tmp_path):
    message = _refusal(_table(tmp_path, "fa_sd", "inputs =", "inputs = { wn = 0.65, wp = 0.84, wx = 1.0 }"))
    assert "fa_sd.inputs.wx is not wn or wp" in message


@pytest.mark.parametrize("flavour", ["pfet_01v8_lvt", "nfet_01v8", "nokit"])
def test_an_unknown_flavour_is_refused(tmp_path, flavour):
    message = _refusal(_table(tmp_path, "fa_dd", "model =", f'model = "{flavour}"'))
    assert f"fa_dd.model '{flavour}' is no pull-up flavour" in message


def test_hvt_pull_ups_are_a_flavour(tmp_path):
    table = build.sizing_table(_table(tmp_path, "fa_dd", "model =", 'model = "pfet_01v8_hvt"'))
    assert table["fa_dd"]["model"] == "pfet_01v8_hvt"


@pytest.mark.parametrize("family, old, new, named", [
    ("cplxor2_dd", "w =", "w = 0.415", "cplxor2_dd.w 0.415 um is under 0.42 um"),
    ("fa_dd", "l =", "l = 0.145", "fa_dd.l 0.145 um is under 0.15 um"),
    ("fa_dd", "stage =", "stage = { wn = 0.415, wp = 1.68 }", "fa_dd.stage.wn 0.415 um is under 0.42 um"),
    ("fa_sd", "inputs =", "inputs = { wn = 0.65, wp = 0.415 }", "fa_sd.inputs.wp 0.415 um is under 0.42 um"),
])
def test_a_size_just_under_the_least_is_refused(tmp_path, family, old, new, named):
    assert named in _refusal(_table(tmp_path, family, old, new))


@pytest.mark.parametrize("family, old, new", [
    ("cplxor2_dd", "w =", "w = 0.42"),
    ("fa_dd", "l =", "l = 0.15"),
    ("fa_sd", "inputs =", "inputs = { wn = 0.42, wp = 0.42 }"),
])
def test_the_least_size_itself_is_read(tmp_path, family, old, new):
    build.sizing_table(_table(tmp_path, family, old, new))


@pytest.mark.parametrize("family, old, new, named", [
    ("fa_sd", "w =", "w = 1.052", "fa_sd.w 1.052 um is off the 5 nm grid"),
    ("cplxor2_dd", "stage =", "stage = { wn = 1.0, wp = 1.263 }", "cplxor2_dd.stage.wp 1.263 um is off the 5 nm grid"),
])
def test_a_size_off_the_grid_is_refused(tmp_path, family, old, new, named):
    assert named in _refusal(_table(tmp_path, family, old, new))


@pytest.mark.parametrize("new", ['w = "1.26"', "w = true", "stage = 1.0"])
def test_a_garbled_value_is_refused(tmp_path, new):
    key = new.split(" ")[0]
    message = _refusal(_table(tmp_path, "cplxor2_dd", f"{key} =", new))
    assert f"cplxor2_dd.{key}" in message


# FINGERS
# Pull-ups split within PULL_UP_MOST; inverters within FINGER_MOST, whose pfet may stay whole up to 1.68 um
PULL_UP = "pull-up"


@pytest.mark.parametrize("widths, most, count, parts", [
    ([("p", 1.0)], PULL_UP, 1, [1.0]),
    ([("p", 1.01)], PULL_UP, 2, [0.505]),
    ([("p", 1.01)], None, 1, [1.01]),
    ([("n", 0.65)], None, 1, [0.65]),
    ([("n", 1.0), ("p", 1.68)], None, 2, [0.5, 0.84]),
    ([("p", 1.68), ("n", 1.0)], None, 2, [0.84, 0.5]),
    ([("n", 0.65), ("p", 0.84)], None, 1, [0.65, 0.84]),
    ([("n", 0.65), ("p", 1.68)], None, 1, [0.65, 1.68]),
])
def test_fingers_split_every_device_alike(widths, most, count, parts):
    assert common.fingers(widths, common.PULL_UP_MOST if most == PULL_UP else None) == (count, parts)


@pytest.mark.parametrize("widths, most", [([("p", 1.005)], PULL_UP), ([("n", 0.66)], None),
                                          ([("n", 0.65), ("p", 1.7)], None)])
def test_a_width_that_no_finger_count_splits_is_refused(widths, most):
    with pytest.raises(CircuitError, match="no finger count"):
        common.fingers(widths, common.PULL_UP_MOST if most == PULL_UP else None)


# RECIPES HOLD NO SIZE OF THEIR OWN
OTHER = {
    "cplxor2_dd": dict(model="pfet_01v8_hvt", w=0.84, l=0.18, stage={"wn": 1.3, "wp": 0.84}),
    "fa_dd": dict(model="pfet_01v8_hvt", w=1.68, l=0.18, stage={"wn": 0.65, "wp": 0.84}),
    "fa_sd": dict(model="pfet_01v8", w=0.63, l=0.2, stage={"wn": 1.3, "wp": 2.0}, inputs={"wn": 1.0, "wp": 1.26}),
}
PASS_NFETS = ("MPASS", "MH", "MK", "MS")


def _totals(circuit):
    return {d.name: (d.model, round(d.w * d.fingers, 4), d.l) for d in circuit.devices}


def _expected(name, sizes):
    rows = {}
    for prefix in ("MREST", "MRH", "MRS", "MRK"):
        for k in (1, 2):
            rows[f"{prefix}{k}"] = (sizes["model"], sizes["w"], sizes["l"])
    stage = {"cplxor2_dd": ("X", "XN"), "fa_dd": ("S", "SN", "CO", "CON"), "fa_sd": ("S", "SN", "CO", "CON")}[name]
    pairs = [(inv, sizes["stage"]) for inv in stage]
    if name == "fa_sd":
        pairs += [(inv, sizes["inputs"]) for inv in ("IA", "IB", "ICI")]
    for inv, widths in pairs:
        rows[f"MN{inv}"] = ("nfet_01v8", widths["wn"], 0.15)
        rows[f"MP{inv}"] = ("pfet_01v8", widths["wp"], 0.15)
    return rows


@pytest.mark.parametrize("name", list(OTHER))
def test_every_sized_device_takes_the_table(name):
    circuit = build.FAMILIES[name].circuit(1, OTHER)
    totals = _totals(circuit)
    expected = _expected(name, OTHER[name])
    drawn = {k: v for k, v in totals.items() if k in expected}
    assert drawn == {k: v for k, v in expected.items() if k in totals}
    rest = [k for k in totals if k not in expected]
    assert rest and all(k.startswith(PASS_NFETS) and totals[k][0] == "nfet_01v8" for k in rest)


@pytest.mark.parametrize("name", list(OTHER))
def test_only_the_pass_nfets_keep_their_size_over_two_tables(name):
    first = _totals(build.FAMILIES[name].circuit(1, build.sizing_table()))
    second = _totals(build.FAMILIES[name].circuit(1, OTHER))
    kept = {k for k in first if first[k] == second[k]}
    assert kept and all(k.startswith(PASS_NFETS) for k in kept)


def test_the_drawn_devices_follow_the_table():
    table = dict(OTHER)
    table["cplxor2_dd"] = dict(model="pfet_01v8_hvt", w=1.68, l=0.15, stage={"wn": 1.3, "wp": 1.68})
    _, circuit, layout = build.build("cplxor2_dd", None, backend.get("gdstk"), table)
    drawn = {p.name: (p.fet.model, p.fet.w * p.fet.fingers, p.fet.l) for p in layout.fets}
    assert drawn["MREST1"] == drawn["MREST2"] == ("pfet_01v8_hvt", 1680, 150)
    assert drawn["MNX"] == ("nfet_01v8", 1300, 150) and drawn["MPXN"] == ("pfet_01v8", 1680, 150)
    assert any(r.layer == "hvtp" for r in layout.shapes.rects)
