# ==============================================================================
# checks.py    sign-off configurations cut down to some cells
# ==============================================================================

import json
import re

from pasize import ROOT, PasizeError
from pasize.config import load_toml, section, write_atomic

# ------------------------------------------------------------------------------
# Sign-off configuration of some cells
# ------------------------------------------------------------------------------

# Drawn checks that judge a cell without the routed block
CELL_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original")

# Keys of the library configuration that judge the whole library or the block
LIBRARY_KEYS = ("name", "rebuilt", "routed")

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")


def _toml_key(key):
    return key if BARE_KEY.fullmatch(key) else json.dumps(key)


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        pairs = (f"{_toml_key(key)} = {_toml_value(item)}" for key, item in value.items())
        return "{" + ", ".join(pairs) + "}"
    raise PasizeError(f"cannot write {value!r} as TOML")


def _is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def _pairs(table, keys):
    width = max((len(_toml_key(key)) for key in keys), default=0)
    return [f"{_toml_key(key):<{width}} = {_toml_value(table[key])}" for key in keys]


def toml_lines(table, prefix=""):
    """TOML text of what tomllib read, each table after the keys of its parent."""
    keys = [key for key, value in table.items()
            if not isinstance(value, dict) and not _is_table_array(value)]
    lines = _pairs(table, keys)
    for key, value in table.items():
        name = prefix + _toml_key(key)
        if isinstance(value, dict):
            lines += ["", f"[{name}]", *toml_lines(value, name + ".")]
        elif _is_table_array(value):
            for item in value:
                lines += ["", f"[[{name}]]", *_pairs(item, list(item))]
    return lines


def check_config(cells, template):
    """The library configuration cut down to some cells and the tap cell."""
    path = ROOT / "signoff" / f"{template.library}.toml"
    config = load_toml(path)
    library = section(config, "library", path)
    tap = library.get("tap")
    if not isinstance(tap, str) or not tap:
        raise PasizeError(f"{path}: key 'tap' of [library] must name the tap cell")
    cells = list(dict.fromkeys([*cells, tap]))

    # Cell entries and the benches that they name
    entries = [entry for entry in config.get("cell", []) if entry.get("name") in cells]
    named = {entry.get("bench") for entry in entries}
    benches = [bench for bench in config.get("bench", []) if bench.get("name") in named]

    written = {key: value for key, value in config.items()
               if key not in LIBRARY_KEYS + ("cell", "bench")}
    written["library"] = {**library, "cells": cells}
    if entries:
        written["cell"] = entries
    if benches:
        written["bench"] = benches
    return written


def write_check_config(cells, template, path):
    """Writes the configuration of some cells to path and returns it."""
    rule = "# " + "=" * 78
    title = f"# {path.name}    sign-off of {', '.join(cells)}, written by pasize"
    lines = [rule, title, rule, "", *toml_lines(check_config(cells, template))]
    write_atomic(path, "\n".join(lines) + "\n")
    return path
