# ==============================================================================
# bench.py    what the project's own benches share: their error, the settings
#             that signoff passes them and the error lines of an ngspice log
# ==============================================================================

import os
import re

# Lines of an ngspice log that mean the run cannot be judged, even where
# ngspice exits with status 0
ERROR_LINE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|"
                        r"undefined parameter|too (few|many) parameters|timestep too small")
NUMBER     = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    """The bench could not produce a figure or a judgement."""


def setting(name):
    """An environment setting that signoff passes to a bench."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set; signoff runs this bench")
    return value


def first_error(log):
    """The first line of an ngspice log that ERROR_LINE finds, or None."""
    return next((line.strip() for line in log.splitlines() if ERROR_LINE.search(line)), None)
