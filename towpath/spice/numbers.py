import math
import re

# SCALE SUFFIXES
# ngspice reads a suffix case-blind, and "meg" must be tried before "m" (milli).
EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
_NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)\s*", re.IGNORECASE)

# Written suffixes, largest first
_WRITTEN = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
            (1e-15, "f"))


def spice_number(text, unit="", exponent=0):
    """A SPICE number such as '2u', '1.5meg', '0.8nH' or '1e-9' as a float in SI units, or in units of
    10**exponent of them. Letters after the scale are taken as a unit and must be `unit` (case-blind) when one
    is given, and nothing otherwise."""
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise ValueError(f"{text!r} is not a SPICE number")
    if isinstance(text, (int, float)):
        value = float(text) * 10.0 ** -exponent
    else:
        match = _NUMBER.fullmatch(text)
        if not match or match.group(3).lower() not in ("", unit.lower()):
            raise ValueError(f"{text!r} is not a SPICE number")
        # one power of ten for scale and unit, so that 2u read in um is exactly 2
        value = float(match.group(1)) * 10.0 ** (EXPONENTS[(match.group(2) or "").lower()] - exponent)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def spice_text(value):
    """A number written with the largest SPICE suffix that leaves at least 1 before it, to 6 digits."""
    if not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    if value == 0:
        return "0"
    for scale, suffix in _WRITTEN:
        if abs(value) >= scale * 0.999999:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"
