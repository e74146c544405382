"""Edited copies of an extracted cell: restoring pfets, output inverters, pass nfets or input inverters resized,
wiring kept."""

from collections import Counter, defaultdict
from dataclasses import dataclass, field

from alduo import tech

PREFIX = "sky130_fd_pr__"
DIFFUSION = (("ad", "pd"), ("as", "ps"))     # area and perimeter of each side


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float                    # um
    l: float = None             # um; None keeps the drawn length
    model: str = None           # e.g. pfet_01v8_hvt; None keeps the drawn flavour


@dataclass
class DeviceLine:
    index: int                  # line number from 0
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str                  # without the kit's prefix
    params: dict                # name -> (value, token as written)

    @property
    def kind(self):
        return tech.MODELS[self.model]["kind"]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)


# READING
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: '{text}' is not a finite number")
    return value


def _device(index, tokens):
    where = f"line {index + 1} ({tokens[0]})"
    if len(tokens) < 8:
        raise NetlistError(f"{where}: a device needs four nets, a model, w and l")
    model = tokens[5]
    if not model.startswith(PREFIX) or model[len(PREFIX):] not in tech.MODELS:
        raise NetlistError(f"{where}: unknown model {model}")
    params = {}
    for token in tokens[6:]:
        key, sign, value = token.partition("=")
        if not sign or not key or key.lower() in params:
            raise NetlistError(f"{where}: '{token}' is not a new name=value")
        params[key.lower()] = (_number(value, where), token)
    for key in ("w", "l"):
        if key not in params or params[key][0] <= 0:
            raise NetlistError(f"{where}: no positive {key}")
    return DeviceLine(index, tokens[0], *tokens[1:5], model[len(PREFIX):], params)


def parse(text):
    """The subcircuit of a Magic extraction: its name, ports and transistor lines.

    Comments, blank lines, X transistors and two-terminal C lines are read; any other line, or a
    second subcircuit, is refused.
    """
    heads, ends, devices = [], [], []
    for index, raw in enumerate(text.splitlines()):
        tokens = raw.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        first = tokens[0].lower()
        if first == ".subckt":
            if len(tokens) < 3:
                raise NetlistError(f"line {index + 1}: .subckt without a name and ports")
            heads.append((index, tokens[1], tokens[2:]))
        elif first == ".ends":
            ends.append(index)
        elif first.startswith("x"):
            devices.append(_device(index, tokens))
        elif first.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"line {index + 1}: a capacitor needs two nets and a value")
            _number(tokens[3], f"line {index + 1} ({tokens[0]})")
        else:
            raise NetlistError(f"line {index + 1}: cannot read '{raw.strip()[:60]}'")
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0][0]:
        raise NetlistError("the netlist must hold exactly one .subckt and its .ends")
    first, last = heads[0][0], ends[0]
    outside = [d.name for d in devices if not first < d.index < last]
    if outside:
        raise NetlistError(f"devices outside the subcircuit: {', '.join(outside)}")
    if not devices:
        raise NetlistError("the subcircuit holds no transistor")

    # Magic lower-cases inner nets, so nets are matched without case, which two nets must not share
    nets = {net for d in devices for net in (d.d, d.g, d.s, d.b)} | set(heads[0][2])
    folded = Counter(net.lower() for net in nets)
    clash = sorted(net for net in nets if folded[net.lower()] > 1)
    if clash:
        raise NetlistError(f"nets that differ only in case: {', '.join(clash)}")
    return Netlist(heads[0][1], heads[0][2], devices)


# DEVICES OF THE CIRCUIT
def restoring(circuit):
    """Pfets from VPWR whose drain is a restored node and whose gate is its complement.

    The complement is the node whose own pull-up takes this node as its gate, so an inverter
    that feeds a restored node (fa_sd_1's B_N) is left out.
    """
    restored = set(circuit.restored)
    pfets = [d for d in circuit.devices if tech.MODELS[d.model]["kind"] == "p" and d.s == "VPWR"]
    return [d for d in pfets if d.d in restored and d.g in restored
            and any(o.d == d.g and o.g == d.d for o in pfets)]


def output_stage(circuit):
    """The devices that drive an output."""
    outputs = set(circuit.outputs)
    return [d for d in circuit.devices if d.d in outputs or d.s in outputs]


def input_inverters(circuit):
    """The devices whose gate is an input and whose drain is that input's _N net (fa_sd_1's IA, IB, ICI)."""
    inputs = set(circuit.inputs)
    return [d for d in circuit.devices if d.g in inputs and d.d == d.g + "_N"]


def pass_nfets(circuit):
    """Nfets between two signal nets, apart from the output stage and the input inverters."""
    supplies = set(circuit.supplies)
    others = {d.name for d in output_stage(circuit) + input_inverters(circuit)}
    return [d for d in circuit.devices if tech.MODELS[d.model]["kind"] == "n" and d.name not in others
            and d.d not in supplies and d.s not in supplies]


def _key(kind, gate, ends):
    return kind, gate.lower(), frozenset(net.lower() for net in ends)


def locate(netlist, circuit, devices):
    """The netlist's lines of each circuit device, found by kind, gate and channel nets.

    A device whose nets match a different number of lines than the circuit holds is refused.
    """
    wanted = Counter()
    for dev in circuit.devices:
        wanted[_key(tech.MODELS[dev.model]["kind"], dev.g, (dev.d, dev.s))] += dev.fingers
    held = defaultdict(list)
    for line in netlist.devices:
        held[_key(line.kind, line.g, (line.d, line.s))].append(line)
    found = {}
    for dev in devices:
        key = _key(tech.MODELS[dev.model]["kind"], dev.g, (dev.d, dev.s))
        lines = held.get(key, [])
        if len(lines) != wanted[key]:
            raise NetlistError(f"{circuit.name}: {dev.name} ({dev.model}, gate {dev.g}, between {dev.d} and {dev.s}) "
                               f"matches {len(lines)} devices of the netlist, not {wanted[key]}")
        found[dev.name] = lines
    return found


# EDITING
def _check_size(size, kind):
    for value, least, what in ((size.w, tech.MIN_W, "w"), (size.l, tech.MIN_L, "l")):
        if value is None:
            continue
        nm = tech.exact_nm(value)
        if nm is None or nm % tech.GRID or nm < least:
            raise NetlistError(f"{what} = {value} um is under {least / 1000:g} um or off the {tech.GRID} nm grid")
    if size.model is not None:
        if size.model not in tech.MODELS:
            raise NetlistError(f"unknown model {size.model}")
        if tech.MODELS[size.model]["kind"] != kind:
            raise NetlistError(f"{size.model} is not a {kind}fet")


def resized(line, size):
    """The device line at the new size; the diffusion keeps its length, so its area and the
    width part of its perimeter scale with the width."""
    old = line.params["w"][0]
    ratio = size.w / old
    values = {key: value for key, (value, _) in line.params.items()}
    for area, perimeter in DIFFUSION:
        if area in values and perimeter in values:
            length = values[area] / old
            values[perimeter] = 2 * length + (values[perimeter] - 2 * length) * ratio
            values[area] *= ratio
    values["w"] = size.w
    if size.l is not None:
        values["l"] = size.l
    tokens = [line.name, line.d, line.g, line.s, line.b, PREFIX + (size.model or line.model)]
    for key, (value, token) in line.params.items():
        tokens.append(token if values[key] == value else f"{token.partition('=')[0]}={values[key]:.6g}")
    return " ".join(tokens)


def _fingers(size, lines):
    """Each line's size for a device drawn as `lines` fingers: the width is shared equally over as many of
    them as keep a finger at the kit's least width, and a finger left over is dropped (None). Only the
    device's whole width is held to the grid."""
    kept = max(1, min(len(lines), int(size.w * 1000 // tech.MIN_W)))
    share = Size(size.w / kept, size.l, size.model) if kept > 1 else size
    return {line.index: (line, share if k < kept else None) for k, line in enumerate(lines)}


@dataclass
class Edited:
    text: str
    changed: dict               # device line name -> (old line, new line)


def _plan(plan, netlist, circuit, devices, sizes, what):
    """Adds each device's lines at the size of its kind to `plan`; a line planned twice is refused."""
    for kind, size in sizes.items():
        if size is not None:
            _check_size(size, kind)
    if not devices:
        raise NetlistError(f"{circuit.name} has no {what}")
    for dev_name, lines in locate(netlist, circuit, devices).items():
        size = sizes.get(tech.MODELS[circuit.device(dev_name).model]["kind"])
        if size is None:
            continue
        for index, planned in _fingers(size, lines).items():
            if index in plan:
                raise NetlistError(f"{circuit.name}: line {index + 1} ({planned[0].name}) is one of the {what} "
                                   "and already resized as another group")
            plan[index] = planned


def edit(text, circuit, restore=None, nfet=None, pfet=None, name=None, pass_nfet=None, input_nfet=None,
         input_pfet=None):
    """A copy of an extracted netlist of `circuit` with its restoring pfets at `restore`, its
    output devices at `nfet` and `pfet`, its pass nfets at `pass_nfet` and its input inverters at
    `input_nfet` and `input_pfet` (each a Size, or None to keep them); `name` renames the
    subcircuit. Every other line is kept as it is."""
    netlist = parse(text)
    if netlist.name != circuit.name:
        raise NetlistError(f"the netlist holds {netlist.name}, not {circuit.name}")
    plan = {}
    if restore is not None:
        _plan(plan, netlist, circuit, restoring(circuit), {"p": restore}, "restoring pfets")
    if nfet is not None or pfet is not None:
        _plan(plan, netlist, circuit, output_stage(circuit), {"n": nfet, "p": pfet}, "output devices")
    if pass_nfet is not None:
        _plan(plan, netlist, circuit, pass_nfets(circuit), {"n": pass_nfet}, "pass nfets")
    if input_nfet is not None or input_pfet is not None:
        _plan(plan, netlist, circuit, input_inverters(circuit), {"n": input_nfet, "p": input_pfet},
              "input inverters")

    out, changed = [], {}
    for index, raw in enumerate(text.splitlines(keepends=True)):
        body = raw.rstrip("\r\n")
        ending = raw[len(body):]
        if index in plan:
            line, size = plan[index]
            new = f"* {body} (finger dropped)" if size is None else resized(line, size)
            changed[line.name] = (body, new)
            body = new
        elif name is not None and body.split()[:1] and body.split()[0].lower() in (".subckt", ".ends"):
            tokens = body.split()
            if len(tokens) > 1 and tokens[1] == netlist.name:
                body = " ".join([tokens[0], name] + tokens[2:])
        out.append(body + ending)
    return Edited("".join(out), changed)
