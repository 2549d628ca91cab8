import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class NetworkError(ValueError):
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


def where(path, line_number=None):
    return f"{path}:{line_number}" if line_number is not None else f"{path}"


def number(word, path, line_number):
    """A finite float, refusing the words Python's float() would let through (nan, inf, 1_0)."""
    if _NON_FINITE.fullmatch(word):
        raise NetworkError(f"{where(path, line_number)}: non-finite value {word!r}")
    if not _NUMBER.fullmatch(word):
        raise NetworkError(f"{where(path, line_number)}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise NetworkError(f"{where(path, line_number)}: non-finite value {word!r}")
    return value


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    try:
        return path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetworkError(f"{path}: cannot be read ({error})") from None


def check_rows(path, frequencies, s, line_numbers, last_line):
    """At least two rows, finite values and a strictly rising frequency, each fault named by its line."""
    if len(frequencies) < 2:
        raise NetworkError(f"{where(path, last_line)}: too few data rows ({len(frequencies)}), at least 2 needed")
    for k in range(len(frequencies)):
        if not (math.isfinite(frequencies[k]) and np.all(np.isfinite(s[k]))):
            raise NetworkError(f"{where(path, line_numbers[k])}: non-finite value in the row")
        if k and frequencies[k] <= frequencies[k - 1]:
            raise NetworkError(
                f"{where(path, line_numbers[k])}: frequency {frequencies[k]:g} Hz does not increase "
                f"on {frequencies[k - 1]:g} Hz"
            )
