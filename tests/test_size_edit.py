import importlib.util
import random
import shutil
import subprocess
import sys

import pytest

from alduo.cells import FAMILIES
from alduo.circuit import Circuit
from alduo.size import edit
from alduo.spread.events import circuit_of
from conftest import ROOT, need

SOURCE = ROOT / "src" / "alduo" / "size" / "edit.py"
CASES = ROOT / "tests" / "cases" / "size"
XOR = (CASES / "cplxor2.spice").read_text()
CELLS = ("alduo__cplxor2_dd_1", "alduo__fa_dd_1", "alduo__fa_sd_1")
PULL_UPS = {"X2", "X6"}                  # lines of the case's restoring pfets
OUTPUTS = {"X0", "X4", "X8", "X9"}       # lines of its output inverters
ADDER = (CASES / "fa_sd.spice").read_text()
INVERTERS = {f"X{k}" for k in range(0, 6)}                                      # fa_sd case lines
PASSES = {f"X{k}" for k in (*range(6, 10), *range(12, 16), *range(18, 22))}
ADDER_OUTPUTS = {f"X{k}" for k in range(24, 32)}


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# The case holds the cell as drawn before the redraw, so its circuit is built from the sizes of that time
BEFORE = {"cplxor2_dd": {"model": "pfet_01v8", "w": 0.42, "l": 0.15, "stage": {"wn": 0.65, "wp": 1.0}}}


def xor():
    return FAMILIES["cplxor2_dd"].circuit(1, BEFORE)


BEFORE_SD = {"fa_sd": {"model": "pfet_01v8", "w": 0.42, "l": 0.15, "stage": {"wn": 0.65, "wp": 0.84},
                       "inputs": {"wn": 0.65, "wp": 0.84}}}


def adder():
    return FAMILIES["fa_sd"].circuit(1, BEFORE_SD)


def params(line):
    return dict(token.split("=") for token in line.split()[6:])


def kept_apart_from(text, edited, names):
    """Every line of text whose device name is not in names, and whether edited keeps it as it is."""
    before, after = text.splitlines(), edited.splitlines()
    assert len(before) == len(after)
    return all(a == b for a, b in zip(before, after) if a.split()[:1] and a.split()[0] not in names)


# CHECKS
# Each takes the module, so that the planted bugs below can be run through them too.
def check_resizes_the_pull_ups(module):
    result = module.edit(XOR, xor(), restore=module.Size(0.84, 0.15, "pfet_01v8_hvt"))
    assert set(result.changed) == PULL_UPS
    assert kept_apart_from(XOR, result.text, PULL_UPS)
    for name in PULL_UPS:
        old, new = result.changed[name]
        assert old.split()[:5] == new.split()[:5]            # name and nets
        assert new.split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
        assert params(new)["w"] == "0.84" and params(new)["l"] == "0.15"
    # The diffusion keeps its length: 0.1176 um2 at 0.42 um is 0.28 um long, so its edge gains 2 x 0.42 um
    drawn = params(result.changed["X6"][1])
    assert (drawn["ad"], drawn["pd"], drawn["as"], drawn["ps"]) == ("0.2352", "2.24", "0.1302", "1.15")


def check_resizes_the_output_stage(module):
    result = module.edit(XOR, xor(), nfet=module.Size(1.3), pfet=module.Size(0.55))
    assert set(result.changed) == OUTPUTS
    assert kept_apart_from(XOR, result.text, OUTPUTS)
    widths = {name: params(new)["w"] for name, (_, new) in result.changed.items()}
    assert widths == {"X0": "0.55", "X9": "0.55", "X4": "1.3", "X8": "1.3"}
    for _, new in result.changed.values():
        assert new.split()[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    only_n = module.edit(XOR, xor(), nfet=module.Size(1.3))
    assert set(only_n.changed) == {"X4", "X8"}
    both = module.edit(XOR, xor(), restore=module.Size(0.63), nfet=module.Size(1.0), pfet=module.Size(1.26))
    assert set(both.changed) == PULL_UPS | OUTPUTS
    assert kept_apart_from(XOR, both.text, PULL_UPS | OUTPUTS)


def check_found_by_nets_not_order(module):
    lines = XOR.splitlines()
    devices = [k for k, line in enumerate(lines) if line.startswith("X")]
    shuffled = list(lines)
    order = devices[:]
    random.Random(7).shuffle(order)
    for at, source in zip(devices, order):
        shuffled[at] = lines[source]
    result = module.edit("\n".join(shuffled) + "\n", xor(), restore=module.Size(0.84))
    assert set(result.changed) == PULL_UPS


def check_refuses_a_missing_pull_up(module):
    # One pull-up's gate on another net, as if the gate were open
    broken = XOR.replace("X6 q qn VPWR", "X6 q qn_open VPWR")
    with pytest.raises(module.NetlistError, match="MREST1"):
        module.edit(broken, xor(), restore=module.Size(0.84))
    # One pull-up from VGND instead of VPWR
    broken = XOR.replace("X2 VPWR q qn VPB", "X2 VGND q qn VPB")
    with pytest.raises(module.NetlistError, match="MREST2"):
        module.edit(broken, xor(), restore=module.Size(0.84))
    # A pull-up drawn twice cannot be told from its copy
    doubled = XOR.replace("Cw0 ", "X10 VPWR q qn VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nCw0 ")
    with pytest.raises(module.NetlistError, match="matches 2 devices"):
        module.edit(doubled, xor(), restore=module.Size(0.84))
    # A pull-up drawn as an nfet
    swapped = XOR.replace("X2 VPWR q qn VPB sky130_fd_pr__pfet_01v8", "X2 VPWR q qn VPB sky130_fd_pr__nfet_01v8")
    with pytest.raises(module.NetlistError, match="MREST2"):
        module.edit(swapped, xor(), restore=module.Size(0.84))
    # An output inverter that is missing
    cut = "\n".join(line for line in XOR.splitlines() if not line.startswith("X9 ")) + "\n"
    with pytest.raises(module.NetlistError, match="MPXN"):
        module.edit(cut, xor(), pfet=module.Size(0.84))
    with pytest.raises(module.NetlistError, match="holds alduo__cplxor2_dd_1, not alduo__fa_dd_1"):
        module.edit(XOR, circuit_of("alduo__fa_dd_1")[1], restore=module.Size(0.84))


GARBLED = {
    "no .ends": lambda t: t.replace(".ends alduo__cplxor2_dd_1\n", ""),
    "two subcircuits": lambda t: t + t.split("\n", 2)[2],
    "cut short": lambda t: t[:len(t) // 2],
    "device without w": lambda t: t.replace("ps=0.73 w=0.42 l=0.15", "ps=0.73 l=0.15", 1),
    "width not a number": lambda t: t.replace("w=0.42", "w=O.42", 1),
    "negative width": lambda t: t.replace("w=0.42", "w=-0.42", 1),
    "unknown model": lambda t: t.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 ", 1),
    "missing net": lambda t: t.replace("X0 X qn VPWR VPB", "X0 X qn VPB", 1),
    "unknown line": lambda t: t.replace("Cw2 ", "R1 X VGND 10\nCw2 ", 1),
    "capacitor without value": lambda t: t.replace("Cw1 q qn 5.7e-16", "Cw1 q qn", 1),
    "capacitor value garbled": lambda t: t.replace("5.7e-16", "5.7e-1x", 1),
    "nets differ only in case": lambda t: t.replace("Cw4 VNB VPB", "Cw4 vnb VPB").replace(
        "X8 X qn VGND VNB", "X8 X qn VGND vnb"),
    "empty": lambda t: "",
    "device after .ends": lambda t: t + "X11 VPWR q qn VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n",
    "parameter twice": lambda t: t.replace("w=0.42 l=0.15", "w=0.42 w=0.84 l=0.15", 1),
}


def check_garbled_netlists_fail(module):
    for what, damage in GARBLED.items():
        broken = damage(XOR)
        assert broken != XOR, what
        with pytest.raises(module.NetlistError):
            module.edit(broken, xor(), restore=module.Size(0.84))
            pytest.fail(f"a netlist with {what} was edited")


def check_refuses_bad_sizes(module):
    for size in (module.Size(0.415), module.Size(0.842), module.Size(0.84, 0.145), module.Size(0.84, 0.15, "nfet_01v8"),
                 module.Size(0.84, 0.15, "pfet_nokit")):
        with pytest.raises(module.NetlistError):
            module.edit(XOR, xor(), restore=size)
    with pytest.raises(module.NetlistError):
        module.edit(XOR, xor(), nfet=module.Size(1.0, model="pfet_01v8"))
    assert set(module.edit(XOR, xor(), restore=module.Size(0.42)).changed) == PULL_UPS    # the least size itself


def check_devices_of_the_circuits(module):
    expected = {"alduo__cplxor2_dd_1": ({"MREST1", "MREST2"}, {"MNX", "MPX", "MNXN", "MPXN"}),
                "alduo__fa_dd_1": ({"MRH1", "MRH2", "MRS1", "MRS2", "MRK1", "MRK2"},
                                   {"MNS", "MPS", "MNSN", "MPSN", "MNCO", "MPCO", "MNCON", "MPCON"})}
    expected["alduo__fa_sd_1"] = expected["alduo__fa_dd_1"]    # its input inverters stay out, B_N's pfet too
    for name, (pull_ups, outputs) in expected.items():
        circuit = circuit_of(name)[1]
        assert {d.name for d in module.restoring(circuit)} == pull_ups, name
        assert {d.name for d in module.output_stage(circuit)} == outputs, name


def check_resizes_the_pass_nfets(module):
    result = module.edit(ADDER, adder(), pass_nfet=module.Size(0.65))
    assert set(result.changed) == PASSES
    assert kept_apart_from(ADDER, result.text, PASSES)
    for _, new in result.changed.values():
        assert new.split()[5] == "sky130_fd_pr__nfet_01v8" and params(new)["w"] == "0.65"
    # 0.1176 um2 at 0.42 um is 0.28 um long; 0.0651 um2 is 0.155 um long
    drawn = params(result.changed["X6"][1])
    assert (drawn["ad"], drawn["pd"], drawn["as"], drawn["ps"]) == ("0.10075", "0.96", "0.182", "1.86")
    pairs = module.edit(XOR, xor(), pass_nfet=module.Size(0.42))
    assert set(pairs.changed) == {"X1", "X3", "X5", "X7"}


def check_resizes_the_input_inverters(module):
    result = module.edit(ADDER, adder(), input_nfet=module.Size(1.5), input_pfet=module.Size(2.1))
    assert set(result.changed) == INVERTERS
    assert kept_apart_from(ADDER, result.text, INVERTERS)
    widths = {name: params(new)["w"] for name, (_, new) in result.changed.items()}
    assert widths == {"X0": "1.5", "X1": "2.1", "X2": "1.5", "X3": "2.1", "X4": "1.5", "X5": "2.1"}
    only_p = module.edit(ADDER, adder(), input_pfet=module.Size(1.26))
    assert set(only_p.changed) == {"X1", "X3", "X5"}
    every = module.edit(ADDER, adder(), restore=module.Size(1.68), nfet=module.Size(1.5), pfet=module.Size(2.1),
                        pass_nfet=module.Size(0.65), input_nfet=module.Size(1.0), input_pfet=module.Size(1.26))
    assert set(every.changed) == INVERTERS | PASSES | ADDER_OUTPUTS | {"X10", "X11", "X16", "X17", "X22", "X23"}
    assert {params(new)["w"] for name, (_, new) in every.changed.items() if name in PASSES} == {"0.65"}
    assert {params(new)["w"] for name, (_, new) in every.changed.items() if name in INVERTERS} == {"1", "1.26"}


def check_refuses_a_missing_pass_nfet_or_inverter(module):
    def without(text, line):
        return "\n".join(row for row in text.splitlines() if not row.startswith(line + " ")) + "\n"

    with pytest.raises(module.NetlistError, match="MH3"):
        module.edit(without(ADDER, "X8"), adder(), pass_nfet=module.Size(0.65))
    doubled = ADDER.replace("Cw0 ", "X32 CI h_n sx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0 ")
    with pytest.raises(module.NetlistError, match="matches 2 devices"):
        module.edit(doubled, adder(), pass_nfet=module.Size(0.65))
    # A pass gate on the wrong rail of H
    with pytest.raises(module.NetlistError, match="MK1"):
        module.edit(ADDER.replace("X18 kx h CI", "X18 kx h_n CI"), adder(), pass_nfet=module.Size(0.65))
    with pytest.raises(module.NetlistError, match="MPIB"):
        module.edit(without(ADDER, "X3"), adder(), input_pfet=module.Size(2.1))
    doubled = ADDER.replace("Cw0 ", "X32 VGND CI ci_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0 ")
    with pytest.raises(module.NetlistError, match="matches 2 devices"):
        module.edit(doubled, adder(), input_nfet=module.Size(1.5))
    # An input inverter whose drain is the wrong input's complement
    with pytest.raises(module.NetlistError, match="MNIA"):
        module.edit(ADDER.replace("X0 a_n A VGND", "X0 b_n A VGND"), adder(), input_nfet=module.Size(1.5))
    with pytest.raises(module.NetlistError, match="has no input inverters"):
        module.edit(XOR, xor(), input_nfet=module.Size(1.5))
    for size in (module.Size(0.842), module.Size(0.65, model="pfet_01v8")):
        with pytest.raises(module.NetlistError):
            module.edit(ADDER, adder(), pass_nfet=size)


def check_refuses_a_device_in_two_groups(module):
    text = (CASES / "overlap.spice").read_text()
    circuit = Circuit("alduo__overlap", ["A"], ["A_N"])
    circuit.add("MN", "nfet_01v8", 0.65, 0.15, d="A_N", g="A", s="VGND")
    circuit.add("MP", "pfet_01v8", 0.84, 0.15, d="A_N", g="A", s="VPWR")
    assert set(module.edit(text, circuit, nfet=module.Size(1.0)).changed) == {"X0"}
    assert set(module.edit(text, circuit, input_nfet=module.Size(1.5)).changed) == {"X0"}
    with pytest.raises(module.NetlistError, match="already resized"):
        module.edit(text, circuit, nfet=module.Size(1.0), input_nfet=module.Size(1.5))


def check_pass_and_inverters_of_the_circuits(module):
    core = {f"M{group}{k}" for group in "HSK" for k in range(1, 5)}
    expected = {"alduo__cplxor2_dd_1": ({"MPASS1", "MPASS2", "MPASS3", "MPASS4"}, set()),
                "alduo__fa_dd_1": (core, set()),
                "alduo__fa_sd_1": (core, {"MNIA", "MPIA", "MNIB", "MPIB", "MNICI", "MPICI"})}
    for name, (passes, inverters) in expected.items():
        circuit = circuit_of(name)[1]
        found = [d.name for d in module.pass_nfets(circuit)]
        assert len(found) == len(passes) and set(found) == passes, name
        found = [d.name for d in module.input_inverters(circuit)]
        assert len(found) == len(inverters) and set(found) == inverters, name


def check_rename(module):
    result = module.edit(XOR, xor(), restore=module.Size(0.63), name="alduo__cplxor2_dd_1__w630")
    lines = result.text.splitlines()
    assert lines[2] == ".subckt alduo__cplxor2_dd_1__w630 A A_N B B_N VGND VNB VPB VPWR X X_N"
    assert lines[-1] == ".ends alduo__cplxor2_dd_1__w630"
    assert kept_apart_from(XOR, result.text, PULL_UPS | {".subckt", ".ends"})


def check_fingers_share_the_width(module):
    two = XOR.replace("X2 ", "X2a ", 1)
    lines = two.splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith("X2a "))
    lines.insert(at + 1, lines[at].replace("X2a ", "X2b ", 1))
    text = "\n".join(lines) + "\n"
    circuit = FAMILIES["cplxor2_dd"].circuit(1, BEFORE)
    circuit.devices = [d if d.name != "MREST2" else type(d)(d.name, d.model, d.w, d.l, 2, d.d, d.g, d.s)
                       for d in circuit.devices]
    wide = module.edit(text, circuit, restore=module.Size(1.26))
    assert [params(wide.changed[name][1])["w"] for name in ("X2a", "X2b")] == ["0.63", "0.63"]
    narrow = module.edit(text, circuit, restore=module.Size(0.63))
    assert params(narrow.changed["X2a"][1])["w"] == "0.63"
    assert narrow.changed["X2b"][1].startswith("* ")


CHECKS = [check_fingers_share_the_width, check_resizes_the_pull_ups, check_resizes_the_output_stage,
          check_found_by_nets_not_order,
          check_refuses_a_missing_pull_up, check_garbled_netlists_fail, check_refuses_bad_sizes,
          check_devices_of_the_circuits, check_rename, check_resizes_the_pass_nfets, check_resizes_the_input_inverters,
          check_refuses_a_missing_pass_nfet_or_inverter, check_refuses_a_device_in_two_groups,
          check_pass_and_inverters_of_the_circuits]


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_editor(check):
    check(edit)


@pytest.mark.parametrize("name", CELLS)
def test_extracted_cells_have_every_device(name):
    """Each cell's extracted netlist from 'make lib' holds every pull-up, output, pass and input-inverter
    device, and an edit gives each device the width asked for, over the fingers that it keeps."""
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; run 'make lib' first")
    text = path.read_text()
    circuit = circuit_of(name)[1]
    inverters = edit.input_inverters(circuit)
    sizes = {"input_nfet": edit.Size(1.5), "input_pfet": edit.Size(2.1)} if inverters else {}
    result = edit.edit(text, circuit, restore=edit.Size(0.84, 0.15, "pfet_01v8_hvt"),
                       nfet=edit.Size(1.0), pfet=edit.Size(0.55), pass_nfet=edit.Size(0.65), **sizes)
    passes = {"alduo__cplxor2_dd_1": 4, "alduo__fa_dd_1": 12, "alduo__fa_sd_1": 12}[name]
    assert len(edit.pass_nfets(circuit)) == passes and len(inverters) == (6 if name == "alduo__fa_sd_1" else 0)
    assert kept_apart_from(text, result.text, set(result.changed))

    # Whole width of each edited device, summed over the finger lines left in
    netlist = edit.parse(text)
    wanted = [(edit.restoring(circuit), {"p": 0.84}), (edit.output_stage(circuit), {"n": 1.0, "p": 0.55}),
              (edit.pass_nfets(circuit), {"n": 0.65}), (inverters, {"n": 1.5, "p": 2.1})]
    for devices, widths in wanted:
        if not devices:
            continue
        for dev_name, lines in edit.locate(netlist, circuit, devices).items():
            kept = [result.changed[line.name][1] for line in lines
                    if not result.changed[line.name][1].startswith("*")]
            total = sum(float(params(new)["w"]) for new in kept)
            kind = "n" if circuit.device(dev_name).model.startswith("nfet") else "p"
            assert total == pytest.approx(widths[kind], abs=1e-6), dev_name
            assert all(float(params(new)["w"]) >= 0.42 - 1e-9 for new in kept), dev_name


# PLANTED BUGS
# Each patch is applied to a copy of the editor, and the checks named must fail on the copy.
PLANTED = {
    "pull_ups_by_order.patch": [check_found_by_nets_not_order, check_refuses_a_missing_pull_up],
    "gate_only.patch": [check_refuses_a_missing_pull_up],
    "count_unchecked.patch": [check_refuses_a_missing_pull_up, check_refuses_a_missing_pass_nfet_or_inverter],
    "unknown_lines_skipped.patch": [check_garbled_netlists_fail],
    "flavour_kept.patch": [check_resizes_the_pull_ups],
    "area_only.patch": [check_resizes_the_pull_ups],
    "inverter_pull_up.patch": [check_devices_of_the_circuits],
    "case_kept.patch": [check_resizes_the_pull_ups, check_resizes_the_output_stage],
    "every_nfet_passes.patch": [check_resizes_the_pass_nfets, check_pass_and_inverters_of_the_circuits],
    "pass_by_name.patch": [check_resizes_the_pass_nfets, check_pass_and_inverters_of_the_circuits],
    "inverter_any_drain.patch": [check_pass_and_inverters_of_the_circuits, check_resizes_the_input_inverters],
    "planned_twice.patch": [check_refuses_a_device_in_two_groups],
    "finger_full_width.patch": [check_fingers_share_the_width],
    "pass_size_swapped.patch": [check_resizes_the_input_inverters],
}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(tmp_path, patch):
    need("patch")
    copy = tmp_path / "src" / "alduo" / "size" / "edit.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(SOURCE, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    module = load(copy, f"size_edit_{patch.split('.')[0]}")
    for check in PLANTED[patch]:
        with pytest.raises((Exception, pytest.fail.Exception)):
            check(module)
