# ==============================================================================
# sizes.py    device-group widths and finger splits
# ==============================================================================

import math

from pasize import PasizeError
from pasize.config import known_keys, load_toml, number, whole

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
        known_keys(entry, KEYS, f"{path} [{group}]")
        width = number(entry, "width", f"{path} [{group}]")
        if abs(width / rules.grid - round(width / rules.grid)) > 1e-6:
            raise PasizeError(f"{path}: key '{group}.width' = {width:g} is off the "
                              f"{rules.grid:g} um grid")
        width = rules.snap(width)
        limit = whole(entry, "max_fingers", f"{path} [{group}]", minimum=1)
        if width < rules["difftap.2"] - 1e-9:
            raise PasizeError(f"{path}: key '{group}.width' = {width} is under the limit "
                              f"{rules['difftap.2']} (difftap.2)")
        sizes[group] = {"width": width, "max_fingers": limit}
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
