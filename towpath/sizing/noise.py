import argparse
import math
import sys
from pathlib import Path

from towpath.sizing import survey as sv
from towpath.sizing.amplifier import run_netlist
from towpath.sizing.corners import load_corners

T0_KELVIN = 290.0  # the source's standard temperature
FREQUENCY = 2e9  # Hz, where nf_2g_db is read
SOURCE_OHM = 50.0

# The drain noise of one half of a 32-finger cell (sg13_lv_nmos, 72 um x 0.13 um) with its gate held by a
# source at da4's bias reads 0.82 to 0.86 times 4kT·gm at 2 GHz over the three corners, above the
# long-channel 2/3.
GAMMA = 0.85

EXCESS_TOLERANCE = 0.25  # simulated F - 1 against the hand value


class NoiseError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} {value!r} is not a positive number")
    return float(value)


def array_factor(frequency, fc, stages):
    """The gate termination's noise at the output against a wave that reaches every cell in step. Its wave
    meets cell k after n - k sections and returns on the drain line through as many, so the cells add it
    with a phase step of twice a section's phase, 2·arcsin(f/fc) on a constant-k line."""
    frequency, fc = _positive("frequency", frequency), _positive("fc", fc)
    if frequency >= fc:
        raise NoiseError(f"{frequency / 1e9:g} GHz is not below the line's cutoff of {fc / 1e9:g} GHz")
    beta = 2 * math.asin(frequency / fc)
    return (math.sin(stages * beta) / (stages * math.sin(beta))) ** 2


def noise_terms(gm, rg, rd, temp_c, feed_gm=0.0, gamma=GAMMA, stages=sv.STAGES, z0=sv.Z0,
                source_ohm=SOURCE_OHM, frequency=FREQUENCY, fc=sv.FC):
    """The largest contributors to F - 1 of a matched distributed amplifier, each as its own share: Rg, the
    cells' channel noise 4kT·gamma·gm, Rd, and the drain feed's channel noise 4kT·gamma·feed_gm at the end that
    Rd terminates, at the corner temperature against a source at 290 K."""
    gm, rg, rd = _positive("gm", gm), _positive("Rg", rg), _positive("Rd", rd)
    if isinstance(feed_gm, bool) or not isinstance(feed_gm, (int, float)) or not math.isfinite(feed_gm) or feed_gm < 0:
        raise NoiseError(f"the drain feed's gm {feed_gm!r} is not a number of at least 0")
    gamma, z0, source_ohm = _positive("gamma", gamma), _positive("z0", z0), _positive("source", source_ohm)
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)):
        raise NoiseError(f"temperature {temp_c!r} is not a number")
    kelvin = _positive("temperature in K", temp_c + 273.15)
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise NoiseError(f"stages {stages!r} is not a count")

    # OUTPUT NOISE OVER 4k OF EACH SOURCE
    # A resistor r at the end of a line launches a wave of e·z0/(r + z0). The gate line's waves reach the
    # output through the cells with the voltage gain n·gm·z0/2, and a cell's own current meets z0/2.
    gain = (stages * gm * z0 / 2) ** 2
    source = T0_KELVIN * source_ohm * (z0 / (source_ohm + z0)) ** 2 * gain
    output = {
        "rg": kelvin * rg * (z0 / (rg + z0)) ** 2 * gain * array_factor(frequency, fc, stages),
        "cells": kelvin * stages * gamma * gm * (z0 / 2) ** 2,
        "rd": kelvin * rd * (z0 / (rd + z0)) ** 2,
        "drain feed": kelvin * gamma * feed_gm * (rd * z0 / (rd + z0)) ** 2,
    }
    return {name: value / source for name, value in output.items()}


def noise_figure_db(terms):
    return 10 * math.log10(1 + sum(terms.values()))


def excess(nf_db):
    """F - 1 of a noise figure in dB."""
    if isinstance(nf_db, bool) or not isinstance(nf_db, (int, float)) or not math.isfinite(nf_db):
        raise NoiseError(f"noise figure {nf_db!r} is not a finite number")
    return 10 ** (nf_db / 10) - 1


# AGAINST THE NOISE BENCH
def hand_readings(figures, corners, tolerance=EXCESS_TOLERANCE):
    """nf_2g_db of the noise bench at each corner against the hand terms at the op bench's gm and Rd, as
    {corner: (simulated dB, hand dB, ratio of F - 1, terms)}. A ratio outside 1 ± tolerance, or a missing or
    garbled figure, fails."""
    if not corners:
        raise NoiseError("no corners to compare at")
    found = {}
    for corner in corners:
        values = figures.get(corner.name)
        if values is None:
            raise NoiseError(f"no figures at {corner.name}")
        missing = [name for name in ("nf_2g_db", "cell_gm_ms", "rd_ohm", "feed_gm_ms") if name not in values]
        if missing:
            raise NoiseError(f"{corner.name}: figure {', '.join(missing)} is missing")

        # Rg is drawn as Rd, and carries no DC, so the op bench's reading of Rd stands for both.
        terms = noise_terms(values["cell_gm_ms"] * 1e-3, values["rd_ohm"], values["rd_ohm"], corner.temp,
                            values["feed_gm_ms"] * 1e-3)
        simulated = excess(values["nf_2g_db"])
        try:
            _, _, ratio = sv.ratio_check(f"F - 1 at {corner.name}", simulated, sum(terms.values()), tolerance)
        except sv.SurveyError as error:
            raise NoiseError(str(error)) from None
        found[corner.name] = (values["nf_2g_db"], noise_figure_db(terms), ratio, terms)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.sizing.noise",
                                     description="da4's noise figure at every corner against the hand terms")
    parser.add_argument("--netlist", default="build/cells/da4.spice", help="da4 (default build/cells/da4.spice)")
    parser.add_argument("--folder", default="build/noise", help="run folders (default build/noise)")
    args = parser.parse_args(argv)
    corners = load_corners()
    try:
        figures = run_netlist(Path(args.netlist), args.folder, corners, workers=2, benches=("op", "noise"))
        readings = hand_readings(figures, corners)
    except Exception as error:  # noqa: BLE001
        print(f"noise: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("corner     NF dB  hand dB  F-1 ratio    Rg  cells    Rd  drain feed")
    for name, (simulated, hand, ratio, terms) in readings.items():
        print(f"{name:<10} {simulated:5.2f}  {hand:7.2f}  {ratio:9.3f}  {terms['rg']:.3f}  {terms['cells']:.3f}  "
              f"{terms['rd']:.3f}  {terms['drain feed']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
