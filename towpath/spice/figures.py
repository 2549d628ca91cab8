import math
import re

_FIGURE_START = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")


class FigureError(RuntimeError):
    pass


def parse_figures(text, names):
    """Figures printed as `name = value` by meas or print, for exactly the names asked for."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        start = _FIGURE_START.match(line)
        if not start or start.group(1) not in wanted:
            continue
        name = start.group(1)
        match = _FIGURE_LINE.match(line)
        if not match:
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"garbled value for {name}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not a finite number: {line.strip()!r}")
        if name in found and found[name] != value:
            raise FigureError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"missing figures: {', '.join(missing)}")
    return found
