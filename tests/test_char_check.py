import json
import math
import re
import shutil
import sys
import types
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from alduo.char import check
from alduo.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LIMITS = ROOT / "signoff" / "alduo.limits.toml"


# STAND-IN FOR alduo.char.verilog
def stand_in_check_specify(verilog_text, library_group):
    """Each (IN => OUT) = (rise, fall) must be cell_rise and cell_fall of that arc at 0.5 ns and the first load."""
    module = re.search(r"module\s+(\w+)", verilog_text).group(1)
    cell = library_group.get_group("cell", module)
    problems = []
    for source, target, rise, fall in re.findall(r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),([^)]+)\)", verilog_text):
        timing = [g for g in cell.get_group("pin", target).get_groups("timing") if g["related_pin"].value == source]
        for kind, claimed in (("cell_rise", rise), ("cell_fall", fall)):
            table = timing[0].get_group(kind)
            at = list(table.get_array("index_1")[0]).index(0.5)
            value = table.get_array("values")[at, 0]
            if not math.isclose(float(claimed), value, rel_tol=1e-6):
                problems.append(f"{source} => {target} {kind} is {claimed.strip()}, the table has {value:g}")
    return problems


@pytest.fixture
def stand_in(monkeypatch):
    module = types.ModuleType("alduo.char.verilog")
    module.check_specify = stand_in_check_specify
    monkeypatch.setitem(sys.modules, "alduo.char.verilog", module)
    return module


# CASES AND THEIR EDITS
def case():
    return parse_liberty((CASES / "case_tt.lib").read_text())


def events():
    return json.loads((CASES / "case_tt.events.json").read_text())


def pin(lib, name):
    return lib.get_group("cell", "case_dbuf").get_group("pin", name)


def table(lib, pin_name, related, kind):
    for holder in pin(lib, pin_name).groups:
        if holder.group_name in ("timing", "internal_power") and holder["related_pin"].value == related:
            for found in holder.get_groups(kind):
                return found
    raise KeyError((pin_name, related, kind))


def rows(*values):
    return [EscapedString(v) for v in values]


def problems(tmp_path, lib, data=None):
    path = tmp_path / "case_tt.lib"
    path.write_text(str(lib) + "\n")
    (tmp_path / "case_tt.events.json").write_text(json.dumps(events() if data is None else data))
    shutil.copy(CASES / "case_tt.pins.tsv", tmp_path)
    return check.check_library(path, tmp_path / "case_tt.events.json")[1]


def loaded(lib):
    return check.load(lib, "case_tt")


def test_clean_case_passes(tmp_path, stand_in):
    assert problems(tmp_path, case()) == []
    assert check.specify(loaded(case()), CASES) == []


# 500 PS
def test_table_index_without_500ps_fails(tmp_path):
    lib = case()
    table(lib, "X_N", "A_N", "cell_fall")["index_1"] = rows("0.1, 0.499")
    found = problems(tmp_path, lib)
    assert "case_tt cell case_dbuf pin X_N arc A_N cell_fall: transition index (0.1, 0.499) lacks 0.5 ns exactly" \
        in found


def test_template_index_without_500ps_fails(tmp_path):
    lib = case()
    lib.get_group("power_lut_template", "case_power_2x2")["index_1"] = rows("0.1, 0.51")
    assert [p for p in problems(tmp_path, lib) if "template case_power_2x2" in p and "lacks 0.5 ns" in p]


# MONOTONIC IN LOAD
def test_one_step_non_monotonic_delay_fails(tmp_path):
    lib = case()
    table(lib, "X", "A", "cell_rise")["values"] = rows("0.1, 0.2", "0.15, 0.1499")
    found = check.monotonic(loaded(lib))
    assert len(found) == 1 and "pin X arc A cell_rise: falls with load by 0.0001 ns at 0.5 ns" in found[0]


def test_flat_row_passes():
    lib = case()
    table(lib, "X", "A", "cell_rise")["values"] = rows("0.1, 0.2", "0.15, 0.15")
    assert check.monotonic(loaded(lib)) == []


def test_one_step_non_monotonic_slew_fails(tmp_path):
    lib = case()
    table(lib, "X_N", "A_N", "fall_transition")["values"] = rows("0.04, 0.0399", "0.07, 0.17")
    found = check.monotonic(loaded(lib))
    assert len(found) == 1 and "pin X_N arc A_N fall_transition" in found[0]


def test_internal_power_may_fall_with_load(tmp_path):
    lib = case()
    table(lib, "X", "A", "rise_power")["values"] = rows("0.01, 0.009", "0.012, 0.011")
    assert check.monotonic(loaded(lib)) == []


@pytest.mark.parametrize("values, worst", [(("0.1, 0.099", "0.15, 0.147"), "0.003 ns at 0.5 ns"),
                                           (("0.1, 0.097", "0.15, 0.149"), "0.003 ns at 0.1 ns")],
                         ids=["worst-last", "worst-first"])
def test_largest_drop_is_named(tmp_path, values, worst):
    lib = case()
    table(lib, "X", "A", "cell_fall")["values"] = rows(*values)
    found = check.monotonic(loaded(lib))
    assert len(found) == 1 and f"falls with load by {worst}" in found[0] and "2 falling steps" in found[0]


# LIMITS INSIDE THE RANGE
def test_max_capacitance_one_step_past_the_last_load_fails():
    lib = case()
    pin(lib, "X")["max_capacitance"] = 0.0101
    found = check.limits(loaded(lib))
    assert len(found) == 1 and "pin X: max_capacitance 10.1 fF is past the last load point 10 fF" in found[0]


def test_min_capacitance_under_the_first_load_fails():
    lib = case()
    pin(lib, "X_N")["min_capacitance"] = 0.00099
    found = check.limits(loaded(lib))
    assert len(found) == 1 and "pin X_N: min_capacitance 0.99 fF is under the first load point 1 fF" in found[0]


def test_min_capacitance_above_max_capacitance_fails():
    lib = case()
    pin(lib, "X")["min_capacitance"] = 0.009
    pin(lib, "X")["max_capacitance"] = 0.008
    found = check.limits(loaded(lib))
    assert len(found) == 1 and "min_capacitance 9 fF is above max_capacitance 8 fF" in found[0]


def test_max_transition_past_the_last_transition_fails():
    lib = case()
    pin(lib, "A_N")["max_transition"] = 0.51
    found = check.limits(loaded(lib))
    assert len(found) == 1 and "pin A_N: max_transition 0.51 ns is past the last transition point 0.5 ns" in found[0]


def test_missing_max_capacitance_fails():
    lib = case()
    del pin(lib, "X")["max_capacitance"]
    assert check.limits(loaded(lib)) == ["case_tt cell case_dbuf pin X: no max_capacitance"]


KINDS_OF_X = [("A", "cell_rise"), ("A", "cell_fall"), ("A", "rise_transition"), ("A", "fall_transition"),
              ("A", "rise_power"), ("A", "fall_power")]


@pytest.mark.parametrize("tight", [0, -1], ids=["tight-first", "tight-last"])
def test_least_last_load_of_the_pin_binds(tight):
    lib = case()
    for related, kind in KINDS_OF_X:
        table(lib, "X", related, kind)["index_2"] = rows("0.001, 0.02")
    table(lib, "X", *KINDS_OF_X[tight])["index_2"] = rows("0.001, 0.01")
    pin(lib, "X")["max_capacitance"] = 0.015
    found = check.limits(loaded(lib))
    assert len(found) == 1 and f"past the last load point 10 fF of arc A {KINDS_OF_X[tight][1]}" in found[0]


@pytest.mark.parametrize("tight", [0, -1], ids=["tight-first", "tight-last"])
def test_greatest_first_load_of_the_pin_binds(tight):
    lib = case()
    table(lib, "X", *KINDS_OF_X[tight])["index_2"] = rows("0.003, 0.01")
    found = check.limits(loaded(lib))
    assert len(found) == 1 and f"under the first load point 3 fF of arc A {KINDS_OF_X[tight][1]}" in found[0]


RELATED_TO_A = [("X", *kind) for kind in KINDS_OF_X] + [("X_N", "A", "rise_power"), ("X_N", "A", "fall_power")]


@pytest.mark.parametrize("tight", [0, -1], ids=["tight-first", "tight-last"])
def test_least_last_transition_related_to_an_input_binds(tight):
    lib = case()
    for args in RELATED_TO_A:
        table(lib, *args)["index_1"] = rows("0.1, 0.5, 1")
        table(lib, *args)["values"] = rows("0.01, 0.02", "0.02, 0.03", "0.03, 0.04")
    table(lib, *RELATED_TO_A[tight])["index_1"] = rows("0.1, 0.5")
    table(lib, *RELATED_TO_A[tight])["values"] = rows("0.01, 0.02", "0.02, 0.03")
    pin(lib, "A")["max_transition"] = 0.75
    found = check.limits(loaded(lib))
    pin_name, _, kind = RELATED_TO_A[tight]
    assert found == [f"case_tt cell case_dbuf pin A: max_transition 0.75 ns is past the last transition "
                     f"point 0.5 ns of pin {pin_name} arc A {kind}"]


@pytest.mark.parametrize("tight", [0, -1], ids=["tight-first", "tight-last"])
def test_greatest_first_transition_related_to_an_input_binds(tight):
    lib = case()
    table(lib, *RELATED_TO_A[tight])["index_1"] = rows("0.3, 0.5")
    pin(lib, "A")["max_transition"] = 0.25
    found = check.limits(loaded(lib))
    assert len(found) == 1 and "under the first transition point 0.3 ns" in found[0]


# SPECIFY DELAYS
def test_specify_delay_one_table_step_off_fails(tmp_path, stand_in):
    text = (CASES / "case_dbuf.v").read_text().replace("(A => X) = (0.15, 0.17)", "(A => X) = (0.25, 0.17)")
    (tmp_path / "case_dbuf.v").write_text(text)
    found = check.specify(loaded(case()), tmp_path)
    assert found == ["case_tt cell case_dbuf: case_dbuf.v: A => X cell_rise is 0.25, the table has 0.15"]


def test_specify_check_without_the_module_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "alduo.char.verilog", None)
    found = check.specify(loaded(case()), CASES)
    assert len(found) == 1 and "cannot run: alduo.char.verilog does not import" in found[0]


def test_specify_check_without_the_function_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "alduo.char.verilog", types.ModuleType("alduo.char.verilog"))
    assert check.specify(loaded(case()), CASES) == ["case_tt: specify check cannot run: "
                                                    "alduo.char.verilog has no check_specify"]


def test_specify_check_without_a_cell_model_fails(tmp_path, stand_in):
    found = check.specify(loaded(case()), tmp_path)
    assert len(found) == 1 and "cell case_dbuf: no timed Verilog" in found[0]


# ENERGY SUMS
def test_event_energy_on_both_rails_in_full_fails(tmp_path):
    lib = case()
    table(lib, "X", "A", "rise_power")["values"] = rows("0.02, 0.022", "0.024, 0.026")
    table(lib, "X_N", "A", "fall_power")["values"] = rows("0.02, 0.022", "0.024, 0.026")
    found = problems(tmp_path, lib)
    assert len(found) == 4 and all("pin A rise" in p and "(+100%)" in p for p in found)


@pytest.mark.parametrize("ratio, fails", [(1.11, True), (1.09, False), (0.91, False), (0.89, True)])
def test_energy_tolerance_is_ten_percent(tmp_path, ratio, fails):
    data = events()
    first = data["cells"]["case_dbuf"]["events"][0]
    assert first["energy_fj"] == 20.0
    first["energy_fj"] = 20.0 / ratio
    found = problems(tmp_path, case(), data)
    assert bool(found) == fails and all("internal power of X rise, X_N fall adds up to 20 fJ" in p for p in found)


def test_event_without_its_table_point_fails(tmp_path):
    data = events()
    data["cells"]["case_dbuf"]["events"][0]["load_ff"] = 2.0
    found = problems(tmp_path, case(), data)
    assert any("has no point at this transition and load" in p for p in found)
    assert any("pin X arc A rise_power: 1 of 4 points match no event" in p for p in found)


def test_missing_event_leaves_points_unmatched(tmp_path):
    data = events()
    data["cells"]["case_dbuf"]["events"].pop()
    found = problems(tmp_path, case(), data)
    assert len(found) == 2 and all("1 of 4 points match no event" in p for p in found)


def test_missing_events_file_fails(tmp_path):
    path = tmp_path / "case_tt.lib"
    shutil.copy(CASES / "case_tt.lib", path)
    shutil.copy(CASES / "case_tt.pins.tsv", tmp_path)
    found = check.check_library(path, tmp_path / "case_tt.events.json")[1]
    assert len(found) == 1 and "no events file" in found[0]


@pytest.mark.parametrize("text", ['{"cells": {"case_dbuf": {"events": [', '{"cells": []}',
                                  '{"cells": {"case_dbuf": {"events": [{"pin": "A"}]}}}'],
                         ids=["cut", "no-cells", "no-energy"])
def test_garbled_events_file_fails(tmp_path, text):
    path = tmp_path / "case_tt.lib"
    shutil.copy(CASES / "case_tt.lib", path)
    shutil.copy(CASES / "case_tt.pins.tsv", tmp_path)
    (tmp_path / "case_tt.events.json").write_text(text)
    found = check.check_library(path, tmp_path / "case_tt.events.json")[1]
    assert len(found) == 1 and "is garbled" in found[0]


def test_energy_in_another_field_is_garbled(tmp_path):
    data = events()
    data["cells"]["case_dbuf"]["events"][3]["energy_fj"] = "21"
    found = problems(tmp_path, case(), data)
    assert len(found) == 1 and "event 3 of case_dbuf: energy_fj is '21', not a number" in found[0]


# UNREADABLE LIBERTY
def test_missing_liberty_fails(tmp_path):
    found = check.check_library(tmp_path / "case_tt.lib", tmp_path / "case_tt.events.json")[1]
    assert len(found) == 1 and "no Liberty at" in found[0]


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "case_tt.lib"
    path.write_text((CASES / "case_tt.lib").read_text()[:900])
    found = check.check_library(path, CASES / "case_tt.events.json")[1]
    assert len(found) == 1 and "Liberty does not parse" in found[0]


@pytest.mark.parametrize("row", ["0.15, x", ""], ids=["letter", "empty"])
def test_garbled_table_values_fail(tmp_path, row):
    lib = case()
    table(lib, "X", "A", "cell_rise")["values"] = rows("0.1, 0.2", row)
    found = problems(tmp_path, lib)
    assert found == [f"case_tt cell case_dbuf pin X arc A cell_rise: '{row}' is not a list of numbers"]


def test_table_of_the_wrong_shape_fails(tmp_path):
    lib = case()
    table(lib, "X", "A", "cell_rise")["values"] = rows("0.1, 0.2")
    assert any("values are 1 x 2, the indices 2 x 2" in p for p in problems(tmp_path, lib))


def scaled(lib, factor):
    """Every index, value and pin limit times factor, as the same library in ps and fF would hold them."""
    templates = [lib.get_group("lu_table_template", "case_delay_2x2"),
                 lib.get_group("power_lut_template", "case_power_2x2")]
    for group in templates:
        for index in ("index_1", "index_2"):
            group.set_array(index, group.get_array(index) * factor)
    for name in ("X", "X_N"):
        for holder in pin(lib, name).groups:
            for found in holder.groups:
                for array in ("index_1", "index_2", "values"):
                    found.set_array(array, found.get_array(array) * factor)
    for name, attribute in (("A", "max_transition"), ("A_N", "max_transition"), ("X", "max_capacitance"),
                            ("X", "min_capacitance"), ("X_N", "max_capacitance"), ("X_N", "min_capacitance")):
        pin(lib, name)[attribute] = pin(lib, name)[attribute] * factor
    lib["default_max_transition"] = lib["default_max_transition"] * factor


def test_library_in_ps_and_ff_passes(tmp_path):
    lib = case()
    scaled(lib, 1000)
    lib["time_unit"] = EscapedString("1ps")
    lib["capacitive_load_unit"] = [1.0, "ff"]
    assert "500" in str(lib.get_group("lu_table_template", "case_delay_2x2").get("index_1")[0])
    assert problems(tmp_path, lib) == []


def test_unknown_time_unit_fails(tmp_path):
    lib = case()
    lib["time_unit"] = EscapedString("1 fortnight")
    assert any("time_unit: unit '1 fortnight' is none of" in p for p in problems(tmp_path, lib))


# COMMAND LINE
def built(folder, skip=()):
    for corner in ("alduo_tt_025C_1v80", "alduo_ss_n40C_1v60"):
        if corner not in skip:
            shutil.copy(CASES / "case_tt.lib", folder / f"{corner}.lib")
            shutil.copy(CASES / "case_tt.events.json", folder / f"{corner}.events.json")
            shutil.copy(CASES / "case_tt.pins.tsv", folder / f"{corner}.pins.tsv")
    shutil.copy(CASES / "case_dbuf.v", folder)


def empty_pending(folder):
    path = folder / "pending"
    path.write_text("# no rows\n")
    return path


def test_check_of_clean_files_exits_0(tmp_path, stand_in, capsys):
    built(tmp_path)
    code = main(["lib", "--check", "--out", str(tmp_path), "--verilog", str(tmp_path), "--limits", str(LIMITS),
                 "--pending", str(empty_pending(tmp_path))])
    captured = capsys.readouterr()
    assert code == 0 and captured.err == "" and "pass, 0 problems listed" in captured.out


def test_check_prints_one_line_a_problem_and_exits_2(tmp_path, stand_in, capsys):
    built(tmp_path, skip=("alduo_ss_n40C_1v60",))
    table_text = (tmp_path / "alduo_tt_025C_1v80.lib").read_text().replace('"0.15, 0.25"', '"0.15, 0.14"', 1)
    (tmp_path / "alduo_tt_025C_1v80.lib").write_text(table_text)
    code = main(["lib", "--check", "--out", str(tmp_path), "--verilog", str(tmp_path), "--limits", str(LIMITS),
                 "--pending", str(empty_pending(tmp_path))])
    lines = capsys.readouterr().err.splitlines()
    assert code == 2 and len(lines) == 2
    assert "alduo_ss_n40C_1v60: no Liberty at" in lines[1]
    assert "pin X arc A cell_rise: falls with load" in lines[0]


def test_check_without_the_limits_file_exits_2(tmp_path, stand_in, capsys):
    built(tmp_path)
    code = main(["lib", "--check", "--out", str(tmp_path), "--verilog", str(tmp_path),
                 "--limits", str(tmp_path / "nokit.limits.toml"), "--pending", str(empty_pending(tmp_path))])
    lines = capsys.readouterr().err.splitlines()
    assert code == 2 and len(lines) == 1 and "no limits file" in lines[0]


# LISTED MISSES
def test_a_listed_problem_does_not_fail_and_a_stale_row_does(tmp_path):
    problems = ["lib cell c pin X arc A fall_transition: falls with load",
                "lib cell c pin Y arc A cell_rise: falls with load"]
    rows = [("lib-check:lib/cell/c/pin/X/arc/*/fall_transition", "reason"), ("lib-check:lib/cell/d/*", "gone")]
    failing, listed, stale = check.sort_listed(problems, rows)
    assert failing == problems[1:] and listed == problems[:1] and stale == ["lib-check:lib/cell/d/*"]


def test_pending_rows_are_read_by_their_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\nalduo:arcs  signoff's row\nlib-check:lib/cell/c/*  a listed miss\n\n")
    assert check.pending_rows(path) == [("lib-check:lib/cell/c/*", "a listed miss")]
    with pytest.raises(OSError):
        check.pending_rows(tmp_path / "none")


# ONE CAPACITANCE A PIN
PIN_HEADER = "cell\tpin\tleast_fF\tgreatest_fF\tspread\tcapacitance_fF\n"


def _pins(tmp_path, rows):
    path = tmp_path / "lib.pins.tsv"
    path.write_text(PIN_HEADER + "".join("\t".join(map(str, row)) + "\n" for row in rows))
    return path


def test_a_spread_just_past_one_value_fails(tmp_path):
    lib = types.SimpleNamespace(name="lib")
    inside = _pins(tmp_path, [("c", "A", 1.0, 1.8225, 1.8225, 1.35)])
    assert check.coverage(lib, inside) == []
    past = _pins(tmp_path, [("c", "A", 1.0, 1.83, 1.83, 1.3528)])
    assert "cannot lie within" in check.coverage(lib, past)[0]


def test_a_value_off_centre_fails_on_either_side(tmp_path):
    lib = types.SimpleNamespace(name="lib")
    assert check.coverage(lib, _pins(tmp_path, [("c", "A", 1.0, 1.2, 1.2, 1.4)]))
    assert check.coverage(lib, _pins(tmp_path, [("c", "A", 1.0, 1.2, 1.2, 0.7)]))


def test_a_missing_or_garbled_pin_report_fails(tmp_path):
    lib = types.SimpleNamespace(name="lib")
    assert "no pin report" in check.coverage(lib, tmp_path / "none.tsv")[0]
    (tmp_path / "bad.tsv").write_text(PIN_HEADER + "c\tA\tone\t2\t2\t1.4\n")
    assert "garbled" in check.coverage(lib, tmp_path / "bad.tsv")[0]
    (tmp_path / "head.tsv").write_text("c\tA\t1\t2\t2\t1.4\n")
    assert "no header" in check.coverage(lib, tmp_path / "head.tsv")[0]


def test_a_listed_problem_lets_the_check_pass_and_is_printed(tmp_path, stand_in, capsys):
    built(tmp_path)
    table_text = (tmp_path / "alduo_tt_025C_1v80.lib").read_text().replace('"0.15, 0.25"', '"0.15, 0.14"', 1)
    (tmp_path / "alduo_tt_025C_1v80.lib").write_text(table_text)
    pending = tmp_path / "pending"
    pending.write_text("lib-check:case_tt/cell/case_dbuf/pin/X/arc/A/cell_rise  a listed miss\n")
    code = main(["lib", "--check", "--out", str(tmp_path), "--verilog", str(tmp_path), "--limits", str(LIMITS),
                 "--pending", str(pending)])
    captured = capsys.readouterr()
    assert code == 0 and captured.err == "" and "listed in" in captured.out and "1 problems listed" in captured.out
