"""Cell circuits: devices with model, size and nets, and the schematic netlist written from them."""

from dataclasses import dataclass, field

from . import tech

PREFIX = "alduo__"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Device:
    name: str
    model: str
    w: float            # um, each finger
    l: float            # um
    fingers: int
    d: str
    g: str
    s: str

    @property
    def body(self):
        return "VNB" if tech.MODELS[self.model]["kind"] == "n" else "VPB"


@dataclass
class Circuit:
    name: str                       # full name, alduo__NAME_DRIVE
    inputs: list
    outputs: list
    devices: list = field(default_factory=list)
    supplies: tuple = SUPPLIES
    restored: list = field(default_factory=list)     # nodes that drive a gate and must reach the restore level
    pass_nodes: list = field(default_factory=list)   # inner pass-tree nodes that feed only sources and drains

    def add(self, name, model, w, l, d, g, s, fingers=1):
        self.devices.append(Device(name, model, w, l, fingers, d, g, s))

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    @property
    def ports(self):
        return sorted(self.inputs + self.outputs + list(self.supplies))

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for dev in self.devices:
            for k in range(dev.fingers):
                suffix = f"_{k}" if dev.fingers > 1 else ""
                lines.append(f"X{dev.name}{suffix} {dev.d} {dev.g} {dev.s} {dev.body} "
                             f"sky130_fd_pr__{dev.model} w={dev.w:g} l={dev.l:g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def gate_nets(self):
        return {dev.g for dev in self.devices}

    def transistors(self):
        return sum(dev.fingers for dev in self.devices)
