"""Liberty groups of the characterised cells, written and read through liberty-parser."""

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "alduo_delay_7x7"
POWER_TEMPLATE = "alduo_power_7x7"


class LibertyError(ValueError):
    pass


def _q(text):
    return EscapedString(text)


def _array(values, scale):
    rows = np.atleast_2d(np.asarray(values, dtype=float) * scale)
    return [_q(", ".join(f"{x:.6g}" for x in row)) for row in rows]


def _table(kind, template, transitions_ns, loads_ff, values_s=None, values=None):
    group = Group(kind, [template])
    group.attributes.append(Attribute("index_1", _array(transitions_ns, 1)))
    group.attributes.append(Attribute("index_2", _array([c / 1000 for c in loads_ff], 1)))
    group.attributes.append(Attribute("values", _array(values_s, 1e9) if values_s is not None
                                      else _array(values, 1e12)))
    return group


def library(name, corner, cells, transitions_ns, loads_ff):
    """The library group: units, thresholds, operating conditions and templates, then the cells."""
    lib = Group("library", [name])
    attrs = [
        ("technology", "cmos"), ("delay_model", "table_lookup"),
        ("time_unit", _q("1ns")), ("voltage_unit", _q("1V")), ("current_unit", _q("1mA")),
        ("leakage_power_unit", _q("1nW")), ("pulling_resistance_unit", _q("1kohm")),
        ("nom_process", 1.0), ("nom_voltage", corner.vdd), ("nom_temperature", corner.temp),
        ("default_operating_conditions", corner.name),
        ("input_threshold_pct_rise", 50.0), ("input_threshold_pct_fall", 50.0),
        ("output_threshold_pct_rise", 50.0), ("output_threshold_pct_fall", 50.0),
        ("slew_lower_threshold_pct_rise", 20.0), ("slew_lower_threshold_pct_fall", 20.0),
        ("slew_upper_threshold_pct_rise", 80.0), ("slew_upper_threshold_pct_fall", 80.0),
        ("slew_derate_from_library", 1.0),
        ("default_cell_leakage_power", 0.0), ("default_fanout_load", 1.0),
        ("default_inout_pin_cap", 0.0), ("default_input_pin_cap", 0.0), ("default_output_pin_cap", 0.0),
        ("default_leakage_power_density", 0.0),
        ("default_max_transition", max(transitions_ns)),
    ]
    lib.attributes = [Attribute(k, v) for k, v in attrs]
    lib.attributes.append(Attribute("capacitive_load_unit", [1.0, "pf"]))
    lib.groups.append(Group("operating_conditions", [corner.name], [
        Attribute("process", 1.0), Attribute("voltage", corner.vdd), Attribute("temperature", corner.temp)]))
    delay = Group("lu_table_template", [DELAY_TEMPLATE], [
        Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", _array(transitions_ns, 1)), Attribute("index_2", _array([c / 1000 for c in loads_ff], 1))])
    power = Group("power_lut_template", [POWER_TEMPLATE], [
        Attribute("variable_1", "input_transition_time"), Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", _array(transitions_ns, 1)), Attribute("index_2", _array([c / 1000 for c in loads_ff], 1))])
    lib.groups += [delay, power]
    lib.groups += cells
    return lib


def pg_pins(names):
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    return [Group("pg_pin", [n], [Attribute("pg_type", kinds[n]), Attribute("voltage_name", n)])
            for n in ("VGND", "VNB", "VPB", "VPWR") if n in names]


def read(path):
    try:
        with open(path) as handle:
            return parse_liberty(handle.read())
    except FileNotFoundError:
        raise
    except Exception as error:
        raise LibertyError(f"{path}: {type(error).__name__}: {error}") from error


def write(path, lib, header):
    with open(path, "w") as handle:
        handle.write(f"/* {header} */\n")
        handle.write(str(lib) + "\n")
