"""Gmin fallbacks of a DC sweep, counted in its ngspice log."""

import re
from pathlib import Path

from lirladder.linearity import CODES

# every homotopy that ngspice starts when Newton fails from the previous point; source stepping
# only follows a failed gmin stepping, so it counts as one more fallback
START = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping")
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


class LogError(ValueError):
    """A log that is missing or holds no finished sweep."""


def count(path, rows=CODES):
    """Fallbacks in the ngspice log of one DC sweep of the given number of points."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None

    finished = [int(match.group(1)) for match in ROWS.finditer(text)]
    if finished != [rows]:
        found = ", ".join(map(str, finished)) or "none"
        raise LogError(f"{path} should hold one finished sweep of {rows} points, and holds {found}")
    return sum(1 for line in text.splitlines() if START.search(line))

