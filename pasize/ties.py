# ==============================================================================
# ties.py    tap tie resistance from a network of the drawn tie
# ==============================================================================

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from pasize import PasizeError
from pasize.config import kit_root, read_text
from pasize.layers import LAYERS

MAGIC_TECH = "libs.tech/magic/{kit}.tech"

# Extract styles of the ngspice section by the variant that opens them: the
# typical one, which the limit applies to, and the high-resistance one
STYLES   = {"typical": "()", "high": "(hrhc)"}

# Magic names of the contacts on each tap type and of mcon
CONTACTS = {"ntap": "nsc", "ptap": "psc", "mcon": "mcon"}

CELL_NM  = 40           # side of the li1 squares of the network
END_MARK = "ties_end"


# ------------------------------------------------------------------------------
# Resistances of the Magic technology file
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sheet:
    """Ohms of li1 per square and of each contact kind, of one extract style."""
    li1: float
    ntap: float
    ptap: float
    mcon: float


def style_blocks(tech_text, where):
    """Text of each variants block of the ngspice extract style."""
    start = re.search(r"^\s*style\s+ngspice\b.*$", tech_text, re.MULTILINE)
    if not start:
        raise PasizeError(f"{where}: no extract style ngspice")
    body = tech_text[start.end():]
    end = re.search(r"^\s*style\s+\S+", body, re.MULTILINE)
    body = body[:end.start()] if end else body
    blocks = {}
    parts = re.split(r"^\s*variants\s+(.*)$", body, flags=re.MULTILINE)
    for names, text in zip(parts[1::2], parts[2::2]):
        for name in names.split(","):
            blocks.setdefault(name.strip(), "")
            blocks[name.strip()] += text
    return blocks


def sheet_of(tech_text, where, style="typical"):
    """li1 and contact ohms of one extract style."""
    blocks = style_blocks(tech_text, where)
    variant = STYLES.get(style)
    if variant is None or variant not in blocks:
        raise PasizeError(f"{where}: no extract variant {variant or style} in style ngspice")
    text = blocks[variant]
    sheet = re.search(r"^\s*resist\s+\(allli\)/locali\s+(\d+)", text, re.MULTILINE)
    contacts = {}
    for names, milliohms in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", text, re.MULTILINE):
        for name in names.split(","):
            contacts.setdefault(name, int(milliohms) / 1000)
    missing = [name for name in CONTACTS.values() if name not in contacts]
    if sheet is None or missing:
        raise PasizeError(f"{where}: extract variant {variant} gives no resistance for "
                          f"{', '.join((['li1'] if sheet is None else []) + missing)}")
    return Sheet(int(sheet.group(1)) / 1000,
                 *(contacts[CONTACTS[kind]] for kind in ("ntap", "ptap", "mcon")))


def kit_sheet(kit, style="typical"):
    path = kit_root(kit) / MAGIC_TECH.format(kit=kit)
    return sheet_of(read_text(path), path, style)


# ------------------------------------------------------------------------------
# The drawn ties
# ------------------------------------------------------------------------------

@dataclass
class Tie:
    """One tie as drawn: its li1, the licons on its tap and the mcons on its li1."""
    name: str
    kind: str
    li1: list
    licons: list
    mcons: list


def boxes(region):
    found = []
    for polygon in region.merged().each():
        for part in kdb.Region(polygon).decompose_convex_to_region(kdb.Polygon.PO_any).each():
            box = part.bbox()
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def drawn_ties(gds, cell):
    """The VPB and VNB ties of a tap cell, in database units of 1 nm."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PasizeError(f"{gds}: cannot be read ({error})") from None
    if not layout.has_cell(cell):
        raise PasizeError(f"{gds}: no cell {cell}")
    top = layout.cell(layout.cell_by_name(cell))
    scale = layout.dbu * 1000

    def region(name):
        found = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        return found.transformed(kdb.ICplxTrans(scale)) if scale != 1 else found

    tap, licon, nwell = region("tap"), region("licon1"), region("nwell")
    li1, mcon = region("li1"), region("mcon")
    ties = []
    for name, kind, taps in (("VPB", "ntap", tap & nwell), ("VNB", "ptap", tap - nwell)):
        if taps.is_empty():
            raise PasizeError(f"{gds}: the {name} tie of {cell} has no tap diffusion")
        contacts = licon.interacting(taps)
        if contacts.is_empty():
            raise PasizeError(f"{gds}: the {name} tie of {cell} has no licon on its tap")
        partial = contacts - contacts.inside(taps)
        if not partial.is_empty():
            box = partial.bbox()
            raise PasizeError(f"{gds}: a licon of the {name} tie of {cell} at "
                              f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) lies partly "
                              f"off its tap")
        plate = li1.interacting(contacts).merged()
        vias = mcon.interacting(plate)
        if vias.is_empty():
            raise PasizeError(f"{gds}: the {name} tie of {cell} has no mcon on its li1")
        ties.append(Tie(name, kind, boxes(plate), boxes(contacts), boxes(vias)))
    return ties


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def network(tie, sheet, cell_nm=CELL_NM):
    """SPICE lines of the tie: li1 as squares of cell_nm, each licon from its
    squares to node tap, each mcon from its squares to node rail."""
    cells = set()
    for x0, y0, x1, y1 in tie.li1:
        for x in range(x0 // cell_nm, -(-x1 // cell_nm)):
            for y in range(y0 // cell_nm, -(-y1 // cell_nm)):
                centre = ((x + 0.5) * cell_nm, (y + 0.5) * cell_nm)
                if x0 <= centre[0] <= x1 and y0 <= centre[1] <= y1:
                    cells.add((x, y))
    if not cells:
        raise PasizeError(f"the {tie.name} tie has no li1 to join its contacts")

    def node(cell):
        return f"n{cell[0]}_{cell[1]}".replace("-", "m")

    lines = []
    for x, y in sorted(cells):
        for neighbour in ((x + 1, y), (x, y + 1)):
            if neighbour in cells:
                lines.append(f"r{len(lines)} {node((x, y))} {node(neighbour)} {sheet.li1:.6g}")
    contact_ohms = {"ntap": sheet.ntap, "ptap": sheet.ptap}[tie.kind]
    for boxes_of, ohms, end in ((tie.licons, contact_ohms, "tap"), (tie.mcons, sheet.mcon, "rail")):
        for x0, y0, x1, y1 in boxes_of:
            under = [cell for cell in cells
                     if x0 <= (cell[0] + 0.5) * cell_nm <= x1 and y0 <= (cell[1] + 0.5) * cell_nm <= y1]
            if not under:
                raise PasizeError(f"a contact of the {tie.name} tie lies on no li1")
            for cell in under:
                lines.append(f"r{len(lines)} {node(cell)} {end} {ohms * len(under):.6g}")
    return lines


def solve(ties, sheet, cell_nm=CELL_NM):
    """Ohms from tap to rail of each tie, from one ngspice run."""
    deck = ["* tap tie networks"]
    for tie in ties:
        deck += [f".subckt tie_{tie.name} tap rail", *network(tie, sheet, cell_nm), ".ends"]
        deck += [f"x{tie.name} t_{tie.name} 0 tie_{tie.name}", f"i{tie.name} 0 t_{tie.name} dc 1"]
    deck += [".control", "op", *[f"print v(t_{tie.name})" for tie in ties], f"echo {END_MARK}",
             ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "ties.sp"
        path.write_text("\n".join(deck))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                              errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    if done.returncode != 0 or END_MARK not in text:
        raise PasizeError(f"ngspice did not solve the tie networks: {text[-500:]}")
    found = {}
    for tie in ties:
        match = re.search(rf"^v\(t_{tie.name.lower()}\)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise PasizeError(f"ngspice printed no voltage for the {tie.name} tie")
        found[tie.name] = float(match.group(1))
    return found


def tie_ohms(gds, cell, sheet):
    """Ohms of each tie of a tap cell at one extract style's resistances."""
    return solve(drawn_ties(Path(gds), cell), sheet)


def worst(ties):
    """The tie with the most resistance, the first of equals in name order."""
    if not ties:
        raise PasizeError("no tie to judge")
    name = max(sorted(ties), key=lambda key: ties[key])
    return name, ties[name]


def estimate(gds, cell, kit):
    """Ohms of each tie at the typical and the high-resistance style."""
    return {style: tie_ohms(gds, cell, kit_sheet(kit, style)) for style in STYLES}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_text(cell, figures, run, limit):
    lines = [f"# reports/{cell}.txt written by python3 -m pasize.ties ({run})",
             "",
             f"Tie resistance of pa15t__{cell} from a network of its drawn li1 in squares of "
             f"{CELL_NM} nm, its licons and its rail mcons, solved by ngspice.",
             f"The limit of {limit:g} ohm applies to the typical extract style; the "
             f"high-resistance style is reported only. The tap diffusion is taken as one "
             f"node, which a sheet model of it raised by about 2%.",
             ""]
    lines.append(f"{'style':<10}{'tie':<6}{'ohm':>10}")
    for style, ties in figures.items():
        for name, ohms in sorted(ties.items()):
            lines.append(f"{style:<10}{name:<6}{ohms:>10.2f}")
    name, ohms = worst(figures["typical"])
    lines += ["", f"worst typical tie: {name} at {ohms:.2f} ohm against {limit:g} ohm", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys

    from pasize import ROOT
    from pasize.compare import run_name
    from pasize.config import load_toml, write_atomic

    parser = argparse.ArgumentParser(description="tie resistance of a tap cell")
    parser.add_argument("cell", nargs="?", default="tap_1")
    parser.add_argument("--build", default=str(ROOT / "build"))
    arguments = parser.parse_args(argv)
    limits = ROOT / "signoff" / "pa15t.limits.toml"
    limit = next((row["max"] for row in load_toml(limits).get("spec", [])
                  if row.get("name") == f"{arguments.cell}_well_tie"), None)
    try:
        if limit is None:
            raise PasizeError(f"{limits}: no [[spec]] row named {arguments.cell}_well_tie")
        gds = Path(arguments.build) / "gds" / f"pa15t__{arguments.cell}.gds"
        from pasize.template import load_template
        figures = estimate(gds, f"pa15t__{arguments.cell}", load_template().kit)
    except PasizeError as error:
        print(f"pasize: {error}", file=sys.stderr)
        return 1
    path = ROOT / "reports" / f"{arguments.cell}.txt"
    write_atomic(path, report_text(arguments.cell, figures, run_name(), limit))
    print(f"pasize: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
