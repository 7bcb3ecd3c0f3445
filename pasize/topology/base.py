# ==============================================================================
# base.py    device lists and the CDL writer
# ==============================================================================

from dataclasses import dataclass, field

from pasize import PasizeError
from pasize.sizes import LENGTH, split

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
BODY = {"n": "VNB", "p": "VPB"}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    group: str


@dataclass(frozen=True)
class Tie:
    """A well or substrate tap joined to a rail."""
    body: str
    rail: str


@dataclass(frozen=True)
class Latch:
    """A level-sensitive latch: state follows data_in while enable is high,
    and each output is a function of state and state_n."""
    enable: str
    data_in: str
    outputs: dict
    state: str   = "IQ"
    state_n: str = "IQ_N"


@dataclass
class Topology:
    name: str
    function: object
    ports: list
    devices: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    groups: tuple = ()
    storage: tuple = ()
    write_lines: tuple = ()
    pairs: tuple = ()
    order: tuple = ()

    @property
    def signals(self):
        return [port for port, _ in self.ports if port not in SUPPLIES]

    @property
    def directions(self):
        return dict(self.ports)

    def kinds(self):
        """Device kind of each group, which must be one kind."""
        kinds = {}
        for device in self.devices:
            if device.kind not in MODELS:
                raise PasizeError(f"{self.name}: device {device.name} has kind '{device.kind}', "
                                  f"not one of {', '.join(MODELS)}")
            if kinds.setdefault(device.group, device.kind) != device.kind:
                raise PasizeError(f"{self.name}: group '{device.group}' holds both n and p devices")
        return kinds

    def widths(self, sizes, template, rules, path):
        """Finger count and finger width of every group, each group on its own."""
        maxima = {"n": template.nfet_finger_max, "p": template.pfet_finger_max}
        return {group: split(sizes, group, maxima[kind], rules, path)
                for group, kind in self.kinds().items()}


# ------------------------------------------------------------------------------
# CDL
# ------------------------------------------------------------------------------

PININFO = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}


def write_cdl(topology, full_name, widths):
    """Schematic of the cell from its own device list."""
    ports = " ".join(port for port, _ in topology.ports)
    info = " ".join(f"{port}:{PININFO[direction]}" for port, direction in topology.ports)
    lines = [f"* {full_name} schematic, written by pasize from its topology",
             f".SUBCKT {full_name} {ports}",
             f"*.PININFO {info}"]
    for device in topology.devices:
        count, finger = widths[device.group]
        width = round(count * finger, 4)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} "
                     f"{BODY[device.kind]} {MODELS[device.kind]} w={width:g} l={LENGTH:g}")
    for index, tie in enumerate(topology.ties):
        model = "ntap1" if tie.body == "VPB" else "ptap1"
        lines.append(f"XT{index} {tie.body} {tie.rail} {model}")
    lines += [f".ENDS {full_name}", ""]
    return "\n".join(lines)
