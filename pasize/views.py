# ==============================================================================
# views.py    library Liberty, LEF and Verilog under build/
# ==============================================================================

import json
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import load_toml, read_text, section, write_atomic
from pasize.char import load_settings
from pasize.lef import FOOTER, HEADER, macro_of, site_text
from pasize.liberty import check_cell, liberty_text, load_corners
from pasize.template import load_template
from pasize.verilog import check_ports, verilog_text

# Verilog path delays come from this corner's tables
DELAY_CORNER = "tt"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_cell(path, grid):
    """Characterised tables of one cell at one corner, checked whole."""
    path = Path(path)
    text = read_text(path)
    try:
        cell = json.loads(text)
    except json.JSONDecodeError as error:
        raise PasizeError(f"{path}: not valid JSON ({error})") from None
    check_cell(cell, grid, str(path))
    cell["path"] = str(path)
    return cell


def read_macro(path, cell):
    """(LefMacro, the MACRO block's text) of a cell's own LEF."""
    path = Path(path)
    macro = macro_of(path, cell)
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split() == ["MACRO", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].split() == ["END", cell])
    return macro, "\n".join(lines[start:end + 1]) + "\n"


def macro_area(macro, path):
    """Cell area in um2 from the abstract's SIZE."""
    if len(macro.size) != 2:
        raise PasizeError(f"{path}: MACRO {macro.name} has no SIZE")
    width, height = macro.size
    if width <= 0 or height <= 0:
        raise PasizeError(f"{path}: MACRO {macro.name} has SIZE {width} BY {height}")
    return round(width * height, 6)


def library_cells(path):
    cells = section(load_toml(path), "library", path).get("cells")
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
        raise PasizeError(f"{path}: key 'library.cells' must be a list of cell names")
    return cells


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def write_views(build, cells, corners, template=None, settings=None):
    """Writes every library view, or nothing when an input is bad."""
    build = Path(build)
    template = template or load_template()
    grid = (settings or load_settings()).grid()
    names = [template.full_name(cell) for cell in cells]
    if len(set(names)) != len(names):
        raise PasizeError(f"a cell is listed twice in {', '.join(names)}")
    if DELAY_CORNER not in [corner["name"] for corner in corners]:
        raise PasizeError(f"no corner named {DELAY_CORNER}, whose tables give the Verilog delays")

    # First lines name paths from the build folder on, to keep the machine's
    # folders out of views that are committed
    def shown(path):
        return (Path(build.name) / path.relative_to(build)).as_posix()

    # Abstracts
    macros = {}
    for name in names:
        path = build / "lef" / f"{name}.lef"
        macro, block = read_macro(path, name)
        ports = [(port, pin.direction) for port, pin in macro.pins.items()]
        macros[name] = (path, ports, macro_area(macro, path), block)

    # Characterised tables
    texts = {}
    delay_tables = {}
    for corner in corners:
        folder = build / "char" / corner["name"]
        loaded = []
        for name in names:
            path = folder / f"{name}.json"
            cell = read_cell(path, grid)
            if cell["cell"] != name:
                raise PasizeError(f"{path}: key 'cell' = {cell['cell']!r} is not {name}")
            lef_path, ports, area, _ = macros[name]
            check_ports(cell, ports, f"{lef_path}: MACRO {name}")
            cell["area"] = area
            loaded.append(cell)
            if corner["name"] == DELAY_CORNER:
                delay_tables[name] = cell
        file_name = Path(corner["lib"][0]).name
        source = f"the tables in {shown(folder)} and the abstracts in {shown(build / 'lef')}"
        texts[build / "lib" / file_name] = liberty_text(Path(file_name).stem, corner,
                                                        loaded, grid, source)

    # Verilog
    for name in names:
        cell = delay_tables[name]
        source = shown(Path(cell["path"]))
        texts[build / "verilog" / f"{name}.v"] = verilog_text(cell, macros[name][1], grid, source)

    # Library LEF
    path = build / "lef" / f"{template.library}.lef"
    blocks = "\n".join(block for _, _, _, block in macros.values())
    texts[path] = (f"# {path.name} written by pasize views from the abstracts "
                   f"in {shown(build / 'lef')}\n"
                   + HEADER + site_text(template) + "\n" + blocks + "\n" + FOOTER)

    for path, text in texts.items():
        write_atomic(path, text)
    return list(texts)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command_views(arguments):
    template = load_template()
    signoff = ROOT / "signoff"
    cells = arguments.cells or library_cells(signoff / f"{template.library}.toml")
    corners = load_corners(signoff / f"{template.library}.limits.toml")
    for path in write_views(arguments.out, cells, corners, template):
        print(f"pasize: wrote {path}")
    return 0


def add_parser(commands):
    views = commands.add_parser("views", help="write the library Liberty, LEF and Verilog")
    views.add_argument("-o", "--out", default="build")
    views.add_argument("--cells", nargs="+", default=None,
                       help="cells to write (default: [library] cells of the sign-off configuration)")
    views.set_defaults(run=command_views)
    return views
