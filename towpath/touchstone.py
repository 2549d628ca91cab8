import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
PARAMETERS = ("s", "y", "z", "h", "g")
FORMATS = ("ri", "ma", "db")
PORTS_BY_EXTENSION = {".s1p": 1, ".s2p": 2}

# Touchstone 1 defaults for a field left out of the option line
DEFAULT_UNIT = "ghz"
DEFAULT_FORMAT = "ma"
DEFAULT_Z0 = 50.0

WRDATA_HEADER = ["frequency"] + [name for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") for _ in range(2)]

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class TouchstoneError(ValueError):
    pass


@dataclass
class Network:
    freq_hz: np.ndarray  # (N,)
    s: np.ndarray  # (N, p, p) complex
    z0: float = 50.0
    source: str = ""

    @property
    def ports(self):
        return self.s.shape[1]


# NUMBERS
def _where(path, line_number=None):
    return f"{path}:{line_number}" if line_number is not None else f"{path}"


def _number(word, path, line_number):
    """A finite float, refusing the words Python's float() would let through (nan, inf, 1_0)."""
    if _NON_FINITE.fullmatch(word):
        raise TouchstoneError(f"{_where(path, line_number)}: non-finite value {word!r}")
    if not _NUMBER.fullmatch(word):
        raise TouchstoneError(f"{_where(path, line_number)}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise TouchstoneError(f"{_where(path, line_number)}: non-finite value {word!r}")
    return value


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    try:
        return path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot be read ({error})") from None


def _check_rows(path, frequencies, line_numbers, last_line):
    if len(frequencies) < 2:
        raise TouchstoneError(f"{_where(path, last_line)}: too few data rows ({len(frequencies)}), at least 2 needed")
    for k in range(1, len(frequencies)):
        if frequencies[k] <= frequencies[k - 1]:
            raise TouchstoneError(
                f"{_where(path, line_numbers[k])}: frequency {frequencies[k]:g} Hz does not increase "
                f"on {frequencies[k - 1]:g} Hz"
            )


# TOUCHSTONE 1
def parse_options(text, path="", line_number=None):
    """Frequency multiplier, format and reference impedance of an option line, S parameters only."""
    words = text.lower().split()
    if not words or words[0] != "#":
        raise TouchstoneError(f"{_where(path, line_number)}: not an option line")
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
                raise TouchstoneError(f"{_where(path, line_number)}: option R without a reference impedance")
            k += 1
            z0 = _number(words[k], path, line_number)
            if z0 <= 0:
                raise TouchstoneError(f"{_where(path, line_number)}: reference impedance {z0:g} is not positive")
        else:
            raise TouchstoneError(f"{_where(path, line_number)}: unknown or repeated option {word!r}")
        k += 1
    if parameter not in (None, "s"):
        raise TouchstoneError(f"{_where(path, line_number)}: {parameter.upper()} parameters, only S is read")
    unit = unit or DEFAULT_UNIT
    return FREQUENCY_UNITS[unit], form or DEFAULT_FORMAT, DEFAULT_Z0 if z0 is None else z0


def _complex(first, second, form):
    if form == "ri":
        return complex(first, second)
    magnitude = 10 ** (first / 20) if form == "db" else first
    angle = math.radians(second)
    return complex(magnitude * math.cos(angle), magnitude * math.sin(angle))


def read_touchstone(path):
    """A Touchstone 1 one-port or two-port, one record a line."""
    path = Path(path)
    ports = PORTS_BY_EXTENSION.get(path.suffix.lower())
    if ports is None:
        raise TouchstoneError(f"{path}: extension {path.suffix!r} is not .s1p or .s2p")
    lines = _read_lines(path)
    columns = 1 + 2 * ports * ports

    options = None
    frequencies, records, line_numbers = [], [], []
    for line_number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            # Touchstone 1 ignores every option line after the first
            if options is None:
                options = parse_options(text, path, line_number)
            continue
        if options is None:
            raise TouchstoneError(f"{_where(path, line_number)}: data before the option line")
        words = text.split()
        if len(words) != columns:
            raise TouchstoneError(
                f"{_where(path, line_number)}: {len(words)} columns, a {ports}-port record has {columns}"
            )
        values = [_number(word, path, line_number) for word in words]
        multiplier, form, _ = options
        frequencies.append(values[0] * multiplier)
        records.append([_complex(values[j], values[j + 1], form) for j in range(1, columns, 2)])
        line_numbers.append(line_number)

    if options is None:
        raise TouchstoneError(f"{path}: no option line")
    _check_rows(path, frequencies, line_numbers, len(lines))

    # two-port records run S11, S21, S12, S22
    s = np.array(records, dtype=complex)
    if ports == 2:
        s = s[:, [0, 2, 1, 3]]
    return Network(np.array(frequencies), s.reshape(-1, ports, ports), z0=options[2], source=str(path))


# NGSPICE WRDATA
def read_wrdata(path, z0=50.0):
    """Two-port S parameters written by wrdata with wr_singlescale and wr_vecnames, real and imaginary columns."""
    path = Path(path)
    lines = _read_lines(path)
    header = None
    frequencies, records, line_numbers = [], [], []
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if header is None:
            if words != WRDATA_HEADER:
                raise TouchstoneError(
                    f"{_where(path, line_number)}: header {' '.join(words)!r} is not {' '.join(WRDATA_HEADER)!r}"
                )
            header = line_number
            continue
        if len(words) != len(WRDATA_HEADER):
            raise TouchstoneError(
                f"{_where(path, line_number)}: {len(words)} columns, the header has {len(WRDATA_HEADER)}"
            )
        values = [_number(word, path, line_number) for word in words]
        frequencies.append(values[0])
        records.append([complex(values[j], values[j + 1]) for j in range(1, len(values), 2)])
        line_numbers.append(line_number)

    if header is None:
        raise TouchstoneError(f"{path}: no wrdata header")
    _check_rows(path, frequencies, line_numbers, len(lines))

    # columns run s_1_1, s_2_1, s_1_2, s_2_2
    s = np.array(records, dtype=complex)[:, [0, 2, 1, 3]]
    return Network(np.array(frequencies), s.reshape(-1, 2, 2), z0=z0, source=str(path))
