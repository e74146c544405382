import re
import subprocess

import pytest
from liberty.types import Attribute, EscapedString, Group

from alduo import build as cells, views
from alduo.char import build as char, grid, liberty, verilog
from alduo.char.spice import Corner
from conftest import ROOT, need

# CASE LIBRARY
# Each arc is (output, related pin, timing_sense, cell_rise, cell_fall) at the library's point in ns; the
# rest of each table follows a slope, so a neighbouring entry is one table step away. buf_8 rises slower
# than it falls and cplxor2_dd_1 falls slower than it rises, so a swap shows in both orders.
CASE_ARCS = {
    "alduo__buf_8": [("X", "A", "positive_unate", 0.1234, 0.0987)],
    "alduo__cplxor2_dd_1": [(out, pair + rail, "non_unate", 0.0876 + 0.004 * k, 0.1432 + 0.006 * k)
                            for k, (out, pair) in enumerate((o, p) for o in ("X", "X_N") for p in ("A", "B"))
                            for rail in ("", "_N")],
    "alduo__fa_sd_1": [(out, rail, sense, 0.2113 + 0.0131 * k, 0.2571 + 0.0117 * k)
                       for k, (out, rail, sense) in enumerate(
                           (o, r, s) for o, s in (("CO", "positive_unate"), ("CO_N", "negative_unate"),
                                                  ("S", "non_unate"), ("S_N", "non_unate"))
                           for r in ("A", "B", "CI"))],
}
SLOPES = {"alduo__buf_8": (0.05, 0.5)}        # ns/ns, ns/pF: steps of 3 and 2 ps about the point
DEFAULT_SLOPES = (0.3, 10.0)
FAMILY = {"alduo__buf_8": "buf", "alduo__cplxor2_dd_1": "cplxor2_dd", "alduo__fa_sd_1": "fa_sd", "alduo__tap_1": "tap"}


def _values(name, at_point):
    slope_t, slope_c = SLOPES.get(name, DEFAULT_SLOPES)
    transitions, loads = grid.TRANSITIONS_NS, [c / 1000 for c in grid.loads_ff(FAMILY[name])]
    t0, c0 = transitions[verilog.TRANSITION_INDEX], loads[verilog.LOAD_INDEX]
    return [[(at_point + slope_t * (t - t0) + slope_c * (c - c0)) * 1e-9 for c in loads] for t in transitions]


def case_library(arcs=CASE_ARCS, time_unit="1ns"):
    made = []
    for name, listed in arcs.items():
        cell = Group("cell", [name])
        loads_ff = grid.loads_ff(FAMILY[name])
        for output in dict.fromkeys(row[0] for row in listed):
            pin = Group("pin", [output], [Attribute("direction", "output")])
            for _, related, sense, rise, fall in (row for row in listed if row[0] == output):
                timing = Group("timing", [], [Attribute("related_pin", EscapedString(related)),
                                              Attribute("timing_sense", sense)])
                for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
                    timing.groups.append(liberty._table(kind, liberty.DELAY_TEMPLATE, grid.TRANSITIONS_NS, loads_ff,
                                                        values_s=_values(name, value)))
                pin.groups.append(timing)
            cell.groups.append(pin)
        made.append(cell)
    lib = liberty.library("case_tt", Corner("tt", "tt", 1.8, 25.0), made, grid.TRANSITIONS_NS, grid.loads_ff(None))
    if time_unit != "1ns":
        lib.attributes = [Attribute("time_unit", EscapedString(time_unit)) if a.name == "time_unit" else a
                          for a in lib.attributes]
    return lib


def write_case(tmp_path, **options):
    path = tmp_path / "case_tt.lib"
    liberty.write(path, case_library(**options), "case library of tests/test_char_verilog.py")
    return path


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("case")
    lib_path = write_case(folder)
    models = {path.stem: path.read_text() for path in verilog.write_models(lib_path, folder / "cells")}
    return liberty.read(lib_path), models


def paths_of(text):
    return re.findall(r"^\s*\((\w+) ([+-]?=>) (\w+)\) = \(([\d.]+), ([\d.]+)\);", text, re.MULTILINE)


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def path_line(text, related, pin):
    found = [line for line in text.splitlines() if re.match(rf"\s*\({related} [+-]?=> {pin}\)", line)]
    assert len(found) == 1
    return found[0]


# PATHS AND CLAIMS
@pytest.mark.parametrize("name", sorted(CASE_ARCS))
def test_model_has_a_path_for_every_arc_and_none_more(case, name):
    library, models = case
    text = models[name]
    assert sorted((r, p) for r, _, p, _, _ in paths_of(text)) == sorted((r, o) for o, r, *_ in CASE_ARCS[name])
    assert verilog.check_specify(text, library) == []


def test_paths_give_the_table_entries_they_claim(case):
    library, models = case
    for name, listed in CASE_ARCS.items():
        written = {(r, p): (float(rise), float(fall)) for r, _, p, rise, fall in paths_of(models[name])}
        for output, related, _, rise, fall in listed:
            assert all(abs(w - v) <= 0.0005 + 1e-9 for w, v in zip(written[(related, output)], (rise, fall)))
        claim = "// cell_rise, cell_fall at 0.1 ns, 7.07 fF" if name == "alduo__buf_8" else \
            "// cell_rise, cell_fall at 0.1 ns, 3.16 fF"
        assert all(line.endswith(claim) for line in models[name].splitlines() if "=>" in line)


def test_polarity_follows_the_timing_sense(case):
    _, models = case
    arrows = {(r, p): arrow for r, arrow, p, _, _ in paths_of(models["alduo__fa_sd_1"])}
    assert arrows[("A", "CO")] == "+=>" and arrows[("CI", "CO_N")] == "-=>" and arrows[("B", "S")] == "=>"


def test_model_keeps_the_functional_body(case):
    _, models = case
    family = cells.FAMILIES["cplxor2_dd"]
    functional = views.verilog(family.circuit(1, cells.sizing_table()), family).splitlines()
    timed = models["alduo__cplxor2_dd_1"].splitlines()
    assert timed[:2] == [verilog.HEADER, verilog.TIMESCALE]
    assert timed[2:2 + len(functional) - 2] == functional[1:-1]
    assert "    wire legal = (A ^ A_N) && (B ^ B_N);" in timed


def test_tap_has_no_specify_block(tmp_path):
    arcs = dict(CASE_ARCS, alduo__tap_1=[])
    path = write_case(tmp_path, arcs=arcs)
    text = (tmp_path / "cells" / "alduo__tap_1.v")
    verilog.write_models(path, tmp_path / "cells", ["tap"])
    assert "specify" not in text.read_text()
    assert verilog.check_specify(text.read_text(), liberty.read(path)) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("step", [(-1, 0), (1, 0), (0, -1), (0, 1)], ids=["faster-ramp", "slower-ramp",
                                                                          "less-load", "more-load"])
@pytest.mark.parametrize("name,related,output", [("alduo__buf_8", "A", "X"), ("alduo__fa_sd_1", "B", "S")])
def test_delay_one_table_step_off_is_found(case, edge, step, name, related, output):
    library, models = case
    arc = next(a for a in verilog.arcs(library.get_group("cell", name)) if a.key == (related, output))
    table = arc.rise if edge == "rise" else arc.fall
    neighbour = table[verilog.TRANSITION_INDEX + step[0]][verilog.LOAD_INDEX + step[1]]
    line = path_line(models[name], related, output)
    rise, fall = re.search(r"= \(([\d.]+), ([\d.]+)\)", line).groups()
    values = f"({neighbour:.3f}, {fall})" if edge == "rise" else f"({rise}, {neighbour:.3f})"
    broken = replace_once(models[name], line, line.replace(f"({rise}, {fall})", values))
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 1 and f"for cell_{edge}" in problems[0] and f"({related}" in problems[0]


@pytest.mark.parametrize("offset,passes", [(0.0005, True), (-0.0005, True), (0.0006, False), (-0.0006, False)],
                         ids=["half-ps-up", "half-ps-down", "past-up", "past-down"])
def test_rounding_allowance_is_half_a_picosecond(case, offset, passes):
    library, models = case
    line = path_line(models["alduo__buf_8"], "A", "X")
    broken = replace_once(models["alduo__buf_8"], line, line.replace("(0.123, ", f"({0.1234 + offset:.5f}, "))
    assert (verilog.check_specify(broken, library) == []) == passes


@pytest.mark.parametrize("name,related,output", [("alduo__buf_8", "A", "X"), ("alduo__cplxor2_dd_1", "B_N", "X")],
                         ids=["rise-slower", "fall-slower"])
def test_swapped_rise_and_fall_are_found(case, name, related, output):
    library, models = case
    line = path_line(models[name], related, output)
    rise, fall = re.search(r"= \(([\d.]+), ([\d.]+)\)", line).groups()
    assert (float(rise) > float(fall)) == (name == "alduo__buf_8")
    broken = replace_once(models[name], line, line.replace(f"({rise}, {fall})", f"({fall}, {rise})"))
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 2 and "cell_rise" in problems[0] and "cell_fall" in problems[1]


def test_missing_arc_is_found(case):
    library, models = case
    line = path_line(models["alduo__cplxor2_dd_1"], "A_N", "X_N")
    broken = replace_once(models["alduo__cplxor2_dd_1"], line + "\n", "")
    assert verilog.check_specify(broken, library) == [
        "alduo__cplxor2_dd_1: (A_N => X_N) has a timing arc but no specify path"]


def test_path_with_no_arc_is_found(case):
    library, models = case
    text = models["alduo__buf_8"]
    line = path_line(text, "A", "X")
    broken = replace_once(text, line, line + "\n" + line.replace("(A +=> X)", "(A +=> Y)"))
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 1 and "(A +=> Y) has no timing arc" in problems[0]


def test_path_given_twice_is_found(case):
    library, models = case
    line = path_line(models["alduo__buf_8"], "A", "X")
    broken = replace_once(models["alduo__buf_8"], line, line + "\n" + line)
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 1 and "given twice" in problems[0]


@pytest.mark.parametrize("old,new", [("(A -=> CO_N)", "(A +=> CO_N)"), ("(A -=> CO_N)", "(A => CO_N)"),
                                     ("(B => S)", "(B +=> S)")], ids=["inverted", "dropped", "added"])
def test_wrong_polarity_is_found(case, old, new):
    library, models = case
    problems = verilog.check_specify(replace_once(models["alduo__fa_sd_1"], old, new), library)
    assert len(problems) == 1 and "arc" in problems[0]


GARBLED_CLAIMS = {
    "no-comment": ("", "lacks the claim"),
    "empty-comment": ("  //", "lacks the claim"),
    "other-words": ("  // typical", "lacks the claim"),
    "edges-swapped": ("  // cell_fall, cell_rise at 0.1 ns, 7.07 fF", "lacks the claim"),
    "no-load": ("  // cell_rise, cell_fall at 0.1 ns", "lacks the claim"),
    "load-in-pf": ("  // cell_rise, cell_fall at 0.1 ns, 0.00707 pF", "lacks the claim"),
    "not-a-number": ("  // cell_rise, cell_fall at 0.1 ns, seven fF", "cannot be read"),
    "infinite": ("  // cell_rise, cell_fall at inf ns, 7.07 fF", "not finite"),
    "other-point": ("  // cell_rise, cell_fall at 0.04 ns, 7.07 fF", "not the library's point"),
    "off-index": ("  // cell_rise, cell_fall at 0.1 ns, 7 fF", "not the library's point"),
}


@pytest.mark.parametrize("comment,message", GARBLED_CLAIMS.values(), ids=GARBLED_CLAIMS.keys())
def test_path_without_a_true_claim_fails(case, comment, message):
    library, models = case
    text = models["alduo__buf_8"]
    line = path_line(text, "A", "X")
    broken = replace_once(text, line, line.split("  //")[0] + comment)
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 1 and "(A +=> X)" in problems[0] and message in problems[0]


# GARBLED MODELS AND LIBRARIES
GARBLED_LINES = {
    "one-delay": lambda line: re.sub(r"= \(.*\);", "= 0.123;", line),
    "three-delays": lambda line: line.replace(");", ", 0.2);"),
    "no-semicolon": lambda line: line.replace(");", ")"),
    "word-for-delay": lambda line: re.sub(r"= \([\d.]+,", "= (rise,", line),
    "full-connection": lambda line: re.sub(r"[+-]?=>", "*>", line),
    "specparam": lambda line: "        specparam tRise = 0.123;\n" + line,
    "closed-twice": lambda line: line + "\n    endspecify",
    "path-outside": lambda line: line + "\n    endspecify\n" + line + "\n    specify",
}


@pytest.mark.parametrize("change", GARBLED_LINES.values(), ids=GARBLED_LINES.keys())
def test_garbled_specify_block_fails(case, change):
    library, models = case
    line = path_line(models["alduo__buf_8"], "A", "X")
    assert verilog.check_specify(replace_once(models["alduo__buf_8"], line, change(line)), library) != []


def test_unclosed_specify_block_fails(case):
    library, models = case
    broken = replace_once(models["alduo__buf_8"], "    endspecify\n", "")
    assert "alduo__buf_8: a specify block is not closed" in verilog.check_specify(broken, library)


TIMESCALES = {
    "none": "",
    "picoseconds": "`timescale 1ps/1ps",
    "ten-ns": "`timescale 10ns/1ps",
    "coarse-precision": "`timescale 1ns/10ps",
    "garbled": "`timescale 1 nano/1ps",
    "twice": "`timescale 1ns/1ps\n`timescale 1ns/1ps",
}


@pytest.mark.parametrize("line", TIMESCALES.values(), ids=TIMESCALES.keys())
def test_timescale_must_make_the_numbers_ns(case, line):
    library, models = case
    broken = replace_once(models["alduo__buf_8"], verilog.TIMESCALE, line)
    problems = verilog.check_specify(broken, library)
    assert len(problems) == 1 and "timescale" in problems[0]


def test_finer_precision_passes(case):
    library, models = case
    assert verilog.check_specify(replace_once(models["alduo__buf_8"], "1ns/1ps", "1ns/100fs"), library) == []


@pytest.mark.parametrize("text", ["", "module", "garbage\n", "module a; endmodule\nmodule b; endmodule\n"],
                         ids=["empty", "bare-word", "no-module", "two-modules"])
def test_text_that_is_no_model_fails(case, text):
    library, _ = case
    assert verilog.check_specify(text, library) != []


def test_module_missing_from_the_library_fails(case):
    library, models = case
    text = models["alduo__buf_8"].replace("alduo__buf_8", "alduo__nokit_1")
    assert verilog.check_specify(text, library) == ["alduo__nokit_1: the library has 0 cells of that name, not one"]


def test_cell_group_in_place_of_the_library_fails(case):
    library, models = case
    assert verilog.check_specify(models["alduo__buf_8"], library.get_group("cell", "alduo__buf_8")) != []


def test_library_in_other_units_fails(case, tmp_path):
    _, models = case
    library = liberty.read(write_case(tmp_path, time_unit="1ps"))
    problems = verilog.check_specify(models["alduo__buf_8"], library)
    assert len(problems) == 1 and "time_unit" in problems[0]
    with pytest.raises(verilog.VerilogError, match="time_unit"):
        verilog.write_models(tmp_path / "case_tt.lib", tmp_path / "cells")


@pytest.mark.parametrize("change", ["no-cell-fall", "setup-arc", "no-sense"])
def test_arc_that_cannot_be_read_fails(case, change):
    _, models = case
    library = case_library()
    timing = library.get_group("cell", "alduo__buf_8").get_group("pin", "X").get_group("timing")
    if change == "no-cell-fall":
        timing.groups = [g for g in timing.groups if g.group_name != "cell_fall"]
    elif change == "setup-arc":
        timing.attributes.append(Attribute("timing_type", "setup_rising"))
    else:
        timing.attributes = [a for a in timing.attributes if a.name != "timing_sense"]
    problems = verilog.check_specify(models["alduo__buf_8"], library)
    assert len(problems) == 1 and "alduo__buf_8: pin X timing from 'A'" in problems[0]


# WRITER
def test_write_models_takes_short_and_full_names(tmp_path):
    path = write_case(tmp_path)
    written = verilog.write_models(path, tmp_path / "cells", ["buf", "alduo__fa_sd_1"])
    assert sorted(p.name for p in written) == ["alduo__buf_8.v", "alduo__fa_sd_1.v"]
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == ["alduo__buf_8.v", "alduo__fa_sd_1.v"]


def test_write_models_refuses_a_name_the_library_lacks(tmp_path):
    path = write_case(tmp_path)
    with pytest.raises(verilog.VerilogError, match="lacks"):
        verilog.write_models(path, tmp_path / "cells", ["nokit"])
    assert not (tmp_path / "cells").exists()


def test_write_models_refuses_a_cell_with_no_recipe(tmp_path):
    path = write_case(tmp_path, arcs={"alduo__buf_8": CASE_ARCS["alduo__buf_8"]})
    path.write_text(path.read_text().replace("alduo__buf_8", "alduo__nokit_1"))
    with pytest.raises(verilog.VerilogError, match="alduo__nokit_1 has no recipe"):
        verilog.write_models(path, tmp_path / "cells")


def test_write_models_refuses_a_model_that_fails_the_check(tmp_path, monkeypatch):
    path = write_case(tmp_path)
    timed = verilog.timed_model
    monkeypatch.setattr(verilog, "timed_model", lambda *args: re.sub(r"\n.*=> X_N\).*", "", timed(*args)))
    with pytest.raises(verilog.VerilogError, match=r"alduo__cplxor2_dd_1 fails its own check.*\(A => X_N\)"):
        verilog.write_models(path, tmp_path / "cells")
    assert not (tmp_path / "cells").exists()


def test_write_models_needs_its_liberty(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog.write_models(tmp_path / "missing.lib", tmp_path / "cells")
    (tmp_path / "garbled.lib").write_text("library (x) { cell (")
    with pytest.raises(liberty.LibertyError):
        verilog.write_models(tmp_path / "garbled.lib", tmp_path / "cells")


def test_rerun_gives_the_same_text(tmp_path):
    path = write_case(tmp_path)
    first = {p.name: p.read_text() for p in verilog.write_models(path, tmp_path / "one")}
    second = {p.name: p.read_text() for p in verilog.write_models(path, tmp_path / "two")}
    assert first == second


# ALDUO LIB
def _stub_run(monkeypatch, tmp_path):
    calls = []
    libs = {name: grid.LibCorner(Corner(name, name, 1.8, 25.0), f"build/lib/alduo_{name}.lib") for name in ("tt", "ss")}
    monkeypatch.setattr(grid, "corners", lambda limits: libs)
    monkeypatch.setattr(char, "library_specs", lambda extracted, names: [])
    monkeypatch.setattr(char, "characterise", lambda specs, corners, work, count: ({}, []))
    monkeypatch.setattr(char, "write_libraries", lambda specs, found, corners, lef, out: [])
    monkeypatch.setattr(verilog, "write_models", lambda lib, out, names: calls.append((lib, out, names)) or [])
    return calls


def test_lib_writes_the_models_from_the_tt_liberty_just_built(monkeypatch, tmp_path):
    calls = _stub_run(monkeypatch, tmp_path)
    char.run_lib(["tt", "ss"], tmp_path, "x", "x", "x", tmp_path / "work", ["buf"], 1, tmp_path / "cells")
    assert calls == [(tmp_path / "alduo_tt.lib", tmp_path / "cells", ["buf"])]


def test_lib_without_tt_writes_no_model(monkeypatch, tmp_path, capsys):
    calls = _stub_run(monkeypatch, tmp_path)
    char.run_lib(["ss"], tmp_path, "x", "x", "x", tmp_path / "work", None, 1, tmp_path / "cells")
    assert calls == [] and "timed Verilog models are not written" in capsys.readouterr().err


def test_lib_command_passes_the_verilog_folder(monkeypatch):
    from alduo import cli
    seen = []
    monkeypatch.setattr(char, "run_lib", lambda *args: seen.append(args) or [])
    assert cli.main(["lib", "--verilog", "elsewhere"]) == 0
    assert cli.main(["lib"]) == 0
    assert [args[-1] for args in seen] == ["elsewhere", "build/cells"]


# ICARUS
def _icarus(tmp_path, sources, defines=()):
    iverilog, vvp = need("iverilog"), need("vvp")
    run = subprocess.run([iverilog, "-gspecify", "-Wall", *(f"-D{d}" for d in defines), "-o", str(tmp_path / "sim"),
                          *map(str, sources)], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr.strip(), run.stderr
    return subprocess.run([vvp, "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)], ids=["no-power-pins", "power-pins"])
def test_committed_models_compile_with_specify(tmp_path, defines):
    models = sorted((ROOT / "cells").glob("*.v"))
    assert len(models) == 8
    assert all("`timescale 1ns/1ps" in m.read_text() for m in models)
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench;\n  initial $display(\"compiled\");\nendmodule\n")
    assert _icarus(tmp_path, [*models, bench], defines).strip() == "compiled"


DELAY_BENCH = """`timescale 1ns/1ps
module bench;
  reg a;
  wire x, x_n;
  realtime moved;
  {instance}
  initial begin
    a = 0;
    #5 moved = $realtime; a = 1;
    @(x);
    $display("rise %.4f %b", $realtime - moved, x);
    #5 moved = $realtime; a = 0;
    @(x);
    $display("fall %.4f %b", $realtime - moved, x);
    #5 $display("end %b %b", x, x_n);
  end
endmodule
"""
INSTANCES = {
    "alduo__buf_8": "alduo__buf_8 dut (.X(x), .A(a));\n  assign x_n = ~x;",
    "alduo__cplxor2_dd_1": "alduo__cplxor2_dd_1 dut (.X(x), .X_N(x_n), .A(a), .A_N(~a), .B(1'b0), .B_N(1'b1));",
}


@pytest.mark.parametrize("name", sorted(INSTANCES), ids=["rise-slower", "fall-slower"])
def test_icarus_sees_the_claimed_delay(case, tmp_path, name):
    library, models = case
    (tmp_path / "cell.v").write_text(models[name])
    (tmp_path / "bench.v").write_text(DELAY_BENCH.replace("{instance}", INSTANCES[name]))
    rows = [line.split() for line in _icarus(tmp_path, [tmp_path / "cell.v", tmp_path / "bench.v"]).splitlines()]
    _, _, _, rise, fall = next(row for row in CASE_ARCS[name] if row[:2] == ("X", "A"))
    assert [row[0] for row in rows] == ["rise", "fall", "end"]
    assert rows[0][2] == "1" and abs(float(rows[0][1]) - rise) <= 0.001
    assert rows[1][2] == "0" and abs(float(rows[1][1]) - fall) <= 0.001
    assert rows[2][1:] == ["0", "1"]
