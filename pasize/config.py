# ==============================================================================
# config.py    TOML sources, kit lookup and atomic writes
# ==============================================================================

import math
import os
import signal
import tempfile
import threading
import tomllib
from contextlib import contextmanager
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
    except UnicodeDecodeError:
        raise PasizeError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise PasizeError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise PasizeError(f"{path}: cannot be read ({error.strerror})") from None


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


def whole(table, key, path, minimum=None):
    """A whole number under key, or an error naming the file and key."""
    value = number(table, key, path, minimum)
    if value != int(value):
        raise PasizeError(f"{path}: key '{key}' = {value:g} must be a whole number")
    return int(value)


def known_keys(table, keys, where):
    """An error naming the first key of table that is not one of keys."""
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise PasizeError(f"{where}: unknown key '{unknown[0]}' (known: {', '.join(keys)})")


def section(table, key, path):
    if key not in table or not isinstance(table[key], dict):
        raise PasizeError(f"{path}: missing table [{key}]")
    return table[key]


def kit_root(kit):
    """The kit's folder under $PDK_ROOT, or an error."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PasizeError("PDK_ROOT is not set")
    if not kit or Path(kit).name != kit or kit in (".", ".."):
        raise PasizeError(f"kit '{kit}' must be a folder name under PDK_ROOT")
    folder = Path(pdk_root) / kit
    if not (folder / "libs.tech").is_dir():
        raise PasizeError(f"kit '{kit}' is not under PDK_ROOT ({pdk_root})")
    return folder


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(BaseException):
    """SIGINT or SIGTERM while interrupts_stop is in force. It is no
    PasizeError, because the router takes those as failed attempts."""


def file_mode():
    """Mode of a new file under the process umask, which is only read by setting it."""
    mask = os.umask(0o022)
    os.umask(mask)
    return 0o666 & ~mask


@contextmanager
def signals_held():
    """SIGINT and SIGTERM that arrive in the block are raised again as it ends.

    A Python handler holds them rather than the signal mask, because the
    mask of the main thread does not stop a signal that a library thread
    takes."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    arrived = []
    before = {number: signal.signal(number, lambda number, frame: arrived.append(number))
              for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)
        for number in dict.fromkeys(arrived):
            signal.raise_signal(number)


@contextmanager
def interrupts_stop():
    """SIGINT and SIGTERM raise Interrupted, so that the cleanup of open
    writes runs, where the default handler of SIGTERM would end the process."""
    def stop(number, frame):
        raise Interrupted(f"stopped by {signal.Signals(number).name}")

    # Handlers can only be set from the main thread
    before = {}
    if threading.current_thread() is threading.main_thread():
        before = {number: signal.signal(number, stop) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)


def blocking_file(folder):
    """The first of folder and its parents that exists and is not a folder."""
    for path in (folder, *folder.parents):
        if path.exists():
            return None if path.is_dir() else path
    return None


class Staging:
    """Files written under temporary names beside their targets and renamed
    together by commit. Temporary files that are left when the block ends
    are removed."""

    def __init__(self):
        self.pending = []
        self.committed = False

    def __enter__(self):
        return self

    def __exit__(self, *_):
        with signals_held():
            for temporary, _ in self.pending:
                temporary.unlink(missing_ok=True)
            self.pending = []

    def place(self, target):
        """An empty temporary file beside target, with the mode that the umask gives."""
        target = Path(target)
        folder = target.parent
        blocker = blocking_file(folder)
        if blocker == folder:
            raise PasizeError(f"{folder} is a file, where a folder is needed")
        if blocker is not None:
            raise PasizeError(f"{folder}: cannot be made, because {blocker} is a file")
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise PasizeError(f"{folder}: cannot be made ({error.strerror})") from None
        if target.is_dir():
            raise PasizeError(f"{target}: is a folder, where a file is written")
        with signals_held():
            try:
                handle, name = tempfile.mkstemp(dir=folder, prefix=f".{target.name}.")
            except OSError as error:
                raise PasizeError(f"{folder}: cannot be written ({error.strerror})") from None
            temporary = Path(name)
            self.pending.append((temporary, target))
        try:
            os.fchmod(handle, file_mode())
        finally:
            os.close(handle)
        return temporary

    def write(self, target, data):
        """Text or bytes under a temporary name beside target."""
        temporary = self.place(target)
        mode = "wb" if isinstance(data, bytes) else "w"
        try:
            with open(temporary, mode) as stream:
                stream.write(data)
        except OSError as error:
            raise PasizeError(f"{target}: cannot be written ({error.strerror})") from None
        return temporary

    def commit(self):
        """Every temporary file onto its target, with the signals held meanwhile."""
        with signals_held():
            while self.pending:
                temporary, target = self.pending[0]
                try:
                    os.replace(temporary, target)
                except OSError as error:
                    raise PasizeError(f"{target}: cannot be replaced ({error.strerror})") from None
                self.pending.pop(0)
            self.committed = True


def write_atomic(path, data):
    """Write text or bytes to a temporary name beside path, then rename."""
    with Staging() as staging:
        staging.write(path, data)
        staging.commit()
