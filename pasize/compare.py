# ==============================================================================
# compare.py    pa15t cells against their nearest kit cells
# ==============================================================================

import csv
import io
import json
import re
import subprocess
from datetime import date
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.char import Cell, characterise, read_netlist, topology_cell
from pasize.config import kit_root, read_text, write_atomic
from pasize.lef import macro_of
from pasize.liberty import middle_entry
from pasize.spice import read_subckt

NEIGHBOURS = {
    "inv_2":      "sky130_fd_sc_hd__inv_2",
    "tie_1":      "sky130_fd_sc_hd__conb_1",
    "maj3_1":     "sky130_fd_sc_hd__maj3_1",
    "dice_lat_1": "sky130_fd_sc_hd__dlxtp_1",
    "inv_8":      "sky130_fd_sc_hd__inv_8",
    "buf_16":     "sky130_fd_sc_hd__buf_16",
    "maj3_4":     "sky130_fd_sc_hd__maj3_4",
    "vote3e_2":   "sky130_fd_sc_hd__maj3_2",
    "dice_dff_1": "sky130_fd_sc_hd__dfxtp_1",
}

KIT_LEF     = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
LOAD_ENTRIES = (0, 3, 6)
SLEW_ENTRY   = 3
CONFIG       = "signoff/pa15t.toml"


# ------------------------------------------------------------------------------
# Views of the two cells
# ------------------------------------------------------------------------------

def macro_size(lef_path, name):
    """SIZE of one MACRO of a LEF file, in um."""
    macro = macro_of(lef_path, name)
    if not macro.size:
        raise PasizeError(f"{lef_path}: MACRO {name} has no SIZE")
    return macro.size


def extract_kit_cell(name):
    """The kit cell's netlist from signoff extract, as the other checks use it."""
    command = ["signoff", "extract", CONFIG, name]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise PasizeError("the command 'signoff' is not installed") from None
    if result.returncode != 0:
        raise PasizeError(f"{' '.join(command)} failed: {result.stdout}{result.stderr}".strip())


def kit_cell(ours, name, build, kit):
    """The kit cell with our inputs and those of our outputs that it has."""
    netlist = Path(build) / "extracted" / f"{name}.spice"
    ports, _ = read_subckt(netlist, name)
    functions = {pin: text for pin, text in ours.functions.items() if pin in ports}
    if not functions:
        raise PasizeError(f"{netlist}: '{name}' has none of the outputs of {ours.name}")
    return read_netlist(Cell(name, netlist, list(ours.inputs), functions, ours.drive, kit,
                             latch=ours.latch))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def rows_of(record, area):
    """Figures of one characterised cell at one corner, by name."""
    rows = {"area_um2": area}
    slew_entry = min(SLEW_ENTRY, len(record["slew_index"]) - 1)
    for arc in record["arcs"]:
        for entry in LOAD_ENTRIES:
            load = record["load_index"][entry]
            prefix = f"{arc['related_pin']}_{arc['pin']}_{load * 1000:.4g}fF"
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                rows[f"{prefix}_{key}_ns"] = arc[key][slew_entry][entry]
            rows[f"{prefix}_energy_pj"] = (arc["rise_power"][slew_entry][entry]
                                           + arc["fall_power"][slew_entry][entry])
    # Constraints at the middle of their 3 x 3 tables, the pulse width at its one entry
    for constraint in record.get("constraints", []):
        name = f"{constraint['pin']}_{constraint['related_pin']}_{constraint['timing_type']}"
        for key in ("rise_constraint", "fall_constraint"):
            if key in constraint:
                rows[f"{name}_{key.split('_')[0]}_ns"] = middle_entry(constraint[key])
    for state in record["leakage"]:
        rows[f"leakage_{state['when'] or 'all'}_nw"] = state["value"]
    for pin, values in record["pins"].items():
        if values["direction"] == "input":
            rows[f"{pin}_capacitance_pf"] = max(values["rise_capacitance"],
                                                values["fall_capacitance"])
    return rows


def device_models(text):
    """Kit device models that the element lines of a netlist name, sorted."""
    found = re.findall(r"^X\S*\s.*?\s(sky130_fd_pr__\w+)", text, re.MULTILINE | re.IGNORECASE)
    return sorted(set(found))


def report_text(short, ours, theirs, records, areas, run, models):
    """CSV of every figure of both cells at every corner, with their ratio."""
    stream = io.StringIO()
    stream.write(f"# reports/compare/{short}.csv written by pasize compare {short} ({run})\n")
    slews = ", ".join(f"{records[corner][ours]['slew_index'][SLEW_ENTRY]:.4g} ns at {corner}"
                      for corner in records)
    drawn = " and ".join(f"{name} with {', '.join(models[name]) or 'no device'}"
                         for name in (theirs, ours))
    stream.write(f"# Input slew {slews}. Devices: {drawn}.\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "figure", ours, theirs, "ratio"])
    for corner in records:
        mine = rows_of(records[corner][ours], areas[ours])
        kit = rows_of(records[corner][theirs], areas[theirs])
        if set(kit) - set(mine):
            raise PasizeError(f"{theirs} gives figures that {ours} lacks at {corner}: "
                              f"{', '.join(sorted(set(kit) - set(mine)))}")

        # An output that the kit cell does not have is written with no counterpart
        for figure in mine:
            if figure not in kit:
                writer.writerow([corner, figure, f"{mine[figure]:.5g}", "", ""])
                continue
            ratio = mine[figure] / kit[figure] if kit[figure] else float("nan")
            writer.writerow([corner, figure, f"{mine[figure]:.5g}", f"{kit[figure]:.5g}",
                             f"{ratio:.3f}"])
    return stream.getvalue()


def run_name():
    """The commit and date that name the run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (FileNotFoundError, subprocess.CalledProcessError):
        commit, dirty = "no commit", ""
    return f"run of {date.today().isoformat()} at commit {commit}{' with changes' if dirty else ''}"


def compare(short, template, corners, build, reports, workers=None):
    """Characterises a cell and its kit neighbour alike and writes the report."""
    if short not in NEIGHBOURS:
        raise PasizeError(f"cell '{short}' has no kit neighbour (known: {', '.join(NEIGHBOURS)})")
    theirs = NEIGHBOURS[short]
    extract_kit_cell(theirs)
    ours = topology_cell(short, template, build)
    kit = kit_cell(ours, theirs, build, template.kit)
    work = Path(build) / "compare"
    # The kit cell's tables are not held to this library's index closure
    written = characterise([ours, kit], corners, work, workers=workers, closure=False)
    records = {}
    for path in written:
        record = json.loads(Path(path).read_text())
        records.setdefault(record["corner"]["name"], {})[record["cell"]] = record
    areas = {}
    our_lef = Path(build) / "lef" / f"{ours.name}.lef"
    width, height = macro_size(our_lef, ours.name)
    areas[ours.name] = width * height
    kit_lef = kit_root(template.kit) / KIT_LEF
    width, height = macro_size(kit_lef, theirs)
    areas[theirs] = width * height
    path = Path(reports) / "compare" / f"{short}.csv"
    models = {cell.name: device_models(read_text(cell.netlist)) for cell in (ours, kit)}
    write_atomic(path, report_text(short, ours.name, theirs, records, areas, run_name(), models))
    return path
