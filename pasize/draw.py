# ==============================================================================
# draw.py    draw one cell into GDS, CDL and LEF
# ==============================================================================

from pathlib import Path

from pasize import ROOT
from pasize.config import kit_root, write_atomic
from pasize.layout import build
from pasize.lef import write_cell_lef, write_site_lef
from pasize.rules import Rules
from pasize.sizes import load_sizes
from pasize.template import load_template
from pasize.topology import topology as find_topology
from pasize.topology import topology_file
from pasize.topology.base import write_cdl


def setup(kit=None):
    rules = Rules()
    template = load_template(rules=rules)
    kit_root(kit or template.kit)
    return template, rules


def cell_widths(cell, sizes_path, template, rules, topology_path=None):
    """Topology, finger split of each group and the finger count limits."""
    topology = topology_file(topology_path) if topology_path else find_topology(cell, template)
    if not topology.groups:
        return topology, {}, {}
    sizes = load_sizes(sizes_path, topology.groups, rules)
    limits = {group: entry["max_fingers"] for group, entry in sizes.items()}
    return topology, topology.widths(sizes, template, rules, sizes_path), limits


def draw(cell, sizes_path, out, kit=None, topology_path=None):
    """Writes gds/, cdl/ and lef/ views of one cell under out."""
    template, rules = setup(kit)
    out = Path(out)
    topology, widths, limits = cell_widths(cell, sizes_path, template, rules, topology_path)
    name = template.full_name(topology.name)
    canvas, width = build(topology, widths, template, rules, limits)
    widths = canvas.widths or widths

    gds = out / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(f".{gds.name}.tmp")
    canvas.write_gds(name, temporary)
    temporary.replace(gds)
    write_atomic(out / "cdl" / f"{name}.cdl", write_cdl(topology, name, widths))
    write_cell_lef(gds, name, topology.directions, template, out / "lef" / f"{name}.lef")
    write_site_lef(template, out / "lef" / f"{template.library}_site.lef")
    return gds, summary(canvas, width, template)


def summary(canvas, width, template):
    """Width in sites, the router's rounds and graph, and the tracks that
    each layer and the poly contacts use."""
    sites = round(width / 1000 / template.site_width)
    used = [f"{kind} on {', '.join(str(track) for track in sorted(tracks))}"
            for kind, tracks in sorted(canvas.tracks.items())]
    text = f"{sites} site" + ("s" if sites != 1 else "")
    if canvas.folds:
        text += ", folded " + ", ".join(f"{group} by {count}" for group, count in canvas.folds.items())
    stats = canvas.stats
    if stats:
        rounds = "round" if stats["rounds"] == 1 else "rounds"
        text += (f", {stats['rounds']} {rounds}, graph of {stats['nodes']} nodes "
                 f"and {stats['edges']} edges")
    text += f", tracks: {'; '.join(used)}" if used else ""
    pins = []
    for net, (tracks, reason) in canvas.pins.items():
        pins.append(f"{net} on {', '.join(str(track) for track in tracks)}"
                    + (f" (no second track: {reason})" if reason else ""))
    return text + (f", pins: {'; '.join(pins)}" if pins else "")


def default_sizes(cell, template):
    return ROOT / "sizes" / f"{template.short_name(cell)}.toml"
