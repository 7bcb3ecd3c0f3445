# ==============================================================================
# sizes.py    device-group widths and finger splits
# ==============================================================================

import math

from pasize import PasizeError
from pasize.config import load_toml, number

LENGTH = 0.15
KEYS   = ("width", "max_fingers")


def load_sizes(path, groups, rules):
    """Width and finger limit of each named group, checked against the rules."""
    table = load_toml(path)
    sizes = {}
    for group in groups:
        if group not in table or not isinstance(table[group], dict):
            raise PasizeError(f"{path}: missing table [{group}]")
        entry = table[group]
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise PasizeError(f"{path} [{group}]: unknown key '{unknown[0]}' "
                              f"(known: {', '.join(KEYS)})")
        width = number(entry, "width", f"{path} [{group}]")
        if abs(width / rules.grid - round(width / rules.grid)) > 1e-6:
            raise PasizeError(f"{path}: key '{group}.width' = {width:g} is off the "
                              f"{rules.grid:g} um grid")
        width = rules.snap(width)
        limit = number(entry, "max_fingers", f"{path} [{group}]", minimum=1)
        if limit != int(limit):
            raise PasizeError(f"{path}: key '{group}.max_fingers' = {limit:g} must be a whole number")
        if width < rules["difftap.2"] - 1e-9:
            raise PasizeError(f"{path}: key '{group}.width' = {width} is under the limit "
                              f"{rules['difftap.2']} (difftap.2)")
        sizes[group] = {"width": width, "max_fingers": int(limit)}
    extra = sorted(set(table) - set(groups))
    if extra:
        raise PasizeError(f"{path}: unknown group(s) {', '.join(extra)}")
    return sizes


def finger_count(width, finger_max):
    return max(1, math.ceil(width / finger_max - 1e-9))


def split(sizes, group, finger_max, rules, path):
    """Least finger count that keeps each finger within finger_max, and the finger width."""
    width = sizes[group]["width"]
    count = finger_count(width, finger_max)
    if count > sizes[group]["max_fingers"]:
        raise PasizeError(f"{path}: key '{group}.max_fingers' = {sizes[group]['max_fingers']} "
                          f"does not fit the row, which needs {count} fingers")
    finger = rules.snap(width / count)
    if finger < rules["difftap.2"] - 1e-9:
        raise PasizeError(f"{path}: key '{group}.width' gives {count} fingers of {finger} um, "
                          f"under the limit {rules['difftap.2']} (difftap.2)")
    return count, finger
