#!/usr/bin/env python3
# ==============================================================================
# make_platform.py    pa15t flow platform built from the kit's
# ==============================================================================

import argparse
import os
import shutil
import sys
from pathlib import Path

from generate import block_cells, library_lef, library_liberty, read_config, reported

from pasize import ROOT, PasizeError
from pasize.config import read_text, relative, write_atomic
from pasize.lef import sites_of
from pasize.template import load_template

PLATFORM  = "pa15t"
KIT       = "sky130hd"
TIE_CELL  = "pa15t__tie_1"
TIE_PINS  = ("HI", "LO")
DRIVER    = "pa15t__inv_2"
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
KIT_CELLS = b"sky130_fd_sc_hd__"

# Kit files that hold no cell name and are taken as they are
COPIED = {
    "lef/sky130_fd_sc_hd.tlef": "lef/sky130_fd_sc_hd.tlef",
    "setRC.tcl":                "setRC.tcl",
    "fastroute.tcl":            "fastroute.tcl",
    "make_tracks.tcl":          "make_tracks.tcl",
    "rcx_patterns.rules":       "rcx_patterns.rules",
    "fill.json":                "fill.json",
    "sky130hd.lyp":             "pa15t.lyp",
}

# Tap distance of the kit's own tapcell.tcl, for its tap of one site
TAP_DISTANCE = 14

# Power grid above the rails, as in the kit's pdn.tcl
STRIPES = (
    ("met4", 1.600, 27.140, 13.570),
    ("met5", 1.600, 27.200, 13.600),
)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PasizeError("FLOW_HOME is not set")
    return Path(home)


def kit_platform(kit):
    """The kit's platform folder under $FLOW_HOME, or an error naming it."""
    folder = flow_home() / "platforms" / kit
    if not (folder / "config.mk").is_file():
        raise PasizeError(f"platform '{kit}' is not under {flow_home() / 'platforms'}")
    return folder


def check_tracks(path, template):
    """The kit's li1, met1 and met2 tracks must be the template's."""
    wanted = {
        "li1":  (template.x_offset, template.x_pitch, template.offset, template.pitch),
        "met1": (template.offset, template.pitch, template.offset, template.pitch),
        "met2": (template.x_offset, template.x_pitch, template.x_offset, template.x_pitch),
    }
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) == 10 and words[0] == "make_tracks" and words[1] in wanted:
            found = tuple(float(word) for word in words[3::2])
            if any(abs(have - want) > 1e-6 for have, want in zip(found, wanted.pop(words[1]))):
                raise PasizeError(f"{path}: {words[1]} tracks {found} are not the template's")
    if wanted:
        raise PasizeError(f"{path}: no tracks for {', '.join(wanted)}")


# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------

def pdn_text(template):
    height = template.height
    lines = [
        f"# pdn.tcl written by block/make_platform.py for {height:.2f} um rows",
        "",
        "source $::env(PLATFORM_DIR)/connect.tcl",
        "",
        "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}",
        "",
        "define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}",
        f"add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{template.rail_width:.3f}}} "
        f"-pitch {{{2 * height:.3f}}} -offset {{0}} -followpins",
    ]
    lines += [f"add_pdn_stripe -grid {{grid}} -layer {{{layer}}} -width {{{width:.3f}}} "
              f"-pitch {{{pitch:.3f}}} -offset {{{offset:.3f}}}" for layer, width, pitch, offset in STRIPES]
    lines += ["add_pdn_connect -grid {grid} -layers {met1 met4}",
              "add_pdn_connect -grid {grid} -layers {met4 met5}", ""]
    return "\n".join(lines)


def connect_text():
    return ("# connect.tcl written by block/make_platform.py\n"
            "\n"
            "add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power\n"
            "add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}\n"
            "add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground\n"
            "add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}\n"
            "global_connect\n")


def tapcell_text(tap_width, site_width):
    """The kit's distance less the tap's width beyond one site, so that a
    wide tap shortens the room between taps rather than its pitch."""
    distance = round(TAP_DISTANCE - (tap_width - site_width), 3)
    return ("# tapcell.tcl written by block/make_platform.py\n"
            "\n"
            f"tapcell -distance {distance:g} -tapcell_master \"$::env(TAP_CELL_NAME)\"\n")


def config_text(kit, library, template, tie, fillers):
    lines = [
        f"# config.mk written by block/make_platform.py from {relative(kit_platform(kit))} "
        f"and {relative(library.build)}",
        "",
        "export PROCESS = 130",
        "",
        "export TECH_LEF  = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef",
        f"export SC_LEF    = $(PLATFORM_DIR)/lef/{PLATFORM}.lef",
        f"export LIB_FILES = $(PLATFORM_DIR)/lib/{PLATFORM}__{CORNERS[0]}.lib $(ADDITIONAL_LIBS)",
        "export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)",
        "",
        f"export DONT_USE_CELLS += {' '.join([library.tap] + fillers)}",
        f"export FILL_CELLS ?= {' '.join(fillers or [library.tap])}",
        "",
    ]
    if tie:
        lines += [f"export TIEHI_CELL_AND_PORT = {TIE_CELL} {TIE_PINS[0]}",
                  f"export TIELO_CELL_AND_PORT = {TIE_CELL} {TIE_PINS[1]}"]
    else:
        lines += [f"# {TIE_CELL} is not configured, so the platform names no tie cell"]
    lines += [
        "",
        "# The library has no buffer, latch, clock gate or adder yet, so the",
        "# minimum buffer and the yosys map files are left out",
        f"export ABC_DRIVER_CELL = {DRIVER}",
        "export ABC_LOAD_IN_FF  = 5",
        "export MATCH_CELL_FOOTPRINT = 1",
        "",
        f"export PLACE_SITE    = {template.site_name}",
        "export IO_PLACER_H  ?= met3",
        "export IO_PLACER_V  ?= met2",
        "export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl",
        f"export TAP_CELL_NAME = {library.tap}",
        "export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl",
        "export MACRO_PLACE_HALO ?= 40 40",
        "export PLACE_DENSITY ?= 0.60",
        "",
        "export MIN_ROUTING_LAYER     ?= met1",
        "export MIN_CLK_ROUTING_LAYER ?= met3",
        "export MAX_ROUTING_LAYER     ?= met5",
        "export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl",
        "",
        "export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt",
        "export FILL_CONFIG = $(PLATFORM_DIR)/fill.json",
        "export RCX_RULES   = $(PLATFORM_DIR)/rcx_patterns.rules",
        "",
        "export PWR_NETS_VOLTAGES ?= VDD 1.8",
        "export GND_NETS_VOLTAGES ?= VSS 0.0",
        "export IR_DROP_LAYER     ?= met1",
        "",
        "export CDL_FILE = $(PLATFORM_DIR)/cdl/$(PLATFORM).cdl",
        f"export REMOVE_CELLS_FOR_LEC = {library.tap}*",
        "",
    ]
    return "\n".join(lines)


def cdl_text(library):
    pieces = [f"* {PLATFORM}.cdl written by block/make_platform.py from {relative(library.build / 'cdl')}\n"]
    for cell in library.cells:
        path = library.build / "cdl" / f"{cell}.cdl"
        if not path.is_file():
            raise PasizeError(f"cell {cell} has no schematic {relative(path)}")
        pieces.append(read_text(path).rstrip("\n") + "\n")
    return "\n".join(pieces)


def lyt_text(path, output):
    text = read_text(path)
    changes = ((f"./platforms/{KIT}/", f"{Path(output).resolve()}/"), (f"{KIT}.lyp", f"{PLATFORM}.lyp"))
    for old, new in changes:
        if old not in text:
            raise PasizeError(f"{path}: no '{old}' to replace")
        text = text.replace(old, new)
    return text


# ------------------------------------------------------------------------------
# Platform
# ------------------------------------------------------------------------------

def kit_leftovers(folder):
    """Files under folder that still name a kit cell."""
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if path.is_file() and KIT_CELLS in path.read_bytes())


def make_platform(config, output, kit=KIT, build=None):
    """Writes the platform folder whole, or stops with nothing half made."""
    source = kit_platform(kit)
    library = read_config(config, build)
    template = load_template()
    cells = {cell.name: cell for cell in block_cells(library.cells, [library_lef(library)],
                                                     library_liberty(library))}
    if library.tap not in cells:
        raise PasizeError(f"{config}: tap cell '{library.tap}' is not a configured cell")
    if DRIVER not in cells:
        raise PasizeError(f"{config}: driver cell '{DRIVER}' is not a configured cell")
    tie = TIE_CELL in cells

    # Cells with no signal pin other than the tap fill the rows, and the tap
    # does while the library has no filler
    fillers = [name for name, cell in cells.items() if not cell.signal and name != library.tap]
    if tie and tuple(cells[TIE_CELL].outputs) != TIE_PINS:
        raise PasizeError(f"cell {TIE_CELL} has outputs {cells[TIE_CELL].outputs}, not {list(TIE_PINS)}")
    check_tracks(source / "make_tracks.tcl", template)
    if template.site_name not in sites_of(library_lef(library)):
        raise PasizeError(f"{library_lef(library)}: no SITE {template.site_name}, "
                          f"which the platform places on")

    output = Path(output)
    staging = output.with_name(f".{output.name}.new")
    shutil.rmtree(staging, ignore_errors=True)
    try:
        for name, target in COPIED.items():
            (staging / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source / name, staging / target)
        write_atomic(staging / "config.mk", config_text(kit, library, template, tie, fillers))
        write_atomic(staging / "pdn.tcl", pdn_text(template))
        write_atomic(staging / "connect.tcl", connect_text())
        write_atomic(staging / "tapcell.tcl", tapcell_text(cells[library.tap].width,
                                                           template.site_width))
        write_atomic(staging / f"{PLATFORM}.lyt", lyt_text(source / f"{KIT}.lyt", output))
        write_atomic(staging / "cdl" / f"{PLATFORM}.cdl", cdl_text(library))

        (staging / "lef").mkdir(exist_ok=True)
        shutil.copyfile(library_lef(library), staging / "lef" / f"{PLATFORM}.lef")
        (staging / "lib").mkdir()
        for corner in CORNERS:
            path = library.build / "lib" / f"{library.name}__{corner}.lib"
            if not path.is_file():
                raise PasizeError(f"{relative(path)}: file not found")
            shutil.copyfile(path, staging / "lib" / f"{PLATFORM}__{corner}.lib")
        (staging / "gds").mkdir()
        for cell in library.cells:
            path = library.build / "gds" / f"{cell}.gds"
            if not path.is_file():
                raise PasizeError(f"cell {cell} has no layout {relative(path)}")
            shutil.copyfile(path, staging / "gds" / path.name)

        leftovers = kit_leftovers(staging)
        if leftovers:
            raise PasizeError(f"kit cell names are left in {', '.join(leftovers)}")
        shutil.rmtree(output, ignore_errors=True)
        staging.rename(output)
    except OSError as error:
        raise PasizeError(f"platform not made: {error}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return output


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the pa15t flow platform from the kit's.")
    parser.add_argument("--config", default=ROOT / "signoff" / f"{PLATFORM}.toml", type=Path)
    parser.add_argument("--kit", default=KIT, help="kit platform under $FLOW_HOME/platforms")
    parser.add_argument("--build", type=Path, help="build folder (default: [vars] build of the config)")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "platform" / PLATFORM)
    arguments = parser.parse_args(argv)
    return reported("make_platform.py", lambda: "wrote " + relative(
        make_platform(arguments.config, arguments.output, arguments.kit, arguments.build)))

if __name__ == "__main__":
    sys.exit(main())
