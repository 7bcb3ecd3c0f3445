# ==============================================================================
# base.py    device lists, stages and the CDL writer
# ==============================================================================

from dataclasses import dataclass, field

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
class Stage:
    """A gate net over an n and a p strip with alternating source and drain."""
    gate: str
    n_source: str
    n_drain: str
    p_source: str
    p_drain: str
    n_group: str = "n"
    p_group: str = "p"


@dataclass(frozen=True)
class Tie:
    """A well or substrate tap joined to a rail."""
    body: str
    rail: str


@dataclass
class Topology:
    name: str
    function: str
    ports: list
    devices: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    groups: tuple = ()
    storage: tuple = ()

    @property
    def signals(self):
        return [port for port, _ in self.ports if port not in SUPPLIES]

    @property
    def directions(self):
        return dict(self.ports)

    def widths(self, sizes, template, rules, path):
        """Finger count and finger width of every group, stage by stage."""
        maxima = {}
        result = {}
        for stage in self.stages:
            maxima[stage.n_group] = template.nfet_finger_max
            maxima[stage.p_group] = template.pfet_finger_max
            result.update(split(sizes, (stage.n_group, stage.p_group), maxima, rules, path))
        return result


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
