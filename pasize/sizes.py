# ==============================================================================
# sizes.py    device-group widths and finger splits
# ==============================================================================

import math

from pasize import PasizeError
from pasize.config import load_toml, number

LENGTH = 0.15


def load_sizes(path, groups, rules):
    """Width and finger limit of each named group, checked against the rules."""
    table = load_toml(path)
    sizes = {}
    for group in groups:
        if group not in table or not isinstance(table[group], dict):
            raise PasizeError(f"{path}: missing table [{group}]")
        entry = table[group]
        width = rules.snap(number(entry, "width", f"{path} [{group}]"))
        fingers = number(entry, "fingers", f"{path} [{group}]", minimum=1)
        if width < rules["difftap.2"] - 1e-9:
            raise PasizeError(f"{path}: key '{group}.width' = {width} is under the limit "
                              f"{rules['difftap.2']} (difftap.2)")
        sizes[group] = {"width": width, "fingers": int(fingers)}
    extra = sorted(set(table) - set(groups))
    if extra:
        raise PasizeError(f"{path}: unknown group(s) {', '.join(extra)}")
    return sizes


def finger_count(width, finger_max):
    return max(1, math.ceil(width / finger_max - 1e-9))


def split(sizes, groups, maxima, rules, path):
    """Shared finger count of groups drawn side by side, and each finger's width."""
    count = max(finger_count(sizes[group]["width"], maxima[group]) for group in groups)
    result = {}
    for group in groups:
        if count > sizes[group]["fingers"]:
            raise PasizeError(f"{path}: key '{group}.fingers' = {sizes[group]['fingers']} "
                              f"does not fit the row, which needs {count} fingers")
        finger = rules.snap(sizes[group]["width"] / count)
        if finger < rules["difftap.2"] - 1e-9:
            raise PasizeError(f"{path}: key '{group}.width' gives {count} fingers of {finger} um, "
                              f"under the limit {rules['difftap.2']} (difftap.2)")
        result[group] = (count, finger)
    return result
