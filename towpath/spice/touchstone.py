import io
import warnings
from pathlib import Path

import numpy as np
import skrf

from towpath.spice.network import Network, NetworkError, check_rows, number, read_lines, where

FREQUENCY_UNITS = ("hz", "khz", "mhz", "ghz")
PARAMETERS = ("s", "y", "z", "h", "g")
FORMATS = ("ri", "ma", "db")
PORTS_BY_EXTENSION = {".s1p": 1, ".s2p": 2}

# Touchstone 1 defaults for a field left out of the option line
DEFAULT_UNIT = "ghz"
DEFAULT_FORMAT = "ma"
DEFAULT_Z0 = 50.0


# OPTION LINE
def parse_options(text, path="", line_number=None):
    """Frequency unit, format and reference impedance of an option line, S parameters only."""
    words = text.lower().split()
    if not words or words[0] != "#":
        raise NetworkError(f"{where(path, line_number)}: not an option line")
    unit = parameter = form = z0 = None
    k = 1
    while k < len(words):
        word = words[k]
        if word in FREQUENCY_UNITS and unit is None:
            unit = word
        elif word in PARAMETERS and parameter is None:
            parameter = word
        elif word in FORMATS and form is None:
            form = word
        elif word == "r" and z0 is None:
            if k + 1 == len(words):
                raise NetworkError(f"{where(path, line_number)}: option R without a reference impedance")
            k += 1
            z0 = number(words[k], path, line_number)
            if z0 <= 0:
                raise NetworkError(f"{where(path, line_number)}: reference impedance {z0:g} is not positive")
        else:
            raise NetworkError(f"{where(path, line_number)}: unknown or repeated option {word!r}")
        k += 1
    if parameter not in (None, "s"):
        raise NetworkError(f"{where(path, line_number)}: {parameter.upper()} parameters, only S is read")
    return unit or DEFAULT_UNIT, form or DEFAULT_FORMAT, DEFAULT_Z0 if z0 is None else z0


# TOUCHSTONE 1
def read_touchstone(path):
    """A Touchstone 1 one-port or two-port, one record a line, read by scikit-rf."""
    path = Path(path)
    ports = PORTS_BY_EXTENSION.get(path.suffix.lower())
    if ports is None:
        raise NetworkError(f"{path}: extension {path.suffix!r} is not .s1p or .s2p")
    lines = read_lines(path)
    columns = 1 + 2 * ports * ports

    # record layout
    options = None
    data_lines = []
    for line_number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            # Touchstone 1 ignores every option line after the first
            if options is None:
                options = parse_options(text, path, line_number)
                lines[line_number - 1] = ""
            continue
        if options is None:
            raise NetworkError(f"{where(path, line_number)}: data before the option line")
        words = text.split()
        if len(words) != columns:
            raise NetworkError(f"{where(path, line_number)}: {len(words)} columns, a {ports}-port record has {columns}")
        data_lines.append(line_number)
    if options is None:
        raise NetworkError(f"{path}: no option line")

    # scikit-rf takes the option line's fields by position, so it gets them in the standard order
    unit, form, z0 = options
    lines.insert(0, f"# {unit} s {form} r {z0!r}")
    stream = io.StringIO("\n".join(lines) + "\n")
    stream.name = path.name
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            touchstone = skrf.io.Touchstone(stream)
            frequencies, s = touchstone.get_sparameter_arrays()
    except (ValueError, IndexError, Warning) as error:
        raise NetworkError(f"{path}: {error}") from None
    if len(frequencies) != len(data_lines):
        raise NetworkError(f"{path}: {len(frequencies)} records read from {len(data_lines)} data lines")
    check_rows(path, frequencies, s, data_lines, len(lines) - 1)
    return Network(np.array(frequencies, dtype=float), np.array(s, dtype=complex), z0=z0, source=str(path))
