import math
import re
from pathlib import Path

import numpy as np
import pytest

from towpath.sizing import benches
from towpath.sizing.benches import BENCH_FIGURES, BenchError, bench_deck, read_figures, run_bench, run_benches
from towpath.sizing.corners import load_corners
from towpath.sizing.stability import mu
from towpath.spice.figures import FigureError

CASES = Path(__file__).resolve().parent / "cases"
ROLLOFF = CASES / "bench_rolloff.sp"
FLAT = CASES / "bench_flat.sp"
FEEDBACK = CASES / "bench_feedback.sp"
EDGES = CASES / "bench_edges.sp"

# THE BENCHES' TEST CONDITIONS
Z0 = 50.0
BLOCK = 1e-9  # F, each port's DC block
LEAD_L = 1e-9  # H, the supply lead
LEAD_R = 0.1  # ohm

# bench_rolloff.sp
R_IN = 100.0
R_OUT = 200.0
GM_POLE = 1e-3
R_POLE = 1e3
C_POLE = 31.831e-15
GM_OUT = 75e-3
R_DD = 119.9

# bench_feedback.sp
FB_R_IN = 100.0
FB_R_F = 1e3
FB_GM = 50e-3
FB_C_OUT = 0.2e-12
FB_R_OUT = 100.0

# bench_edges.sp
EDGE_L_IN = 3e-9
EDGE_R_SHUNT = 100.0
EDGE_R_OUT = 100.0
EDGE_L_OUT = 0.3e-9

# THE SWEEP GRID
BAND_EDGES = (0.05e9, 0.1e9, 1e9, 8e9, 60e9)
COARSEST_STEP = 10e6  # Hz
COARSEST_RATIO = 10 ** (1 / 1000) - 1  # the step of 1000 points a decade
_SWEEP = re.compile(r"^\s*\.?ac\b.*$", re.IGNORECASE | re.MULTILINE)
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

LOG = """s21_1g_db           =  1.187086e+01
bw3db_ghz           =  5.184291e+00
s11_worst_db        =  -9.538516e+00 at=  1.000000e+08
s22_worst_db        =  -4.436662e+00 at=  1.000000e+08
s21_max_db          =  1.203880e+01 at=  1.000000e+08
s21_min_db          =  6.526698e+00 at=  8.000000e+09
flatness_db = 2.756051e+00
mu_min              =  1.666427e+00 at=  5.000000e+07
"""


@pytest.fixture(scope="module")
def tt():
    return next(c for c in load_corners() if c.name == "tt")


@pytest.fixture(scope="module")
def rolloff(tt, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rolloff")
    return run_bench("sparam", tt, ROLLOFF, folder) | run_bench("dc", tt, ROLLOFF, folder)


def _db(value):
    return 20 * math.log10(abs(value))


def _block_impedance(frequency):
    return 1 / (2j * math.pi * frequency * BLOCK)


def _reflection(impedance, frequency):
    """A port's reflection through its DC block into a one-port load."""
    z = impedance + _block_impedance(frequency)
    return (z - Z0) / (z + Z0)


# STABILITY FACTOR
# S11 = 0.5j, S22 = 0.5, S12 = 0.1 and S21 = x give S22 - Δ·conj(S11) = 0.375 - 0.05j·x, so
# mu = 0.75 / (|0.375 - 0.05j·x| + 0.1·x), which crosses 1 at x = 3.386.
@pytest.mark.parametrize("x, stable", [(3.3, True), (3.5, False)])
def test_mu_against_hand_value(x, stable):
    hand = 0.75 / (math.hypot(0.375, 0.05 * x) + 0.1 * x)
    value = mu(0.5j, 0.1, x, 0.5)
    assert isinstance(value, float)
    assert value == pytest.approx(hand, rel=1e-12)
    assert (value > 1) == stable


def test_mu_of_arrays():
    x = np.array([3.3, 3.5])
    values = mu(np.full(2, 0.5j), np.full(2, 0.1), x, np.full(2, 0.5))
    assert values == pytest.approx(0.75 / (np.hypot(0.375, 0.05 * x) + 0.1 * x), rel=1e-12)


# FIGURES AGAINST HAND CALCULATIONS
def test_s21_at_1g_and_bandwidth_of_one_pole(rolloff):
    # 4/3 V at RFIN, 1 V on the pole at low frequency, 75 mA into 200 ohm || 50 ohm: S21 = 4
    pole = 1 / (2 * math.pi * R_POLE * C_POLE)
    low = 2 * R_IN / (R_IN + Z0) * GM_POLE * R_POLE * GM_OUT * R_OUT * Z0 / (R_OUT + Z0)
    assert low == pytest.approx(4.0)
    at_1g = (1 + (1e9 / pole) ** 2)
    assert rolloff["s21_1g_db"] == pytest.approx(_db(low) - 10 * math.log10(at_1g), abs=1e-3)
    assert rolloff["bw3db_ghz"] == pytest.approx(pole * math.sqrt(at_1g * 10 ** 0.3 - 1) / 1e9, rel=1e-3)


def test_input_and_output_match(rolloff):
    # resistive ports, worst at the band's low end where the DC block adds 1.6 ohm of reactance
    assert rolloff["s11_worst_db"] == pytest.approx(_db(_reflection(R_IN, 0.1e9)), abs=1e-3)
    assert rolloff["s22_worst_db"] == pytest.approx(_db(_reflection(R_OUT, 0.1e9)), abs=1e-3)


def test_flatness_of_one_pole(rolloff):
    pole = 1 / (2 * math.pi * R_POLE * C_POLE)
    drop = 10 * math.log10((1 + (8e9 / pole) ** 2) / (1 + (0.1e9 / pole) ** 2))
    assert rolloff["flatness_db"] == pytest.approx(drop / 2, abs=1e-3)


def test_supply_current(rolloff, tt):
    assert rolloff["idd_ma"] == pytest.approx(tt.vdd / (R_DD + LEAD_R) * 1e3, rel=1e-5)


def _feedback_s(frequency):
    """S of bench_feedback.sp with the supply lead and both DC blocks, from its Y matrix by hand."""
    omega = 2 * np.pi * frequency
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / FB_R_IN + 1 / FB_R_F
    y[:, 0, 1] = -1 / FB_R_F
    y[:, 1, 0] = -FB_GM - 1 / FB_R_F
    y[:, 1, 1] = 1 / FB_R_F + 1j * omega * FB_C_OUT + 1 / (FB_R_OUT + LEAD_R + 1j * omega * LEAD_L)
    z = np.linalg.inv(y) + np.eye(2) * _block_impedance(frequency)[:, None, None]
    return (z - Z0 * np.eye(2)) @ np.linalg.inv(z + Z0 * np.eye(2))


def test_least_mu_with_feedback(tt, tmp_path):
    frequency = 0.05e9 * 10 ** np.linspace(0, math.log10(1200), 20001)
    s = _feedback_s(frequency)
    hand = mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]).min()
    swapped = mu(s[:, 1, 1], s[:, 1, 0], s[:, 0, 1], s[:, 0, 0]).min()
    assert hand < 1 and abs(swapped - hand) > 0.5
    assert run_bench("sparam", tt, FEEDBACK, tmp_path)["mu_min"] == pytest.approx(hand, rel=1e-4)


def _edges_s(frequency):
    """S of bench_edges.sp with both DC blocks, from the Z matrix of its T by hand."""
    omega = 2 * np.pi * frequency
    z11 = _block_impedance(frequency) + 1j * omega * EDGE_L_IN + EDGE_R_SHUNT
    z22 = _block_impedance(frequency) + EDGE_R_OUT + 1j * omega * EDGE_L_OUT + EDGE_R_SHUNT
    z21 = EDGE_R_SHUNT
    determinant = (z11 + Z0) * (z22 + Z0) - z21 ** 2
    s11 = ((z11 - Z0) * (z22 + Z0) - z21 ** 2) / determinant
    s22 = ((z11 + Z0) * (z22 - Z0) - z21 ** 2) / determinant
    s21 = 2 * Z0 * z21 / determinant
    return s11, s21, s21, s22


def test_match_and_mu_are_read_at_the_band_edges(tt, tmp_path):
    # S11 rises over the whole band and mu is least at 60 GHz. The nearest points of a sweep of 1000 a decade,
    # 7.9818 and 59.862 GHz, read further from the edge values than the tolerances.
    frequency = np.linspace(0.05e9, 60e9, 59951)
    s = _edges_s(frequency)
    band = (frequency >= 0.1e9) & (frequency <= 8e9)
    assert np.all(np.diff(np.abs(s[0][band])) > 0)
    assert np.argmin(mu(*s)) == len(frequency) - 1
    s11_edge, s11_near = (_db(_edges_s(f)[0]) for f in (8e9, 7.981779e9))
    mu_edge, mu_near = (mu(*_edges_s(f)) for f in (60e9, 59.862e9))
    assert s11_edge - s11_near > 1e-3 and mu_near - mu_edge > 1e-4

    figures = run_bench("sparam", tt, EDGES, tmp_path)
    assert figures["s11_worst_db"] == pytest.approx(s11_edge, abs=1e-3)
    assert figures["mu_min"] == pytest.approx(mu_edge, abs=1e-4)
    log = (tmp_path / "sparam/tt/ngspice.log").read_text()
    assert re.search(r"^s11_worst_db\s*=\s*\S+\s+at=\s*8\.000000e\+09\s*$", log, re.MULTILINE)
    assert re.search(r"^mu_min\s*=\s*\S+\s+at=\s*6\.000000e\+10\s*$", log, re.MULTILINE)


def test_s21_that_never_falls_3db_fails_the_run(tt, tmp_path):
    # ngspice's failed measure is an error, so no bandwidth is made up
    with pytest.raises(BenchError, match="bw3db_ghz"):
        run_bench("sparam", tt, FLAT, tmp_path)


# THE SWEEP GRID
def _spice_number(word):
    match = _NUMBER.fullmatch(word)
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1)


def sweep_grid(text):
    """The frequencies of a deck's ac sweeps, which must all be the same."""
    grids = []
    for line in _SWEEP.findall(text):
        words = line.split()
        kind = words[1].lower() if len(words) > 1 else ""
        if len(words) != 5 or kind not in ("lin", "dec", "oct") or not words[2].isdigit():
            raise ValueError(f"unparsed sweep: {line.strip()!r}")
        count = int(words[2])
        start, stop = (_spice_number(word) for word in words[3:])
        if count < (2 if kind == "lin" else 1) or not 0 < start < stop:
            raise ValueError(f"empty sweep: {line.strip()!r}")
        if kind == "lin":
            grids.append(start + (stop - start) / (count - 1) * np.arange(count))
        else:
            ratio = (10 if kind == "dec" else 2) ** (1 / count)
            steps = math.floor(math.log(stop / start) / math.log(ratio) + 1e-9)
            grids.append(start * ratio ** np.arange(steps + 1))
    if not grids:
        raise ValueError("no ac sweep")
    if any(len(grid) != len(grids[0]) or not np.allclose(grid, grids[0], rtol=1e-12, atol=0) for grid in grids):
        raise ValueError("the ac sweeps differ")
    return grids[0]


def grid_faults(grid):
    """The band edges that are no point of the grid, and the first step coarser than the limit."""
    faults = [f"no point at {edge / 1e9:g} GHz" for edge in BAND_EDGES if np.abs(grid - edge).min() > 1e-9 * edge]
    steps = np.diff(grid)
    coarse = np.flatnonzero(steps > np.maximum(COARSEST_STEP, COARSEST_RATIO * grid[:-1]) * (1 + 1e-9))
    if coarse.size:
        faults.append(f"a step of {steps[coarse[0]] / 1e6:.6g} MHz at {grid[coarse[0]] / 1e9:.6g} GHz")
    return faults


def _with_sweep(line):
    return _SWEEP.sub(lambda _: line, (benches.BENCHES / "sparam.sp").read_text())


def test_bench_sweeps_hold_the_band_edges():
    grid = sweep_grid((benches.BENCHES / "sparam.sp").read_text())
    assert grid_faults(grid) == []


@pytest.mark.parametrize("sweep, faults", [
    ("ac lin 11991 0.05g 60g", []),
    ("ac dec 1000 0.05g 60g", ["no point at 0.1 GHz", "no point at 1 GHz", "no point at 8 GHz", "no point at 60 GHz"]),
    ("ac lin 5996 0.05g 60.001g", ["no point at 0.1 GHz", "no point at 1 GHz", "no point at 8 GHz",
                                   "no point at 60 GHz", "a step of 10.0002 MHz at 0.05 GHz"]),
    ("ac lin 5995 0.05g 60g", ["no point at 0.1 GHz", "no point at 1 GHz", "no point at 8 GHz",
                               "a step of 10.0017 MHz at 0.05 GHz"]),
    ("ac lin 4797 50meg 60ghz", ["a step of 12.5 MHz at 0.05 GHz"]),
    ("ac lin 1200 0.05g 60g", ["a step of 50 MHz at 0.05 GHz"]),
])
def test_sweep_faults_are_found(sweep, faults):
    assert grid_faults(sweep_grid(_with_sweep(sweep))) == faults


@pytest.mark.parametrize("sweep, reason", [
    ("ac lin 59x6 0.05g 60g", "unparsed"),
    ("ac lin 5996 0.05g", "unparsed"),
    ("ac log 5996 0.05g 60g", "unparsed"),
    ("ac lin 5996 0.05g 60q9", "not a number"),
    ("ac lin 5996 60g 0.05g", "empty"),
    ("* no sweep", "no ac sweep"),
])
def test_garbled_or_missing_sweep_fails(sweep, reason):
    with pytest.raises(ValueError, match=reason):
        sweep_grid(_with_sweep(sweep))


def test_sweeps_that_differ_fail():
    text = (benches.BENCHES / "sparam.sp").read_text()
    first = _SWEEP.search(text)
    with pytest.raises(ValueError, match="differ"):
        sweep_grid(text[:first.start()] + "ac lin 5995 0.05g 60g" + text[first.end():])


# READING NGSPICE'S OUTPUT
def test_output_is_read():
    figures = read_figures("sparam", LOG)
    assert set(figures) == set(BENCH_FIGURES["sparam"])
    assert figures["mu_min"] == pytest.approx(1.666427)


def test_missing_output_fails():
    with pytest.raises(FigureError):
        read_figures("sparam", "")


def test_truncated_output_fails():
    with pytest.raises(FigureError, match="missing"):
        read_figures("sparam", LOG[: LOG.index("flatness_db")])


def test_garbled_output_fails():
    with pytest.raises(FigureError):
        read_figures("sparam", LOG.replace("5.184291e+00", "5.18429x"))


# THE RUNNER
def test_deck_is_title_corner_netlist_and_bench(tt):
    lines = bench_deck("dc", tt, ROLLOFF, "/kit").splitlines()
    assert lines[0] == (benches.BENCHES / "dc.sp").read_text().splitlines()[0]
    assert lines[1].startswith("* tt:")
    header = len(tt.header("/kit").splitlines())
    assert lines[1 + header] == f".include {ROLLOFF}"
    assert lines[2 + header] == f".include {benches.SPIRAL_MODEL}"
    assert "Xdut RFIN RFOUT VDD 0 da4" in lines


def test_bench_with_its_own_temperature_is_refused(tt, tmp_path, monkeypatch):
    (tmp_path / "dc.sp").write_text("title\n.temp 27\n.end\n")
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(BenchError, match="temp"):
        bench_deck("dc", tt, ROLLOFF, "/kit")


def test_missing_netlist_fails(tt, tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run_bench("sparam", tt, tmp_path / "da4.spice", tmp_path)


def test_missing_bench_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(BenchError, match="missing"):
        run_bench("sparam", tt, ROLLOFF, tmp_path)


def test_unknown_bench_fails(tt, tmp_path):
    with pytest.raises(BenchError, match="no bench"):
        run_bench("nobench", tt, ROLLOFF, tmp_path)


def test_parallel_runs_match_single_runs(rolloff, tt, tmp_path):
    corners = {c.name: c for c in load_corners()}
    jobs = [("sparam", tt, ROLLOFF), ("dc", tt, ROLLOFF), ("dc", corners["slow_hot"], ROLLOFF)]
    results = run_benches(jobs, tmp_path)
    assert results["sparam", "tt"] == pytest.approx({k: rolloff[k] for k in BENCH_FIGURES["sparam"]})
    assert results["dc", "slow_hot"]["idd_ma"] == pytest.approx(corners["slow_hot"].vdd / (R_DD + LEAD_R) * 1e3,
                                                                 rel=1e-5)
    assert (tmp_path / "dc/slow_hot/ngspice.log").is_file()


def test_parallel_runs_report_every_failure(tt, tmp_path):
    with pytest.raises(BenchError, match="1 of 2") as error:
        run_benches([("sparam", tt, FLAT), ("dc", tt, FLAT)], tmp_path)
    assert "bw3db_ghz" in str(error.value)


def test_two_runs_in_one_folder_are_refused(tt, tmp_path):
    with pytest.raises(BenchError, match="two runs"):
        run_benches([("dc", tt, ROLLOFF), ("dc", tt, FLAT)], tmp_path)


# KICKED TRANSIENT
def test_kick_decay_of_a_tank_against_its_envelope(tt, tmp_path):
    # a parallel tank of 1 kohm, 1 nH and 1 pF rings at 5 GHz inside exp(-t/(2RC)), 2RC = 2 ns, so the peak to
    # peak ringing 9 ns after the kick window opens at 1.1 ns is exp(-7.9/2) = 0.0193 of the first
    figures = run_bench("kick", tt, CASES / "bench_kick_tank.sp", tmp_path)
    assert figures["kick_growth"] == pytest.approx(math.exp(-7.9 / 2), rel=0.15)
    # 0.1 mA for about 25 ps puts 2.5 fC on 1 pF, so the first swing is about 2.5 mV each way
    assert figures["ring_early_v"] == pytest.approx(5e-3, rel=0.3)


def test_bandwidth_is_read_above_1g_only(tt, tmp_path):
    # The notch at 0.5 GHz takes S21 more than 3 dB below its 1 GHz value there, and the bench must read the
    # fall above 1 GHz, where the pole node's impedance drops to 0.708 of its value at 1 GHz.
    def pole_node(frequency):
        w = 2 * math.pi * frequency
        notch = 300 + 1j * w * 100e-9 + 1 / (1j * w * 1.01321e-12)
        return abs(1 / (1 / R_POLE + 1j * w * C_POLE + 1 / notch))

    frequency = np.linspace(0.3e9, 20e9, 200001)
    level = np.array([pole_node(f) for f in frequency]) / pole_node(1e9)
    assert level[frequency < 1e9].min() < 10 ** (-3 / 20)
    above = (frequency > 1e9) & (level < 10 ** (-3 / 20))
    hand = frequency[above][0]
    figures = run_bench("sparam", tt, CASES / "bench_dip.sp", tmp_path)
    assert figures["bw3db_ghz"] == pytest.approx(hand / 1e9, rel=0.01)
