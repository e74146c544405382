import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alduo.block import csa4, platform
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["alduo__buf_8", "alduo__cplxor2_dd_1", "alduo__fa_dd_1", "alduo__fa_sd_1", "alduo__fill_1",
         "alduo__fill_2", "alduo__fill_4", "alduo__tap_1"]


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "platforms", "sky130hd").is_dir():
        pytest.fail("FLOW_HOME does not name an OpenROAD flow with the sky130hd platform, so this check cannot run")
    return home


# PLATFORM INPUTS
def liberty_text(drop=None):
    """A small Liberty for the committed LEFs, with areas, pins, functions and pin limits."""
    lines = ["library (case) {", "  delay_model : table_lookup ;"]
    for name in CELLS:
        pins = platform.signal_pins(platform.merged_lef(ROOT / "lef")[1][name])
        lines += [f"  cell ({name}) {{", "    area : 10.0 ;"]
        for pin, direction in sorted(pins.items()):
            lines += [f"    pin ({pin}) {{", f"      direction : {direction} ;"]
            if direction == "output":
                lines += ['      function : "A" ;', "      max_capacitance : 0.02 ;"]
            else:
                lines.append("      max_transition : 1.5 ;")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    text = "\n".join(lines) + "\n"
    if drop:
        cell, pin, key = drop
        start = text.index(f"pin ({pin})", text.index(f"cell ({cell})"))
        end = text.index("}", start)
        text = text[:start] + re.sub(rf"\n\s*{key} : [^;]+;", "", text[start:end], count=1) + text[end:]
    return text


@pytest.fixture
def views(tmp_path):
    lef, lib, gds = tmp_path / "lef", tmp_path / "lib", tmp_path / "gds"
    shutil.copytree(ROOT / "lef", lef)
    lib.mkdir()
    (lib / platform.CORNER_LIB).write_text(liberty_text())
    gds.mkdir()
    for name in CELLS:
        (gds / f"{name}.gds").write_bytes(b"stand-in " + name.encode())
    return {"lef_dir": lef, "lib_dir": lib, "gds_dir": gds}


def generate(tmp_path, views, home=None):
    out = tmp_path / "platform"
    written, fills = platform.generate(out, home or flow_home(), **views)
    return out, written, fills


# PLATFORM
def test_kit_files_are_written_unchanged(tmp_path, views):
    out, _, _ = generate(tmp_path, views)
    kit = Path(flow_home()) / "platforms" / "sky130hd"
    assert (out / "lef" / platform.TECH_LEF).read_bytes() == (kit / "lef" / platform.TECH_LEF).read_bytes()
    for name in platform.UNCHANGED:
        assert (out / name).read_bytes() == (kit / name).read_bytes(), name
    assert (out / "alduo.lyp").read_bytes() == (kit / "sky130hd.lyp").read_bytes()


def test_power_grid_differs_from_the_kit_only_in_net_names(tmp_path, views):
    out, _, _ = generate(tmp_path, views)
    kit = (Path(flow_home()) / "platforms" / "sky130hd" / "pdn.tcl").read_text().splitlines()
    ours = (out / "pdn.tcl").read_text().splitlines()
    assert len(kit) == len(ours)
    changed = [(k, o) for k, o in zip(kit, ours) if k != o]
    assert changed
    for kit_line, our_line in changed:
        kit_words, our_words = kit_line.split(), our_line.split()
        assert len(kit_words) == len(our_words)
        for before, kit_word, our_word in zip(["", *kit_words], kit_words, our_words):
            if kit_word != our_word:
                assert before in ("-net", "-power", "-ground")
                assert (kit_word, our_word) in (("{VDD}", "{VPWR}"), ("{VSS}", "{VGND}"))


def test_merged_lef_puts_the_site_first_and_holds_every_cell(tmp_path, views):
    out, _, _ = generate(tmp_path, views)
    text = (out / "lef" / "alduo.lef").read_text()
    statements = re.findall(r"^(SITE|MACRO) (\S+)$", text, re.MULTILINE)
    assert statements[0] == ("SITE", "alduo_site")
    assert sorted(name for kind, name in statements[1:]) == CELLS
    assert text.rstrip().endswith("END LIBRARY")


def test_config_names_our_site_layers_and_cells_only(tmp_path, views):
    out, _, fills = generate(tmp_path, views)
    config = (out / "config.mk").read_text()
    assert fills == ["alduo__fill_1", "alduo__fill_2", "alduo__fill_4"]
    for line in ("export PLACE_SITE = alduo_site", "export MIN_ROUTING_LAYER = met1",
                 "export MAX_ROUTING_LAYER = met4", "export TAP_CELL_NAME = alduo__tap_1",
                 "export SKIP_REPAIR_TIE_FANOUT = 1"):
        assert line in config.splitlines()
    assert "sky130_fd_sc_hd__" not in config
    assert "TIEHI" not in config and "MIN_BUF_CELL" not in config
    assert "export FILL_CELLS ?= alduo__fill_1 alduo__fill_2 alduo__fill_4" in config.splitlines()
    for name in platform.HOOKS + ("pdn.tcl", "alduo.lyt", "config.mk"):
        assert (out / name).is_file()
    lyt = (out / "alduo.lyt").read_text()
    assert f"<base-path>{out.resolve()}/</base-path>" in lyt
    assert "<layer-properties_file>alduo.lyp</layer-properties_file>" in lyt


def test_fill_cells_are_listed_only_where_drawn(tmp_path, views):
    for name in ("alduo__fill_1", "alduo__fill_4"):
        (views["lef_dir"] / f"{name}.lef").unlink()
    out, _, fills = generate(tmp_path, views)
    assert fills == ["alduo__fill_2"]
    assert "export FILL_CELLS ?= alduo__fill_2" in (out / "config.mk").read_text().splitlines()
    (views["lef_dir"] / "alduo__fill_2.lef").unlink()
    out, _, fills = generate(tmp_path, views)
    assert fills == []
    assert re.search(r"^export FILL_CELLS \?= *$", (out / "config.mk").read_text(), re.MULTILINE)


@pytest.mark.parametrize("drop, message", [
    (("alduo__buf_8", "X", "max_capacitance"), "output alduo__buf_8/X has no max_capacitance"),
    (("alduo__buf_8", "A", "max_transition"), "input alduo__buf_8/A has no max_transition"),
    (("alduo__fa_dd_1", "CO_N", "function"), "output alduo__fa_dd_1/CO_N has no function"),
    (("alduo__cplxor2_dd_1", "X", "direction"), "alduo__cplxor2_dd_1/X is None, the LEF says output"),
])
def test_liberty_without_what_the_flow_needs_fails(tmp_path, views, drop, message):
    (views["lib_dir"] / platform.CORNER_LIB).write_text(liberty_text(drop))
    with pytest.raises(platform.PlatformError, match=re.escape(message)):
        generate(tmp_path, views)


def test_liberty_missing_a_cell_fails(tmp_path, views):
    text = liberty_text()
    start = text.index("  cell (alduo__fa_sd_1)")
    end = text.index("  cell (", start + 1)
    (views["lib_dir"] / platform.CORNER_LIB).write_text(text[:start] + text[end:])
    with pytest.raises(platform.PlatformError, match="has no cell alduo__fa_sd_1"):
        generate(tmp_path, views)


def test_garbled_liberty_fails(tmp_path, views):
    (views["lib_dir"] / platform.CORNER_LIB).write_text(liberty_text()[:-40])
    with pytest.raises(platform.PlatformError, match="cannot be parsed"):
        generate(tmp_path, views)


def test_missing_liberty_fails(tmp_path, views):
    (views["lib_dir"] / platform.CORNER_LIB).unlink()
    with pytest.raises(platform.PlatformError, match="cannot be read"):
        generate(tmp_path, views)


def test_missing_gds_fails(tmp_path, views):
    (views["gds_dir"] / "alduo__fa_dd_1.gds").unlink()
    with pytest.raises(platform.PlatformError, match="alduo__fa_dd_1.gds is missing"):
        generate(tmp_path, views)


def test_missing_tap_fails(tmp_path, views):
    (views["lef_dir"] / "alduo__tap_1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="no LEF of the tap cell"):
        generate(tmp_path, views)


def test_cell_off_our_site_fails(tmp_path, views):
    path = views["lef_dir"] / "alduo__buf_8.lef"
    path.write_text(path.read_text().replace("SITE alduo_site ;", "SITE unithd ;"))
    with pytest.raises(platform.PlatformError, match="alduo__buf_8 .* is not on SITE alduo_site"):
        generate(tmp_path, views)


def test_kit_that_is_not_on_this_machine_fails(tmp_path, views):
    with pytest.raises(platform.PlatformError, match="holds no sky130hd platform"):
        generate(tmp_path, views, home=str(tmp_path / "nokit"))


def test_power_grid_without_supply_names_fails():
    with pytest.raises(platform.PlatformError, match="neither VDD nor VSS"):
        platform.rename_supplies("pdngen\n")
    with pytest.raises(platform.PlatformError, match="VDD in a form that is not renamed"):
        platform.rename_supplies("add_global_connection -net {VSS}\nset_voltage_domain -power VDD\n")


def test_klayout_tech_with_two_base_paths_fails():
    lyt = "<base-path>a</base-path><base-path>b</base-path><layer-properties_file>x</layer-properties_file>"
    with pytest.raises(platform.PlatformError, match="2 base paths"):
        platform.klayout_tech(lyt, "/out")


# TCL HOOKS
# Stand-ins for the flow's repair helpers, which the dont_touch hook replaces
HELPERS = """
proc repair_timing_helper { args } { puts "repair_timing ran" }
proc repair_design_helper { } { puts "repair_design ran" }
"""


def openroad(tmp_path, out, floorplan, hook, helpers=HELPERS):
    script = tmp_path / "run.tcl"
    script.write_text(f"""
{helpers}
read_lef {out}/lef/{platform.TECH_LEF}
read_lef {out}/lef/alduo.lef
read_verilog {tmp_path}/top.v
link_design top
{floorplan}
source {out}/{hook}
puts "hook passed"
if {{ [llength [info procs repair_timing_helper]] }} {{
  repair_timing_helper -setup
  repair_design_helper
}}
exit
""")
    (tmp_path / "top.v").write_text("module top (input a, output x);\n  wire m;\n"
                                    "  alduo__buf_8 one (.A(a), .X(m));\n  alduo__buf_8 two (.A(m), .X(x));\n"
                                    "endmodule\n")
    return subprocess.run([need("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)


# initialize_floorplan snaps the core to the row grid itself, so the rows are rebuilt at the origin under test
@pytest.mark.parametrize("x, y, passes", [(4600, 5440, True), (4600, 10880, True), (4600, 5780, False),
                                          (4600, 5100, False), (4830, 5440, False), (4140, 16320, True)])
def test_rows_hook_needs_every_row_on_the_grid(tmp_path, views, x, y, passes):
    out, _, _ = generate(tmp_path, views)
    floorplan = f"""
initialize_floorplan -die_area {{0 0 30 40}} -core_area {{4.6 5.44 25.3 27.2}} -site alduo_site
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] {{ odb::dbRow_destroy $row }}
odb::dbRow_create $block ROW_0 $site 4600 21760 R0 HORIZONTAL 40 460
odb::dbRow_create $block ROW_1 $site {x} {y} MX HORIZONTAL 40 460
"""
    run = openroad(tmp_path, out, floorplan, "rows.tcl")
    text = run.stdout + run.stderr
    assert ("hook passed" in text) == passes, text
    if not passes:
        assert "ROW_1 starts at" in text and "off the grid" in text


def test_rows_hook_fails_without_rows(tmp_path, views):
    out, _, _ = generate(tmp_path, views)
    run = openroad(tmp_path, out, "", "rows.tcl")
    assert "the floorplan has no rows" in run.stdout + run.stderr


@pytest.mark.parametrize("powered, marked", [([], 0), (["VPWR", "VGND", "VPB", "VNB"], 2), (["VPWR", "VGND"], 0),
                                            (["VPWR", "VPB"], 0)])
def test_dont_touch_hook_marks_every_net_and_each_powered_instance(tmp_path, views, powered, marked):
    out, _, _ = generate(tmp_path, views)
    connect = "".join(f"add_global_connection -net {{{'VPWR' if pin in ('VPWR', 'VPB') else 'VGND'}}} "
                      f"-pin_pattern {{^{pin}$}} {'-power' if pin in ('VPWR', 'VPB') else '-ground'}\n"
                      for pin in powered)
    run = openroad(tmp_path, out, connect + ("global_connect" if powered else ""), "dont_touch.tcl")
    text = run.stdout + run.stderr
    assert f"alduo: 3 nets and {marked} of 2 instances are dont_touch" in text, text
    assert "hook passed" in text
    assert "skipped in global connections" not in text
    assert "alduo: repair_timing_helper skipped" in text and "alduo: repair_design_helper skipped" in text
    assert " ran" not in text


def test_dont_touch_hook_fails_in_a_flow_without_the_repair_helpers(tmp_path, views):
    out, _, _ = generate(tmp_path, views)
    run = openroad(tmp_path, out, "", "dont_touch.tcl", helpers="proc repair_timing_helper { args } { }")
    text = run.stdout + run.stderr
    assert "the flow has no procedure repair_design_helper to replace" in text
    assert "hook passed" not in text


# REFERENCE SUMS
def unpack(word):
    fields = {}
    for name, width in (("sum", 4), ("sum_n", 4), ("carry", 4), ("carry_n", 4),
                        ("co", 1), ("co_n", 1), ("p", 1), ("p_n", 1)):
        fields[name] = word >> (csa4.OUTPUT_BITS - width) & ((1 << width) - 1)
        word = (word << width) & ((1 << csa4.OUTPUT_BITS) - 1)
    return fields


def test_every_vector_adds_up_with_complementary_rails():
    seen = set()
    for inputs, expected in csa4.vectors():
        a, b, c, c_n = inputs >> 15, inputs >> 11 & 15, inputs >> 7 & 15, inputs >> 3 & 15
        ci, ci_n, k = inputs >> 2 & 1, inputs >> 1 & 1, inputs & 1
        assert c_n == 15 - c and ci_n == 1 - ci
        out = unpack(expected)
        assert out["sum"] + 2 * out["carry"] + 16 * out["co"] == a + b + c + ci + 15 * k
        assert out["sum_n"] == 15 - out["sum"] and out["carry_n"] == 15 - out["carry"]
        assert out["co_n"] == 1 - out["co"] and out["p_n"] == 1 - out["p"]
        assert out["p"] == out["co"] ^ (out["carry"] >> 3)
        seen.add(inputs)
    assert len(seen) == csa4.VECTORS


def test_reference_columns_by_hand():
    # every column of both levels holds three ones
    assert csa4.reference(15, 15, 15, 1, 1) == csa4.Outputs(sum=15, carry=15, co=1, p=0)
    assert csa4.reference(0, 0, 0, 0, 0) == csa4.Outputs(0, 0, 0, 0)
    assert csa4.reference(1, 0, 0, 1, 0) == csa4.Outputs(sum=0, carry=1, co=0, p=0)
    assert csa4.reference(8, 8, 0, 0, 0) == csa4.Outputs(sum=0, carry=0, co=1, p=1)


# SIMULATION LOG
FINISH = "blocks/alduo_csa4_tb.v:40: $finish called at 163840000 (1ps)"


@pytest.mark.parametrize("log, passes", [
    (f"DONE vectors=16384 mismatches=0\n{FINISH}\n", True),
    ("DONE vectors=16384 mismatches=1\n", False),
    ("DONE vectors=16383 mismatches=0\n", False),
    ("DONE vectors=16385 mismatches=0\n", False),
    ("DONE vectors=16384 mismatches=0\nDONE vectors=16384 mismatches=0\n", False),
    ("WARNING: blocks/alduo_csa4_tb.v:30: $readmemh: Not enough words in the file\n"
     "DONE vectors=16384 mismatches=0\n", False),
    ("DONE vectors=16384 mismatches=0 and more\n", False),
    (FINISH + "\n", False),
    ("", False),
])
def test_log_is_read_strictly(log, passes):
    assert (csa4.log_problems(log, 16384) == []) == passes


def test_mismatch_lines_are_reported():
    log = "MISMATCH vector=3 inputs=0007d outputs=c33c5 expected=e11e5\nDONE vectors=16384 mismatches=1\n"
    problems = csa4.log_problems(log, 16384)
    assert problems[0].startswith("MISMATCH vector=3")
    assert "1 of 16384 vectors mismatch" in problems


# ROUTED NETLIST
SOURCE = (ROOT / "blocks" / "alduo_csa4.v").read_text()


def test_routed_netlist_with_its_instances_and_taps_passes():
    routed = SOURCE + "  alduo__tap_1 TAP_0 ();\n  alduo__tap_1 TAP_1 ();\n"
    assert csa4.instance_problems(routed, SOURCE) == []


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("    // PARITY", "    alduo__buf_8 rebuffer1 (.A(co), .X(co_far));\n    // PARITY"),
     "adds alduo__buf_8 rebuffer1"),
    (lambda t: t.replace("    // PARITY", "    sky130_fd_sc_hd__buf_4 rebuffer2 (.A(co), .X(co_far));\n    // PARITY"),
     "adds sky130_fd_sc_hd__buf_4 rebuffer2"),
    (lambda t: t.replace("    // PARITY", "    alduo__fa_sd_1 \\first0  (.A(a[0]));\n    // PARITY"),
     "instance first0 appears twice"),
    (lambda t: re.sub(r"\n\s*alduo__cplxor2_dd_1 parity \(.*?\);", "", t, flags=re.DOTALL),
     "has lost alduo__cplxor2_dd_1 parity"),
    (lambda t: t.replace("alduo__fa_dd_1 second2", "alduo__fa_dd_2 second2"),
     "second2 is alduo__fa_dd_2 in the routed netlist"),
])
def test_routed_netlist_that_changed_an_instance_fails(edit, message):
    try:
        problems = csa4.instance_problems(edit(SOURCE), SOURCE)
    except csa4.SimulationError as error:
        problems = [str(error)]
    assert any(message in line for line in problems), problems


def test_source_without_our_cells_fails():
    assert "the source netlist holds no instance" in csa4.instance_problems("", "")


# SIMULATION
def test_structural_netlist_matches_every_sum(tmp_path):
    need("iverilog")
    count, problems = csa4.simulate(ROOT / "blocks" / "alduo_csa4.v", ROOT / "cells", tmp_path,
                                    ROOT / "blocks" / "alduo_csa4_tb.v")
    assert count == csa4.VECTORS
    assert problems == []


@pytest.mark.parametrize("patch", ["rail_swap.patch", "parity_swap.patch"])
def test_copy_with_swapped_rails_fails(tmp_path, patch):
    need("iverilog")
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    subprocess.run([need("patch"), "-p1", "-s", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    _, problems = csa4.simulate(tmp_path / "blocks" / "alduo_csa4.v", ROOT / "cells", tmp_path / "run",
                                tmp_path / "blocks" / "alduo_csa4_tb.v")
    assert f"{csa4.VECTORS} of {csa4.VECTORS} vectors mismatch" in problems


def test_netlist_that_does_not_compile_fails(tmp_path):
    need("iverilog")
    broken = tmp_path / "alduo_csa4.v"
    broken.write_text(SOURCE.replace("endmodule", ""))
    with pytest.raises(csa4.SimulationError, match="iverilog failed"):
        csa4.simulate(broken, ROOT / "cells", tmp_path / "run", ROOT / "blocks" / "alduo_csa4_tb.v")


def test_missing_models_fail(tmp_path):
    with pytest.raises(csa4.SimulationError, match="no cell models"):
        csa4.simulate(ROOT / "blocks" / "alduo_csa4.v", tmp_path, tmp_path / "run",
                      ROOT / "blocks" / "alduo_csa4_tb.v")
