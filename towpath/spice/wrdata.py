from pathlib import Path

import numpy as np

from towpath.spice.network import Network, NetworkError, check_rows, number, read_lines, where

HEADER = ["frequency"] + [name for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") for _ in range(2)]


def read_wrdata(path, z0=50.0):
    """Two-port S parameters written by wrdata with wr_singlescale and wr_vecnames, real and imaginary columns."""
    path = Path(path)
    lines = read_lines(path)
    header = None
    frequencies, records, line_numbers = [], [], []
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if header is None:
            if words != HEADER:
                raise NetworkError(f"{where(path, line_number)}: header {' '.join(words)!r} is not {' '.join(HEADER)!r}")
            header = line_number
            continue
        if len(words) != len(HEADER):
            raise NetworkError(f"{where(path, line_number)}: {len(words)} columns, the header has {len(HEADER)}")
        values = [number(word, path, line_number) for word in words]
        frequencies.append(values[0])
        records.append([complex(values[j], values[j + 1]) for j in range(1, len(values), 2)])
        line_numbers.append(line_number)
    if header is None:
        raise NetworkError(f"{path}: no wrdata header")

    # columns run s_1_1, s_2_1, s_1_2, s_2_2
    s = np.array(records, dtype=complex).reshape(-1, 4)[:, [0, 2, 1, 3]].reshape(-1, 2, 2)
    check_rows(path, frequencies, s, line_numbers, len(lines))
    return Network(np.array(frequencies), s, z0=z0, source=str(path))
