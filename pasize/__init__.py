# ==============================================================================
# __init__.py    pasize package
# ==============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class PasizeError(Exception):
    """Bad input or a failed step, with a message naming the file and key."""
