# ==============================================================================
# draw.py    draw one cell into GDS, CDL and LEF
# ==============================================================================

from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import Interrupted, Staging, interrupts_stop, kit_root, relative
from pasize.layout import build
from pasize.lef import cell_lef_text, site_lef_text
from pasize.rules import Rules
from pasize.sizes import load_sizes
from pasize.template import load_template
from pasize.topology import topology as find_topology
from pasize.topology import topology_file
from pasize.topology.base import write_cdl


def setup(kit=None):
    """Template and rules, with the kit on the machine and the one they are written for."""
    rules = Rules()
    template = load_template(rules=rules)
    kit_root(kit or template.kit)
    if kit and kit != template.kit:
        raise PasizeError(f"kit '{kit}' is refused, because {relative(template.path)} and "
                          f"{relative(rules.path)} are for {template.kit}")
    return template, rules


def cell_widths(cell, sizes_path, template, rules, topology_path=None):
    """Topology, finger split of each group and the finger count limits.
    Without sizes_path a cell with devices reads its file under sizes/."""
    topology = topology_file(topology_path) if topology_path else find_topology(cell, template)
    default = default_sizes(cell, template)
    if not topology.groups:
        if sizes_path is not None and (Path(sizes_path).exists()
                                       or Path(sizes_path).resolve() != default.resolve()):
            raise PasizeError(f"{sizes_path}: cell {topology.name} has no devices to size")
        return topology, {}, {}
    sizes_path = default if sizes_path is None else sizes_path
    sizes = load_sizes(sizes_path, topology.groups, rules)
    limits = {group: entry["max_fingers"] for group, entry in sizes.items()}
    return topology, topology.widths(sizes, template, rules, sizes_path), limits


def draw(cell, sizes_path, out, kit=None, topology_path=None):
    """Writes gds/, cdl/ and lef/ views of one cell under out. Every view
    is written under a temporary name first, and all are renamed together
    once the last has been written."""
    template, rules = setup(kit)
    out = Path(out)
    with interrupts_stop():
        topology, widths, limits = cell_widths(cell, sizes_path, template, rules, topology_path)
        name = template.full_name(topology.name)
        gds = out / "gds" / f"{name}.gds"
        staging = Staging()
        try:
            canvas, width = build(topology, widths, template, rules, limits)
            widths = canvas.widths or widths
            with staging:
                staged = staging.place(gds)
                canvas.write_gds(name, staged)
                lef = staged_lef(staged, gds, name, topology, template)
                staging.write(out / "cdl" / f"{name}.cdl", write_cdl(topology, name, widths))
                staging.write(out / "lef" / f"{name}.lef", lef)
                staging.write(out / "lef" / f"{template.library}_site.lef", site_lef_text(template))
                staging.commit()
        except Interrupted as error:
            done = "views replaced" if staging.committed else "no view replaced"
            raise Interrupted(f"{name}: {error}, {done}") from None
    return gds, summary(canvas, width, template)


def cell_class(topology):
    """LEF class of a cell: a tap, a filler or a logic cell."""
    if topology.devices:
        return "CORE"
    return "CORE WELLTAP" if topology.ties else "CORE SPACER"


def staged_lef(staged, gds, name, topology, template):
    """Cell LEF text read from the GDS under its temporary name.

    Messages name the GDS that the draw was to write, since the temporary
    name is gone by the time they are read."""
    try:
        return cell_lef_text(staged, name, topology.directions, template, cell_class(topology))
    except PasizeError as error:
        raise PasizeError(str(error).replace(str(staged), str(gds))) from None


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
