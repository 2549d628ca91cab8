import math
from pathlib import Path

import pytest

from towpath.sizing import noise
from towpath.sizing.benches import BenchError, read_figures, run_bench
from towpath.sizing.corners import load_corners
from towpath.sizing.survey import spiceinit
from towpath.spice.runner import run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import load_tech

CASES = Path(__file__).resolve().parent / "cases"

# THE BENCHES' TEST CONDITIONS
Z0 = 50.0
BLOCK = 1e-9  # F, each port's DC block
LEAD_L = 1e-9  # H, the supply lead
LEAD_R = 0.1  # ohm
T0 = 290.0

# noise_pad.sp
PAD_LOSS = 4.0

# noise_amplifier.sp
AMP_R_IN = 50.0
AMP_GM = 0.1
AMP_R_OUT = 50.0

# supply_divider.sp
TOP_OUT, BOTTOM_OUT = 150.0, 100.0
TOP_IN, BOTTOM_IN = 50.0, 50.0
C_VDD = 1e-9

NOISE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  2.00000e+09
No. of Data Rows : 1
nf_2g_db = 4.084196e+00
"""
SUPPLY_LOG = """ Reference value :  1.00000e+08
No. of Data Rows : 1
vdd_rejection_db = 8.031595e+00
"""


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_corners()}


def _kelvin(corner):
    return corner.temp + 273.15


def _db(value):
    return 10 * math.log10(value)


# NOISE BENCH AGAINST HAND CALCULATIONS
@pytest.mark.parametrize("name", ["tt", "slow_hot"])
def test_noise_figure_of_a_matched_pad(corners, name, tmp_path):
    # A matched pad at T with its source at 290 K has F = 1 + (L - 1)·T/290, which at slow_hot is 1.1 dB
    # above the 6.02 dB of a source at the pad's own temperature.
    corner = corners[name]
    hand = _db(1 + (PAD_LOSS - 1) * _kelvin(corner) / T0)
    figures = run_bench("noise", corner, CASES / "noise_pad.sp", tmp_path)
    assert figures["nf_2g_db"] == pytest.approx(hand, abs=1e-3)


def test_noise_figure_of_an_amplifier_leaves_the_load_out(corners, tmp_path):
    # Rin, seen across the source, adds Rs/Rin·T/T0, and Rout adds (Rs + Rin)²/(Rout·Rs·Rin²·gm²)·T/T0 =
    # 0.16·T/T0. The load's own noise would add as much again as Rout, 0.3 dB.
    heat = _kelvin(corners["tt"]) / T0
    rout_share = (Z0 + AMP_R_IN) ** 2 / (AMP_R_OUT * Z0 * AMP_R_IN**2 * AMP_GM**2)
    hand = _db(1 + heat * (Z0 / AMP_R_IN + rout_share))
    with_load = _db(1 + heat * (Z0 / AMP_R_IN + 2 * rout_share))
    assert with_load - hand > 0.3
    figures = run_bench("noise", corners["tt"], CASES / "noise_amplifier.sp", tmp_path)
    assert figures["nf_2g_db"] == pytest.approx(hand, abs=2e-3)


def test_amplifier_turned_round_has_no_gain(corners, tmp_path):
    # With the ports of the bench swapped, the amplifier case reads this way.
    figures = run_bench("noise", corners["tt"], CASES / "noise_reversed.sp", tmp_path)
    assert figures["nf_2g_db"] > 100


# SUPPLY BENCH AGAINST A HAND CALCULATION
def _parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def test_supply_rejection_of_two_dividers(corners, tmp_path):
    # Each divider's bottom sees its port's 50 ohm through the DC block. 1 nF across VDD lifts the pin 4.3 dB
    # above the source at 100 MHz, so a reading against the source, or of RFIN, is off by more than 1 dB.
    omega = 2 * math.pi * 0.1e9
    port = Z0 + 1 / (1j * omega * BLOCK)
    bottom_out = _parallel(BOTTOM_OUT, port)
    bottom_in = _parallel(BOTTOM_IN, port)
    to_out = bottom_out / (TOP_OUT + bottom_out)
    to_in = bottom_in / (TOP_IN + bottom_in)
    pin = _parallel(1 / (1j * omega * C_VDD), TOP_OUT + bottom_out, TOP_IN + bottom_in)
    at_pin = pin / (LEAD_R + 1j * omega * LEAD_L + pin)
    hand = -20 * math.log10(abs(to_out))
    assert abs(-20 * math.log10(abs(to_out * at_pin)) - hand) > 1
    assert abs(-20 * math.log10(abs(to_in)) - hand) > 1
    figures = run_bench("supply", corners["tt"], CASES / "supply_divider.sp", tmp_path)
    assert figures["vdd_rejection_db"] == pytest.approx(hand, abs=1e-3)


def test_supply_without_a_path_to_rfout_fails(corners, tmp_path):
    # The pad has no path from VDD to RFOUT, and ngspice's db of zero is an error, not a rejection.
    with pytest.raises(BenchError, match="db"):
        run_bench("supply", corners["tt"], CASES / "noise_pad.sp", tmp_path)


# READING NGSPICE'S OUTPUT
@pytest.mark.parametrize("bench, log, name, value", [("noise", NOISE_LOG, "nf_2g_db", 4.084196),
                                                     ("supply", SUPPLY_LOG, "vdd_rejection_db", 8.031595)])
def test_output_is_read(bench, log, name, value):
    assert read_figures(bench, log) == pytest.approx({name: value})


@pytest.mark.parametrize("bench", ["noise", "supply"])
def test_missing_output_fails(bench):
    with pytest.raises(FigureError):
        read_figures(bench, "")


@pytest.mark.parametrize("bench, log, name", [("noise", NOISE_LOG, "nf_2g_db"),
                                              ("supply", SUPPLY_LOG, "vdd_rejection_db")])
def test_truncated_output_fails(bench, log, name):
    with pytest.raises(FigureError, match="missing"):
        read_figures(bench, log[: log.index(name)])


@pytest.mark.parametrize("bench, log, value", [("noise", NOISE_LOG, "4.084196e+00"),
                                               ("supply", SUPPLY_LOG, "8.031595e+00")])
def test_garbled_output_fails(bench, log, value):
    with pytest.raises(FigureError):
        read_figures(bench, log.replace(value, "4.08x196e+00"))


@pytest.mark.parametrize("bench, log, value", [("noise", NOISE_LOG, "4.084196e+00"),
                                               ("supply", SUPPLY_LOG, "8.031595e+00")])
def test_nan_output_fails(bench, log, value):
    with pytest.raises(FigureError):
        read_figures(bench, log.replace(value, "nan"))


# HAND NOISE TERMS
def test_hand_terms_at_one_point():
    # gm = 40 mS and four cells on 50 ohm lines give a voltage gain of 4 from the gate wave, so against the
    # source's 50·(1/2)²·16 = 200: Rg 50·(1/2)²·16 = 200, the cells 4·gm·25² = 100 and Rd 50·(1/2)² = 12.5,
    # all at 290 K with gamma 1, and at 1 MHz the gate termination's wave reaches every cell in step.
    terms = noise.noise_terms(0.04, 50.0, 50.0, T0 - 273.15, gamma=1.0, frequency=1e6)
    assert terms == pytest.approx({"rg": 1.0, "cells": 0.5, "rd": 0.0625, "drain feed": 0.0}, rel=1e-6)
    assert noise.noise_figure_db(terms) == pytest.approx(_db(2.5625), rel=1e-6)


def test_drain_feed_term_at_one_point():
    # a feed of 20 mS with gamma 1 at the end that Rd = 50 ohm terminates: 0.02·25² = 12.5, the same as Rd's
    # 4kT/Rd = 20 mS, so against the source's 200 it adds 0.0625
    terms = noise.noise_terms(0.04, 50.0, 50.0, T0 - 273.15, feed_gm=0.02, gamma=1.0, frequency=1e6)
    assert terms["drain feed"] == pytest.approx(0.0625, rel=1e-6)
    assert terms["drain feed"] == pytest.approx(terms["rd"], rel=1e-6)


def test_gate_termination_cancels_where_its_wave_turns_through_a_whole_cycle():
    # A section's phase of pi/4 turns the returning wave by pi/2 a cell, and four cells cancel it.
    fc = 20e9
    terms = noise.noise_terms(0.04, 50.0, 50.0, T0 - 273.15, gamma=1.0, frequency=fc * math.sin(math.pi / 8), fc=fc)
    assert terms["rg"] == pytest.approx(0.0, abs=1e-12)
    assert terms["cells"] == pytest.approx(0.5)


def test_hand_terms_scale_with_temperature_and_gm():
    cool = noise.noise_terms(0.04, 50.0, 50.0, T0 - 273.15, gamma=1.0, frequency=1e6)
    hot = noise.noise_terms(0.02, 50.0, 50.0, 400 - 273.15, gamma=1.0, frequency=1e6)
    heat = 400 / T0
    assert hot == pytest.approx({"rg": heat, "cells": heat, "rd": heat * 0.25, "drain feed": 0.0}, rel=1e-6)
    assert hot["cells"] == pytest.approx(2 * heat * cool["cells"])


def test_mismatched_terminations_against_the_wave_picture():
    # Rg = 25 ohm launches 2/3 of its EMF where the source launches 1/2, with half the source's noise power.
    terms = noise.noise_terms(0.04, 25.0, 100.0, T0 - 273.15, gamma=1.0, frequency=1e6)
    assert terms["rg"] == pytest.approx(0.5 * (2 / 3) ** 2 / (1 / 2) ** 2, rel=1e-6)
    assert terms["rd"] == pytest.approx(100 * (1 / 3) ** 2 / 200, rel=1e-6)


@pytest.mark.parametrize("change", [{"gm": 0.0}, {"gm": math.nan}, {"rg": -50.0}, {"rd": math.inf},
                                    {"temp_c": "27"}, {"temp_c": -300.0}, {"stages": 0}, {"stages": True},
                                    {"frequency": 20e9}, {"gamma": 0.0}, {"feed_gm": -0.001},
                                    {"feed_gm": math.nan}, {"feed_gm": "0.004"}])
def test_bad_hand_input_fails(change):
    arguments = {"gm": 0.04, "rg": 50.0, "rd": 50.0, "temp_c": 27.0, **change}
    with pytest.raises(noise.NoiseError):
        noise.noise_terms(**arguments)


def test_gamma_against_the_kit_model(corners, tmp_path):
    kit_root = load_tech("ihp-sg13g2").root
    title, _, rest = (CASES / "noise_channel.sp").read_text().partition("\n")
    (tmp_path / ".spiceinit").write_text(spiceinit(kit_root))
    output = run_ngspice("\n".join([title, corners["tt"].header(kit_root), rest]), tmp_path, 120)
    assert parse_figures(output, ["gamma"])["gamma"] == pytest.approx(noise.GAMMA, rel=0.1)


# NOISE BENCH AGAINST THE HAND TERMS
# cell gm mS, Rd ohm, the drain feed's gm mS
OP = {"tt": (32.8, 50.0, 40.0), "slow_hot": (29.4, 54.8, 38.0), "fast_cold": (35.9, 45.6, 44.0)}


def _figures(corners, ratios):
    """Figures whose F - 1 is the hand value times each corner's ratio."""
    figures = {}
    for name, (gm_ms, rd, feed_gm_ms) in OP.items():
        terms = noise.noise_terms(gm_ms * 1e-3, rd, rd, corners[name].temp, feed_gm_ms * 1e-3)
        figures[name] = {"nf_2g_db": _db(1 + ratios[name] * sum(terms.values())), "cell_gm_ms": gm_ms,
                         "rd_ohm": rd, "feed_gm_ms": feed_gm_ms}
    return figures


@pytest.mark.parametrize("ratio", [1.249, 0.751])
def test_readings_just_inside_the_tolerance_pass(corners, ratio):
    readings = noise.hand_readings(_figures(corners, dict.fromkeys(OP, ratio)), list(corners.values()))
    assert {name: reading[2] for name, reading in readings.items()} == pytest.approx(dict.fromkeys(OP, ratio))


@pytest.mark.parametrize("ratio", [1.251, 0.749])
@pytest.mark.parametrize("bad", ["tt", "fast_cold"])
def test_one_corner_just_outside_the_tolerance_fails(corners, ratio, bad):
    ratios = {name: ratio if name == bad else 1.0 for name in OP}
    with pytest.raises(noise.NoiseError, match=bad):
        noise.hand_readings(_figures(corners, ratios), list(corners.values()))


def test_a_factor_of_two_in_the_excess_noise_fails(corners):
    for ratio in (2.0, 0.5):
        with pytest.raises(noise.NoiseError):
            noise.hand_readings(_figures(corners, dict.fromkeys(OP, ratio)), list(corners.values()))


def test_missing_or_garbled_reading_fails(corners):
    good = _figures(corners, dict.fromkeys(OP, 1.0))
    missing_corner = {name: values for name, values in good.items() if name != "slow_hot"}
    missing_figure = {**good, "tt": {k: v for k, v in good["tt"].items() if k != "cell_gm_ms"}}
    missing_feed = {**good, "tt": {k: v for k, v in good["tt"].items() if k != "feed_gm_ms"}}
    garbled = {**good, "fast_cold": {**good["fast_cold"], "nf_2g_db": math.nan}}
    for figures, match in ((missing_corner, "slow_hot"), (missing_figure, "cell_gm_ms"),
                           (missing_feed, "feed_gm_ms"), (garbled, "nan")):
        with pytest.raises(noise.NoiseError, match=match):
            noise.hand_readings(figures, list(corners.values()))


def test_comparison_without_a_netlist_fails(tmp_path, capsys):
    assert noise.main(["--netlist", str(tmp_path / "da4.spice"), "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
