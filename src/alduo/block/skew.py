import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..char import liberty
from ..char.check import text

PENDING_ROW = "brief:case:routed-skew"
PENDING_LOAD_ROW = "brief:case:block-loads"     # lists the outputs loaded past their max_capacitance
DELAY_CALCULATOR = "dmp_ceff_elmore"
CLOCK_PERIOD_PS = 1e6           # virtual clock of the input delays
STA_TIMEOUT_S = 600
PORT_COMPLEMENTS = ("_N", "_n")
CELL_COMPLEMENT = "_N"
LIMIT_KINDS = ("max slew", "max capacitance", "min capacitance")
LIMIT_ROWS = 100000             # pins listed by each limit report, at most
LIMIT_TOLERANCE = 1e-5          # relative; sta keeps loads in single precision, so 9 fF reads 8.999999

PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
PORT_BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_$]*)(\[\d+\])?")
CONSTANT = re.compile(r"\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+")
TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|([()\[\]:;,.#{}=])")
DIRECTIONS = ("input", "output", "inout")


class Garbled(ValueError):
    pass


# LIBERTY PINS
@dataclass
class CellPins:
    inputs: set
    outputs: set
    power: set

    def input_pairs(self):
        return [(p, p + CELL_COMPLEMENT) for p in sorted(self.inputs) if p + CELL_COMPLEMENT in self.inputs]

    def output_pairs(self):
        return [(p, p + CELL_COMPLEMENT) for p in sorted(self.outputs) if p + CELL_COMPLEMENT in self.outputs]


def read_cells(path):
    try:
        group = liberty.read(path)
    except FileNotFoundError:
        raise Garbled(f"no Liberty at {path}") from None
    except liberty.LibertyError as error:
        raise Garbled(f"Liberty does not parse: {error}") from None
    if group.group_name != "library":
        raise Garbled(f"{path} holds a '{group.group_name}' group, not a library")
    cells = {}
    for cell in group.get_groups("cell"):
        name = text(cell.args[0]) if cell.args else "?"
        pins = CellPins(set(), set(), {text(p.args[0]) for p in cell.get_groups("pg_pin") if p.args})
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0]) if pin.args else "?"
            direction = text(pin.get("direction", ""))
            if direction == "input":
                pins.inputs.add(pin_name)
            elif direction == "output":
                pins.outputs.add(pin_name)
            else:
                raise Garbled(f"{path}: cell {name} pin {pin_name} has direction '{direction}'")
        cells[name] = pins
    if not cells:
        raise Garbled(f"{path} holds no cell")
    return cells


# STRUCTURAL VERILOG
@dataclass
class Instance:
    cell: str
    pins: dict              # pin -> net, None when the pin is left open
    line: int


@dataclass
class Netlist:
    path: str
    module: str
    ports: dict             # bit -> input, output or inout
    instances: dict


def _tokens(path, source):
    source = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", lambda m: "\n" * m.group(0).count("\n"), source, flags=re.S)
    source = re.sub(r"//[^\n]*", "", source)
    out = []
    for number, line in enumerate(source.splitlines(), 1):
        at = 0
        while True:
            while at < len(line) and line[at].isspace():
                at += 1
            if at == len(line):
                break
            match = TOKEN.match(line, at)
            if match is None:
                raise Garbled(f"{path} line {number}: cannot read '{line[at:at + 30]}'")
            escaped, word, constant, mark = match.groups()
            if escaped is not None:
                out.append(("name", escaped, number))
            elif word is not None:
                out.append(("word", word, number))
            elif constant is not None:
                out.append(("constant", constant, number))
            else:
                out.append(("mark", mark, number))
            at = match.end()
    return out


class _Reader:
    def __init__(self, path, tokens):
        self.path, self.tokens, self.at = path, tokens, 0

    def fail(self, message):
        line = self.tokens[min(self.at, len(self.tokens) - 1)][2] if self.tokens else 0
        raise Garbled(f"{self.path} line {line}: {message}")

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        if self.at >= len(self.tokens):
            self.fail("the file ends early")
        kind, value, _ = self.tokens[self.at]
        if expected is not None and value != expected:
            self.fail(f"'{expected}' expected, '{value}' found")
        self.at += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind not in ("word", "name") or value in DIRECTIONS + ("module", "endmodule", "wire", "assign"):
            self.fail(f"a name expected, '{value}' found")
        return value

    def line(self):
        return self.tokens[self.at][2] if self.at < len(self.tokens) else 0

    def number(self):
        kind, value = self.take()
        if kind != "constant" or not value.isdigit():
            self.fail(f"a number expected, '{value}' found")
        return int(value)

    def bits(self):
        """Indices of an optional [msb:lsb] range, None when there is none."""
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def names(self):
        out = [self.name()]
        while self.peek() == ",":
            self.take(",")
            out.append(self.name())
        self.take(";")
        return out

    def net(self, buses):
        if self.peek() == ")":
            return None
        kind, value = self.take()
        if kind == "constant":
            return value
        if kind not in ("word", "name"):
            self.fail(f"'{value}' is not a net this reader takes (only names, bits and constants)")
        if self.peek() == "[":
            self.take("[")
            index = self.number()
            if self.peek() == ":":
                self.fail("part-selects are not read")
            self.take("]")
            return f"{value}[{index}]"
        if value in buses:
            self.fail(f"bus {value} is connected whole to one pin")
        return value

    def module(self):
        self.take("module")
        name = self.name()
        header, ports, buses, instances = [], {}, set(), {}
        if self.peek() == "(":
            self.take("(")
            direction, indices = None, None
            while self.peek() != ")":
                if self.peek() in DIRECTIONS:
                    direction = self.take()[1]
                    if self.peek() == "wire":
                        self.take()
                    indices = self.bits()
                port = self.name()
                header.append(port)
                if direction is not None:
                    self._declare(ports, buses, port, direction, indices)
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        while self.peek() != "endmodule":
            if self.peek() is None:
                self.fail(f"module {name} has no endmodule")
            if self.peek() in DIRECTIONS:
                direction = self.take()[1]
                if self.peek() == "wire":
                    self.take()
                indices = self.bits()
                for port in self.names():
                    if port not in header:
                        self.fail(f"{port} is declared {direction} but is not in the port list of {name}")
                    self._declare(ports, buses, port, direction, indices)
            elif self.peek() == "wire":
                self.take()
                indices = self.bits()
                for wire in self.names():
                    if indices is not None:
                        buses.add(wire)
            elif self.peek() == "assign":
                self.fail("assign statements are not read")
            else:
                line = self.line()
                cell = self.name()
                if self.peek() == "#":
                    self.fail(f"parameters of {cell} are not read")
                instance = self.name()
                if instance in instances:
                    self.fail(f"instance {instance} appears twice")
                instances[instance] = Instance(cell, self.connections(buses), line)
        self.take("endmodule")
        missing = [port for port in header if port not in ports and not any(
            bit.startswith(port + "[") for bit in ports)]
        if missing:
            self.fail(f"module {name} gives no direction to {', '.join(missing)}")
        return name, ports, instances

    @staticmethod
    def _declare(ports, buses, port, direction, indices):
        if indices is None:
            ports[port] = direction
        else:
            buses.add(port)
            for index in indices:
                ports[f"{port}[{index}]"] = direction

    def connections(self, buses):
        pins = {}
        self.take("(")
        while self.peek() != ")":
            if self.peek() != ".":
                self.fail("connections by position are not read")
            self.take(".")
            pin = self.name()
            self.take("(")
            if pin in pins:
                self.fail(f"pin {pin} is connected twice")
            pins[pin] = self.net(buses)
            self.take(")")
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return pins


def read_verilog(path, top=None):
    path = Path(path)
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise Garbled(f"no netlist at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"{path} cannot be read: {error}") from None
    reader = _Reader(path, _tokens(path, source))
    modules = {}
    while reader.peek() is not None:
        if reader.peek() != "module":
            reader.fail(f"'{reader.peek()}' outside a module")
        name, ports, instances = reader.module()
        modules[name] = (ports, instances)
    if not modules:
        raise Garbled(f"{path} holds no module")
    if top is None:
        if len(modules) != 1:
            raise Garbled(f"{path} holds modules {', '.join(modules)}, and no top was named")
        top = next(iter(modules))
    if top not in modules:
        raise Garbled(f"{path} has no module {top}")
    ports, instances = modules[top]
    inner = sorted({i.cell for i in instances.values() if i.cell in modules})
    if inner:
        raise Garbled(f"{path}: {top} instantiates module {', '.join(inner)}, and only flat netlists are read")
    return Netlist(str(path), top, ports, instances)


def is_constant(net):
    return CONSTANT.fullmatch(net) is not None


def constant_value(net):
    """Value of a constant such as 1'b0 or 1, None when it holds x or z."""
    if "'" not in net:
        return int(net)
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[net.split("'")[1][0].lower()]
    try:
        return int(net.split("'")[1][1:].replace("_", ""), base)
    except ValueError:
        return None


# INPUT AGAINST ROUTED NETLIST
def _power_of(cells):
    every = set().union(*(c.power for c in cells.values()))
    return lambda cell: cells[cell].power if cell in cells else every


def physical_only(source, routed, cells):
    """Routed instances that the input netlist lacks and that connect power or nothing (taps and fillers)."""
    power = _power_of(cells)
    return {name for name, instance in routed.instances.items() if name not in source.instances
            and all(net is None or pin in power(instance.cell) for pin, net in instance.pins.items())}


def _signal_pins(instance, power):
    return {pin: net for pin, net in instance.pins.items() if net is not None and pin not in power(instance.cell)}


def _endpoints(netlist, skip, power):
    nets = {bit: {("port", bit)} for bit in netlist.ports}
    for name, instance in netlist.instances.items():
        if name in skip:
            continue
        for pin, net in _signal_pins(instance, power).items():
            key = f"{net} at {name}/{pin}" if is_constant(net) else net
            nets.setdefault(key, set()).add((name, pin))
    return nets


def _reach(ends):
    return "{" + ", ".join(sorted("port " + p if i == "port" else f"{i}/{p}" for i, p in ends)) + "}"


def compare(source, routed, cells):
    problems = []
    power = _power_of(cells)
    if source.module != routed.module:
        problems.append(f"the routed netlist's module is {routed.module}, the input netlist's {source.module}")
    for bit in sorted(set(source.ports) | set(routed.ports)):
        before, after = source.ports.get(bit), routed.ports.get(bit)
        if before != after:
            problems.append(f"port {bit} is {before or 'absent'} in the input netlist and "
                            f"{after or 'absent'} in the routed one")

    skip = physical_only(source, routed, cells)
    for name in sorted(set(routed.instances) - set(source.instances) - skip):
        instance = routed.instances[name]
        nets = sorted(set(_signal_pins(instance, power).values()))
        problems.append(f"the routed netlist adds instance {name} ({instance.cell}) on {', '.join(nets)}")
    for name in sorted(set(source.instances) - set(routed.instances)):
        problems.append(f"instance {name} ({source.instances[name].cell}) is missing from the routed netlist")

    before, after = _endpoints(source, set(), power), _endpoints(routed, skip, power)
    for name in sorted(set(source.instances) & set(routed.instances)):
        old, new = source.instances[name], routed.instances[name]
        if old.cell != new.cell:
            problems.append(f"instance {name} is {old.cell} in the input netlist and {new.cell} in the routed one")
            continue
        old_pins, new_pins = _signal_pins(old, power), _signal_pins(new, power)
        for pin in sorted(set(old_pins) | set(new_pins)):
            if pin not in new_pins:
                problems.append(f"{name}/{pin} is on net {old_pins[pin]} in the input netlist and open in the routed one")
                continue
            if pin not in old_pins:
                problems.append(f"{name}/{pin} is open in the input netlist and on net {new_pins[pin]} in the routed one")
                continue
            old_net, new_net = old_pins[pin], new_pins[pin]
            if is_constant(old_net) or is_constant(new_net):
                if old_net != new_net:
                    problems.append(f"{name}/{pin} is on {old_net} in the input netlist and {new_net} in the routed one")
                continue
            if before[old_net] != after[new_net]:
                problems.append(f"{name}/{pin}: net {old_net} reaches {_reach(before[old_net])} in the input netlist, "
                                f"net {new_net} reaches {_reach(after[new_net])} in the routed one")
    return problems


# DUAL-RAIL PAIRS AND THEIR SINKS
@dataclass
class Sink:
    pair: str               # the two nets, true pin's first
    place: str              # instance and pins, or the output ports
    true_pin: str           # sta's name of each pin
    complement_pin: str
    ports: bool             # the sink is a pair of output ports


def port_complements(bit):
    match = PORT_BIT.fullmatch(bit)
    if match is None:
        return []
    base, index = match.group(1), match.group(2) or ""
    return [base + suffix + index for suffix in PORT_COMPLEMENTS]


def _drivers(netlist, cells):
    drivers = {}
    for bit, direction in netlist.ports.items():
        if direction == "input":
            drivers.setdefault(bit, []).append(("port", bit))
    for name, instance in netlist.instances.items():
        pins = cells.get(instance.cell)
        if pins is None:
            continue
        for pin, net in instance.pins.items():
            if net is not None and not is_constant(net) and pin in pins.outputs:
                drivers.setdefault(net, []).append((name, pin))
    return drivers


def _source_problem(netlist, cells, drivers, true_net, complement_net):
    """Why the two nets are not the rails of one output pair or one input port pair, or None."""
    found = []
    for net in (true_net, complement_net):
        if is_constant(net):
            return f"net {net} is a constant"
        here = drivers.get(net, [])
        if len(here) != 1:
            return f"net {net} has {len(here)} drivers"
        found.append(here[0])
    (true_source, true_pin), (complement_source, complement_pin) = found
    named = f"{'port ' if true_source == 'port' else true_source + '/'}{true_pin} and " \
            f"{'port ' if complement_source == 'port' else complement_source + '/'}{complement_pin}"
    if true_source == "port" and complement_source == "port":
        if complement_pin in port_complements(true_pin) or true_pin in port_complements(complement_pin):
            return None
        return f"the rails come from {named}, which are not one input port pair"
    if true_source == complement_source:
        pairs = cells[netlist.instances[true_source].cell].output_pairs()
        if any({true_pin, complement_pin} == set(pair) for pair in pairs):
            return None
    return f"the rails come from {named}, not from the two rails of one output pair"


def sinks(netlist, cells):
    """Every dual-rail input pair of a cell and every pair of output ports, with the problems of their rails."""
    drivers = _drivers(netlist, cells)
    found, problems = [], []
    for name in sorted(netlist.instances):
        instance = netlist.instances[name]
        if instance.cell not in cells:
            continue
        for true_pin, complement_pin in cells[instance.cell].input_pairs():
            place = f"{name} {true_pin}/{complement_pin}"
            true_net, complement_net = instance.pins.get(true_pin), instance.pins.get(complement_pin)
            open_pins = [pin for pin, net in ((true_pin, true_net), (complement_pin, complement_net)) if net is None]
            if open_pins:
                problems.append(f"{place}: {' and '.join(open_pins)} not connected, so the pair has "
                                f"{'no rail' if len(open_pins) == 2 else 'one rail'}")
                continue
            if is_constant(true_net) and is_constant(complement_net):
                if constant_value(true_net) == constant_value(complement_net):
                    problems.append(f"{place}: both rails are tied to {true_net}")
                continue
            problem = _source_problem(netlist, cells, drivers, true_net, complement_net)
            if problem is not None:
                problems.append(f"{place}: {problem}")
            if all(len(drivers.get(net, [])) == 1 for net in (true_net, complement_net)):
                if not PLAIN_NAME.fullmatch(name):
                    problems.append(f"{place}: instance name {name} cannot be passed to sta")
                    continue
                found.append(Sink(f"{true_net}/{complement_net}", place, f"{name}/{true_pin}",
                                  f"{name}/{complement_pin}", False))

    for bit in sorted(netlist.ports):
        if netlist.ports[bit] != "output":
            continue
        for complement in port_complements(bit):
            if netlist.ports.get(complement) != "output":
                continue
            place = f"ports {bit}/{complement}"
            problem = _source_problem(netlist, cells, drivers, bit, complement)
            if problem is not None:
                problems.append(f"{place}: {problem}")
            if all(len(drivers.get(net, [])) == 1 for net in (bit, complement)):
                found.append(Sink(f"{bit}/{complement}", place, bit, complement, True))
    return found, problems


# STATIC TIMING
@dataclass
class Arrival:
    max_rise: float
    max_fall: float
    min_rise: float
    min_fall: float


def skew(true, complement):
    """Largest gap between a rail's edge and the opposite edge of its complement, as (ps, which edges)."""
    figures = [
        (abs(true.max_rise - complement.max_fall), "latest, true rail rising"),
        (abs(true.max_fall - complement.max_rise), "latest, true rail falling"),
        (abs(true.min_rise - complement.min_fall), "earliest, true rail rising"),
        (abs(true.min_fall - complement.min_rise), "earliest, true rail falling"),
    ]
    return max(figures, key=lambda figure: figure[0])


def _braced(value):
    value = str(value)
    if any(mark in value for mark in "{}\\\n"):
        raise Garbled(f"'{value}' cannot be passed to sta")
    return "{" + value + "}"


def sta_script(lib, routed, top, spef, transition_ps, load_ff, pins):
    lines = [
        "proc step {name script} {",
        "  if {[catch {uplevel 1 $script} message]} {",
        "    puts \"FAILED $name: [string map {\\n { }} $message]\"",
        "    exit 1",
        "  }",
        "}",
        f"step liberty {{read_liberty {_braced(lib)}}}",
        f"step verilog {{read_verilog {_braced(routed)}}}",
        f"step link {{link_design {_braced(top)}}}",
        f"step spef {{read_spef {_braced(spef)}}}",
        "step units {set_cmd_units -time ps -capacitance fF}",
        f"step calculator {{set_delay_calculator {DELAY_CALCULATOR}}}",
        f"step clock {{create_clock -name virtual -period {CLOCK_PERIOD_PS:g}}}",
        "step inputs {set_input_delay 0 -clock virtual [all_inputs]}",
        f"step transition {{set_input_transition {transition_ps:g} [all_inputs]}}",
        f"step load {{set_load {load_ff:g} [all_outputs]}}",
        "puts {BEGIN annotation}",
        "step annotation {report_parasitic_annotation -report_unannotated}",
        "puts {END annotation}",
        # OpenSTA 3.1.0 crashes on get_property arrival_* before a report has built the timing graph,
        # so the limit report always runs ahead of the arrivals.
        # Every pin is listed and judged here, because -violators drops capacitance violations under
        # 1 fF (OpenSTA compares them in farads with a 1e-15 tolerance).
        "puts {BEGIN limits}",
        f"step limits {{report_check_types -max_slew -max_capacitance -min_capacitance -max_count {LIMIT_ROWS} "
        "-digits 6 -no_line_splits}",
        "puts {END limits}",
    ]
    for name, port in pins:
        query = f"sta::get_port_pin [get_ports {_braced(name)}]" if port else f"get_pins {_braced(name)}"
        lines += [
            f"step {_braced('arrival ' + name)} {{",
            f"  set pin [{query}]",
            "  set values {}",
            "  foreach kind {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {",
            "    lappend values [get_property $pin $kind]",
            "  }",
            f"  puts \"ARRIVAL {name} $values\"",
            "}",
        ]
    lines.append("puts DONE")
    return "\n".join(lines) + "\n"


ARRIVAL_LINE = re.compile(r"ARRIVAL (\S+) (.*)")
BLACK_BOX = re.compile(r"Warning \d+: .*module (\S+) not found\. Creating black box for (\S+)\.")
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
FAILED = re.compile(r"FAILED ([^:]+): (.*)")
LIMIT_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \((?:MET|VIOLATED)\)")


def parse_sta(output, pins, physical):
    """Arrivals by pin and the problems found in sta's output; any line it does not expect is one."""
    arrivals, problems = {}, []
    section, kind, annotated, listing, done = None, None, set(), None, False
    rows = dict.fromkeys(LIMIT_KINDS, 0)
    for line in output.splitlines():
        bare = line.strip()
        if bare in ("BEGIN annotation", "BEGIN limits"):
            section = bare.split()[1]
            continue
        if bare in ("END annotation", "END limits"):
            section = None
            continue
        if section == "annotation":
            match = ANNOTATION.fullmatch(bare)
            if match:
                count, kind = int(match.group(1)), match.group(2)
                annotated.add(kind)
                listing = None
                if count:
                    listing = (len(problems), f"{count} {kind} drivers in the parasitics", [])
                    problems.append(listing[1])
            elif bare and listing is not None:
                at, title, names = listing
                names.append(bare)
                problems[at] = f"{title}: {', '.join(names)}"
            elif bare:
                problems.append(f"sta annotation report line not read: {bare}")
            continue
        if section == "limits":
            if not bare or set(bare) == {"-"} or (bare.startswith("Pin ") and "Limit" in bare):
                continue
            if bare in LIMIT_KINDS:
                kind = bare
                continue
            match = LIMIT_ROW.fullmatch(bare)
            if match is None or kind is None:
                problems.append(f"sta limit report line not read: {bare}")
                continue
            pin, limit, value = match.group(1), float(match.group(2)), float(match.group(3))
            rows[kind] += 1
            low = kind.startswith("min")
            if value < limit * (1 - LIMIT_TOLERANCE) if low else value > limit * (1 + LIMIT_TOLERANCE):
                unit = "ps" if kind == "max slew" else "fF"
                problems.append(f"{kind} at {pin}: {value:g} {unit} against {limit:g} {unit}")
            continue
        if bare == "DONE":
            done = True
            continue
        match = ARRIVAL_LINE.fullmatch(bare)
        if match:
            name, values = match.group(1), match.group(2).split()
            try:
                numbers = [float(v) for v in values]
            except ValueError:
                numbers = []
            if len(numbers) != 4 or not all(math.isfinite(v) for v in numbers):
                problems.append(f"no arrival at {name} ('{match.group(2)}')")
            else:
                arrivals[name] = Arrival(*numbers)
            continue
        match = FAILED.fullmatch(bare)
        if match:
            problems.append(f"sta step {match.group(1)} failed: {match.group(2)}")
            continue
        match = BLACK_BOX.fullmatch(bare)
        if match and match.group(2) in physical:
            continue
        if bare:
            problems.append(f"sta: {bare}")
    if not done:
        problems.append("sta stopped before the end of its script")
    elif annotated != {"unannotated", "partially unannotated"}:
        problems.append("sta's parasitic annotation report was not read")
    else:
        for kind, count in rows.items():
            if count == 0 or count >= LIMIT_ROWS:
                problems.append(f"sta's {kind} report lists {count} pins")
    missing = [name for name, _ in pins if name not in arrivals]
    if done and missing:
        problems.append(f"sta gave no arrival for {', '.join(missing)}")
    return arrivals, problems


def run_sta(executable, script, pins, physical):
    with tempfile.TemporaryDirectory(prefix="alduo-skew-") as folder:
        path = Path(folder) / "skew.tcl"
        path.write_text(script)
        try:
            result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                                    text=True, timeout=STA_TIMEOUT_S, cwd=folder)
        except subprocess.TimeoutExpired:
            return {}, [f"sta ran past {STA_TIMEOUT_S} s"]
        except OSError as error:
            return {}, [f"sta cannot run: {error}"]
    arrivals, problems = parse_sta(result.stdout + "\n" + result.stderr, pins, physical)
    if result.returncode != 0:
        problems.append(f"sta exited with {result.returncode}")
    return arrivals, problems


# LIMITS FILE
@dataclass
class Corner:
    name: str
    lib: Path
    bound_ps: float


def read_corners(limits_path, root):
    path = Path(limits_path)
    if not path.is_file():
        raise Garbled(f"no limits file at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise Garbled(f"{path} does not parse: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise Garbled(f"{path} holds no [[corner]]")
    corners = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise Garbled(f"{path}: a [[corner]] has no name")
        libs = entry.get("lib")
        if not isinstance(libs, list) or not libs or not isinstance(libs[0], str):
            raise Garbled(f"{path}: corner {name} has no lib")
        params = entry.get("params")
        bound = params.get("skew_bound_ps") if isinstance(params, dict) else None
        if bound is None:
            raise Garbled(f"{path}: corner {name} has no skew_bound_ps")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not bound > 0:
            raise Garbled(f"{path}: skew_bound_ps of corner {name} is {bound!r}")
        corners.append(Corner(name, Path(root) / libs[0], float(bound)))
    return corners


# THE CHECK
@dataclass
class Figure:
    pair: str
    place: str
    corner: str
    skew_ps: float
    bound_ps: float
    edges: str

    @property
    def miss(self):
        return self.skew_ps > self.bound_ps


@dataclass
class Report:
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def misses(self):
        return [figure for figure in self.figures if figure.miss]

    @property
    def worst(self):
        return max(self.figures, key=lambda figure: figure.skew_ps - figure.bound_ps, default=None)


def check(netlist, routed, spef, transition_ps, limits="signoff/alduo.limits.toml", root=".", top=None,
          load_ff=0.0, sta="sta"):
    report = Report()
    try:
        corners = read_corners(limits, root)
    except Garbled as error:
        report.failures.append(f"limits: {error}")
        return report
    if not transition_ps > 0 or not math.isfinite(transition_ps):
        report.failures.append(f"input transition {transition_ps} ps is not a positive time")
    if load_ff < 0 or not math.isfinite(load_ff):
        report.failures.append(f"output load {load_ff} fF is not a capacitance")
    for label, path in (("input netlist", netlist), ("routed netlist", routed), ("parasitics", spef)):
        if not Path(path).is_file():
            report.failures.append(f"no {label} at {path}")
    for corner in corners:
        if not corner.lib.is_file():
            report.failures.append(f"{corner.name}: no Liberty at {corner.lib}")
    executable = shutil.which(sta)
    if executable is None:
        report.failures.append(f"{sta} is not on the PATH, so the arrivals cannot be computed")
    if report.failures:
        return report

    try:
        cells = read_cells(corners[0].lib)
        source = read_verilog(netlist, top)
        after = read_verilog(routed, top or source.module)
    except Garbled as error:
        report.failures.append(str(error))
        return report
    report.failures += compare(source, after, cells)
    found, problems = sinks(after, cells)
    report.failures += problems
    if not found:
        report.failures.append(f"the routed netlist {routed} holds no dual-rail pair with a sink, so no skew was computed")
        return report

    physical = physical_only(source, after, cells)
    pins = list(dict.fromkeys((pin, sink.ports) for sink in found for pin in (sink.true_pin, sink.complement_pin)))
    for corner in corners:
        try:
            script = sta_script(corner.lib.resolve(), Path(routed).resolve(), after.module, Path(spef).resolve(),
                                transition_ps, load_ff, pins)
        except Garbled as error:
            report.failures.append(f"{corner.name}: {error}")
            continue
        arrivals, problems = run_sta(executable, script, pins, physical)
        report.failures += [f"{corner.name}: {problem}" for problem in problems]
        for sink in found:
            if sink.true_pin in arrivals and sink.complement_pin in arrivals:
                value, edges = skew(arrivals[sink.true_pin], arrivals[sink.complement_pin])
                report.figures.append(Figure(sink.pair, sink.place, corner.name, value, corner.bound_ps, edges))
    return report


def pending_rows(path):
    """The keys of the pending file's rows."""
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def pending_lists(path):
    """Whether the pending file holds the routed-skew row."""
    return PENDING_ROW in pending_rows(path)


def overloads(failures):
    """The failures that are outputs loaded past their max_capacitance."""
    return [f for f in failures if f.split(": ", 1)[-1].startswith("max capacitance at ")]


# COMMAND LINE
def _print(report, listed, pending, out):
    if report.figures:
        print(f"{'pair':<24} {'sink':<28} {'corner':<6} {'skew ps':>9} {'bound ps':>9}  edges", file=out)
        for figure in report.figures:
            print(f"{figure.pair:<24} {figure.place:<28} {figure.corner:<6} {figure.skew_ps:>9.2f} "
                  f"{figure.bound_ps:>9g}  {figure.edges}{'  MISS' if figure.miss else ''}", file=out)
    misses = report.misses
    note = f", listed in {pending} under {PENDING_ROW}" if listed and misses else ""
    print(f"skew misses: {len(misses)}{note}", file=out)
    for figure in misses:
        print(f"  {figure.pair} at {figure.place}, {figure.corner}: {figure.skew_ps:.2f} ps", file=out)
    if misses:
        worst = report.worst
        print(f"worst: {worst.pair} at {worst.place}, {worst.corner}, {worst.skew_ps:.1f} ps against "
              f"{worst.bound_ps:g} ps", file=out)
    print(f"other failures: {len(report.failures)}", file=out)
    for failure in report.failures:
        print(f"  {failure}", file=out)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(
        prog="python -m alduo.block.skew",
        description="Rail skew, pin limits and netlist match of a routed block, at every corner of the limits file.",
        epilog="Exit 0 when clean, 1 on any failure but skew, 2 when only skew misses fail. With --pending, "
               f"skew misses do not fail while the file holds a {PENDING_ROW} row, and that row fails once "
               "nothing misses.")
    parser.add_argument("--netlist", required=True, help="structural netlist that went into the flow")
    parser.add_argument("--routed", required=True, help="routed netlist written by the flow")
    parser.add_argument("--spef", required=True, help="parasitics of the routed block, used at every corner")
    parser.add_argument("--top", default=None, help="top module (default: the only module of the netlist)")
    parser.add_argument("--input-transition-ps", type=float, required=True, help="20-80%% transition at every input port")
    parser.add_argument("--output-load-ff", type=float, default=0.0, help="load on every output port")
    parser.add_argument("--limits", default="signoff/alduo.limits.toml", help="corners, Liberty and skew_bound_ps")
    parser.add_argument("--root", default=".", help="folder that the limits file's Liberty paths start from")
    parser.add_argument("--pending", default=None, help="pending list whose routed-skew row lists the skew misses")
    parser.add_argument("--sta", default="sta", help="OpenSTA executable")
    args = parser.parse_args(argv)

    report = check(args.netlist, args.routed, args.spef, args.input_transition_ps, args.limits, args.root,
                   args.top, args.output_load_ff, args.sta)
    listed, loads = False, []
    if args.pending is not None:
        try:
            rows = pending_rows(args.pending)
        except (OSError, UnicodeDecodeError) as error:
            rows = set()
            report.failures.append(f"pending list cannot be read: {error}")
        listed = PENDING_ROW in rows
        if listed and report.figures and not report.misses:
            report.failures.append(f"no skew miss is left under the pending row {PENDING_ROW}: remove the row")
        if PENDING_LOAD_ROW in rows:
            loads = overloads(report.failures)
            report.failures = [f for f in report.failures if f not in loads]
            if not loads:
                report.failures.append(f"no output is loaded past its max_capacitance under the pending row "
                                       f"{PENDING_LOAD_ROW}: remove the row")
    print(f"routed skew of {args.routed}: inputs at {args.input_transition_ps:g} ps and arrival 0, "
          f"outputs loaded with {args.output_load_ff:g} fF, parasitics {args.spef}", file=out)
    _print(report, listed, args.pending, out)
    if loads:
        print(f"outputs loaded past max_capacitance, listed in {args.pending} under {PENDING_LOAD_ROW}: "
              f"{len(loads)}", file=out)
        for failure in loads:
            print(f"  {failure}", file=out)
    if report.failures:
        return 1
    if report.misses and not listed:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
