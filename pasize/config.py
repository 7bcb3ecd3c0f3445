# ==============================================================================
# config.py    TOML sources, kit lookup and atomic writes
# ==============================================================================

import math
import os
import tempfile
import tomllib
from pathlib import Path

from pasize import ROOT, PasizeError


def read_text(path):
    """A text file's contents, or an error naming the file."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PasizeError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PasizeError(f"{path}: cannot be read ({error})") from None


def relative(path):
    """A path as it is written in reports, relative to the repository where it lies in it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise PasizeError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PasizeError(f"{path}: not valid TOML ({error})") from None


def number(table, key, path, minimum=None):
    """A positive number under key, or an error naming the file and key."""
    if key not in table:
        raise PasizeError(f"{path}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PasizeError(f"{path}: key '{key}' must be a finite number, not {value!r}")
    if minimum is not None and value < minimum:
        raise PasizeError(f"{path}: key '{key}' = {value} is under the limit {minimum}")
    return float(value)


def section(table, key, path):
    if key not in table or not isinstance(table[key], dict):
        raise PasizeError(f"{path}: missing table [{key}]")
    return table[key]


def kit_root(kit):
    """The kit's folder under $PDK_ROOT, or an error."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PasizeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit
    if not (folder / "libs.tech").is_dir():
        raise PasizeError(f"kit '{kit}' is not under PDK_ROOT ({pdk_root})")
    return folder


def write_atomic(path, data):
    """Write text or bytes to a temporary name beside path, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(data, bytes) else "w"
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, mode) as stream:
            stream.write(data)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
