import math
import stat
from pathlib import Path

import numpy as np
import pytest

from towpath import spiral_model
from towpath.studies import spiral_sim
from towpath.spiral_model import (LIB, Spiral, SpiralError, check_spiral, closed_inductance, crossover_length,
                                  filament_inductance, fit_grid, ladder_elements, ladder_impedance, lib_factors,
                                  lib_text, load_stack, model, mutual, read_itf, slab_impedance, synthesise)
from towpath.tech import TechError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = Spiral(12.0, 3.0, 200.0, 2)
MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def stack():
    return load_stack()


# PARTIAL INDUCTANCE
def parallel_filaments(length, distance):
    """Grover's mutual inductance of two equal parallel filaments side by side, lengths in m."""
    q = length / distance
    return 2e-7 * length * (math.log(q + math.sqrt(1 + q * q)) - math.sqrt(1 + 1 / (q * q)) + 1 / q)


def test_square_ring_against_hand_calculation():
    # A square ring of side 100 um: four sides at the geometric mean distance g from themselves, and two
    # opposite pairs that carry opposite currents; sides at right angles do not couple.
    side, g = 100e-6, 0.2235 * 15e-6
    hand = 4 * parallel_filaments(side, g) - 4 * parallel_filaments(side, side)
    corners = np.array([[0, 0, 0], [side, 0, 0], [side, side, 0], [0, side, 0], [0, 0, 0]], dtype=float)
    lifted = corners + np.array([0, 0, g])
    assert mutual(corners, lifted) == pytest.approx(hand, rel=0.01)


def test_one_turn_octagon_near_a_circle_of_equal_perimeter():
    one = Spiral(12.0, 3.0, 200.0, 1)
    radius = spiral_model.ring_radius(one, 0)
    circle = MU0 * radius * (math.log(8 * radius / (0.2235 * 15e-6)) - 2)
    assert filament_inductance(one, 3.0) == pytest.approx(circle, rel=0.04)


def test_two_turn_closed_form_against_hand_calculation(stack):
    # Both turns of the measured octagon as circles of the same perimeter: the loop formula for each,
    # and Maxwell's formula for the pair with K and E integrated numerically.
    radius = [8 * math.tan(math.pi / 8) * diameter * 1e-6 / (2 * math.pi) for diameter in (212.0, 242.0)]
    g = 0.2235 * (12 + 3) * 1e-6
    own = sum(MU0 * r * (math.log(8 * r / g) - 2) for r in radius)
    k = math.sqrt(4 * radius[0] * radius[1]) / (radius[0] + radius[1])
    phi = np.linspace(0, math.pi / 2, 200001)
    big_k = np.trapezoid(1 / np.sqrt(1 - (k * np.sin(phi)) ** 2), phi)
    big_e = np.trapezoid(np.sqrt(1 - (k * np.sin(phi)) ** 2), phi)
    shared = MU0 * math.sqrt(radius[0] * radius[1]) * ((2 / k - k) * big_k - 2 / k * big_e)
    kself, kmutual = lib_factors()
    hand = kself * own + kmutual * 2 * shared
    assert closed_inductance(REFERENCE, stack.thickness_um["TopMetal2"], (kself, kmutual)) == pytest.approx(hand, rel=0.01)


def test_closed_form_holds_to_the_filament_sum(stack):
    factors = lib_factors()
    thickness = stack.thickness_um["TopMetal2"]
    for spiral in fit_grid()[::9]:
        assert closed_inductance(spiral, thickness, factors) == pytest.approx(
            filament_inductance(spiral, thickness, 120), rel=0.015), spiral


# SERIES RESISTANCE
def test_dc_resistance_against_squares(stack):
    # TopMetal2 squares of both turns' centre lines, the crossover's TopMetal1 in place of TopMetal2,
    # and its two squares of 36 TopVia2 cuts
    squares = 8 * math.tan(math.pi / 8) * (212 + 242) / 12
    bridge = (2 + math.sqrt(2)) * 12 + 2 * 3
    hand = squares * 0.011 + (0.018 - 0.011) * bridge / 12 + 2 * 1.1 / 36
    assert crossover_length(REFERENCE) == pytest.approx(bridge)
    assert model(REFERENCE, stack, lib_factors()).r_dc == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_resistance_follows_the_metals_temperature_coefficient(stack, temperature):
    # 3800 ppm/K on TopMetal2 and 3700 ppm/K on TopMetal1 and the vias, from 27 C
    squares = 8 * math.tan(math.pi / 8) * (212 + 242) / 12
    bridge = (2 + math.sqrt(2)) * 12 + 2 * 3
    tm2, tm1 = 0.011 * (1 + 3800e-6 * (temperature - 27)), 0.018 * (1 + 3700e-6 * (temperature - 27))
    hand = squares * tm2 + (tm1 - tm2) * bridge / 12 + 2 * 1.1 * (1 + 3700e-6 * (temperature - 27)) / 36
    assert model(REFERENCE, stack, lib_factors(), temperature).r_dc == pytest.approx(hand, rel=0.02)


def test_flat_raise_holds_at_every_frequency(stack):
    factors = lib_factors()
    plain, flat = model(REFERENCE, stack, factors), model(REFERENCE, stack, factors, rscale=1.36)
    resistivity = model(REFERENCE, stack, factors, rser=1.36)
    assert flat.r_dc == pytest.approx(1.36 * plain.r_dc, rel=1e-9)
    omega = 2 * math.pi * 10e9
    z_plain, z_flat, z_resistivity = (m.series_impedance(10e9) for m in (plain, flat, resistivity))
    assert z_flat.real == pytest.approx(1.36 * z_plain.real, rel=1e-9)
    assert z_flat.imag / omega == pytest.approx(z_plain.imag / omega, rel=0.01)
    # rser is a higher resistivity, so the skin effect takes back part of its raise at 10 GHz
    assert resistivity.r_dc == pytest.approx(1.36 * plain.r_dc, rel=1e-9)
    assert z_resistivity.real < 1.25 * z_plain.real


def test_ladder_follows_the_skin_effect(stack):
    frequency = np.array([0.1e9, 1e9, 2e9, 5e9, 10e9, 20e9, 30e9])
    for metal in ("TopMetal2", "TopMetal1"):
        thickness = stack.thickness_um[metal]
        r_dc = stack.sheet_ohm[metal] * 1000 / 10
        resistors, inductors = ladder_elements(r_dc, 1000, 10, thickness)
        exact = slab_impedance(r_dc, thickness, stack.conductivity(metal), frequency)
        assert np.allclose(ladder_impedance(resistors, inductors, frequency).real, exact.real, rtol=0.03)
    assert sum(1 / r for r in resistors) == pytest.approx(1 / r_dc)


# NGSPICE AGAINST PYTHON
def test_subcircuit_equals_the_python_model(tmp_path, stack):
    network = spiral_sim.run_deck(spiral_sim.design_deck(REFERENCE), tmp_path)
    lumped = model(REFERENCE, stack, lib_factors())
    identity = np.eye(2)
    for frequency in (1e9, 10e9):
        index = int(np.argmin(abs(network.freq_hz - frequency)))
        s = network.s[index]
        y = (identity - s) @ np.linalg.inv(identity + s) / network.z0
        expected = np.linalg.inv(lumped.y_matrix(network.freq_hz[index])[0])
        assert np.allclose(np.linalg.inv(y), expected, rtol=0.01, atol=0)


@pytest.mark.parametrize("temperature, rscale", [(125.0, 1.0), (-40.0, 1.0), (125.0, 1.36)])
def test_subcircuit_equals_the_python_model_hot_cold_and_raised(tmp_path, stack, temperature, rscale):
    deck = spiral_sim.design_deck(REFERENCE).replace("nr_r=2", f"nr_r=2 rscale={rscale:g}")
    deck = deck.replace(".control", f".temp {temperature:g}\n.control")
    network = spiral_sim.run_deck(deck, tmp_path)
    lumped = model(REFERENCE, stack, lib_factors(), temperature, rscale=rscale)
    identity = np.eye(2)
    for frequency in (0.1e9, 1e9, 10e9):
        index = int(np.argmin(abs(network.freq_hz - frequency)))
        s = network.s[index]
        y = (identity - s) @ np.linalg.inv(identity + s) / network.z0
        expected = np.linalg.inv(lumped.y_matrix(network.freq_hz[index])[0])
        assert np.allclose(np.linalg.inv(y), expected, rtol=0.01, atol=0)


def _series_inductance(y, frequency):
    return float((-1 / y[0, 1]).imag / (2 * math.pi * frequency))


def test_lead_inductance_adds_in_series(tmp_path, stack):
    identity, frequency, lext = np.eye(2), 1e9, 0.1e-9
    found = {}
    for value in (0.0, lext):
        deck = spiral_sim.design_deck(REFERENCE).replace("nr_r=2", f"nr_r=2 lext={value:g}")
        network = spiral_sim.run_deck(deck, tmp_path / f"lext{value:g}")
        index = int(np.argmin(abs(network.freq_hz - frequency)))
        s = network.s[index]
        y = (identity - s) @ np.linalg.inv(identity + s) / network.z0
        found[value] = (_series_inductance(y, network.freq_hz[index]), network.freq_hz[index])
    assert found[lext][0] - found[0.0][0] == pytest.approx(lext, rel=0.01)
    for value, (simulated, at) in found.items():
        lumped = model(REFERENCE, stack, lib_factors(), lext=value)
        assert simulated == pytest.approx(_series_inductance(lumped.y_matrix(at)[0], at), rel=0.01)


def test_library_is_the_generators_output(stack):
    assert (ROOT / LIB).read_text() == lib_text(stack, lib_factors(ROOT / LIB))


def test_library_without_factors_is_refused(tmp_path):
    bad = tmp_path / "inductor2.lib"
    bad.write_text((ROOT / LIB).read_text().replace(".param kself=", ".param kself_="))
    with pytest.raises(SpiralError):
        lib_factors(bad)


def _fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.mark.parametrize("body", ["kill -SEGV $$", "exit 1", "echo 'Error: unknown subckt'", "exit 0"],
                         ids=["crash", "exit code", "error line", "no output"])
def test_failed_simulation_is_an_error(tmp_path, monkeypatch, body):
    monkeypatch.setattr(spiral_sim, "NGSPICE", _fake_ngspice(tmp_path, body))
    with pytest.raises(spiral_sim.SimulationError):
        spiral_sim.run_deck(spiral_sim.design_deck(REFERENCE), tmp_path / "run")


# STACK FILE
def test_stack_is_read_from_the_kit(stack):
    assert stack.sheet_ohm == {"TopMetal2": 0.011, "TopMetal1": 0.018}
    assert stack.thickness_um == {"TopMetal2": 3.0, "TopMetal1": 2.0}
    assert stack.topvia2_ohm == 1.1


@pytest.mark.parametrize("text", [
    "CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}\nVIA TopVia2 {RPV=1.1}\n",
    "CONDUCTOR TopMetal2 {THICKNESS=3.0}\nCONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}\nVIA TopVia2 {RPV=1.1}\n",
    "CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\nCONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}\n",
    "CONDUCTOR TopMetal2 {THICKNESS=3.x RPSQ=0.011}\nCONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018}\nVIA TopVia2 {RPV=1.1}\n",
], ids=["no TopMetal2", "no RPSQ", "no TopVia2", "garbled"])
def test_garbled_stack_is_refused(text):
    with pytest.raises(TechError):
        read_itf(text)


def test_nokit_is_refused():
    with pytest.raises(TechError, match="unknown kit"):
        load_stack("nokit")


# SYNTHESIS
def test_design_spiral_has_whole_turns(stack):
    spiral = synthesise(0.8e-9, "TopMetal2", 8.0, 2.5, stack=stack)
    assert isinstance(spiral.turns, int) and spiral.turns >= 1
    assert closed_inductance(spiral, 3.0, lib_factors()) == pytest.approx(0.8e-9, rel=0.002)
    assert round(spiral.d / 0.01) == pytest.approx(spiral.d / 0.01, abs=1e-6)


@pytest.mark.parametrize("call, message", [
    (lambda: synthesise(100e-9, "TopMetal2", 8.0, 2.5), "reaches"),
    (lambda: synthesise(0.8e-9, "TopMetal2", 1.99, 2.5), "TM2.a"),
    (lambda: synthesise(0.8e-9, "TopMetal2", 8.0, 1.99), "TM2.b"),
    (lambda: synthesise(0.8e-9, "TopMetal1", 8.0, 2.5), "TopMetal2"),
    (lambda: synthesise(-1e-9, "TopMetal2", 8.0, 2.5), "positive"),
    (lambda: check_spiral(8.0, 2.5, 100.0, 2.5), "whole"),
])
def test_synthesis_refuses(call, message):
    with pytest.raises(SpiralError, match=message):
        call()


def test_spacing_at_the_rule_is_accepted():
    assert check_spiral(8.0, 2.0, 100.0, 2).s == 2.0


def test_synthesis_refuses_nokit():
    with pytest.raises(TechError):
        synthesise(0.8e-9, "TopMetal2", 8.0, 2.5, kit="nokit")


# OXIDE CAPACITANCE
def test_oxide_capacitance_against_hand_calculation(stack):
    # lg's geometry: 8 um track, 2 turns, d 101.56 um, 138.56 um outer. The area term is 3.233 aF/um2 at
    # 11.23 um of oxide (4.1), and the fringe of Sakurai and Tamaru is 1.40 (3/11.23)^0.222 eps = 37.9 aF/um
    # on the band's inner and outer edges, 8 tan(22.5) (101.56 + 138.56) = 795.7 um.
    spiral = Spiral(8.0, 2.5, 101.56, 2)
    area, fringe = spiral_model.oxide_capacitance(spiral, 3.0)
    assert area == pytest.approx(3.233e-18 * spiral.track_um * 8.0, rel=0.002)
    assert fringe == pytest.approx(37.9e-18 * 795.7, rel=0.002)
    assert 2 * model(spiral, stack, lib_factors()).half.c_ox == pytest.approx(area + fringe, rel=1e-12)


def test_candidates_hold_the_synthesised_spiral(stack):
    found = spiral_model.candidates(0.8e-9, "TopMetal2", 8.0, 2.5, stack=stack)
    assert [spiral.turns for spiral in found] == sorted(spiral.turns for spiral in found)
    assert synthesise(0.8e-9, "TopMetal2", 8.0, 2.5, stack=stack) in found


# AGAINST THE MEASURED OCTAGON
MISSES = {
    "ref_rs_0g1_err_pct": "the kit's nominal sheet resistances put DC R 10.6% above die x5y8",
    "ref_rs_10g_err_pct": "the same DC offset times the skin ratio, and die x5y8 reads 16% below die x2y7",
    "bare_q_5g_err_pct": "without leads the model's Q is 29% above die x5y8 port 2",
    "bare_q_10g_err_pct": "without leads the model's Q is 36% above die x5y8 port 2",
    "bare_csh_10g_err_pct": "without leads the model's shunt C is 36% below die x5y8 port 2",
}
ROW_NAMES = [f"{reading}_{limit}" for reading in ("ref", "bare")
             for limit in ("l_1g_err_pct", "rs_0g1_err_pct", "rs_10g_err_pct", "q_2g_err_pct", "q_5g_err_pct",
                           "q_10g_err_pct", "csh_10g_err_pct")]


@pytest.fixture(scope="module")
def reference_rows(tmp_path_factory):
    from towpath.studies.spiral_check import compare, read_dies

    networks = spiral_sim.simulate_references(tmp_path_factory.mktemp("spiral"))
    dies = read_dies(ROOT / "tests/fixtures/sg13g2-octagon-2nh")
    return {row.name: row for reading, network in networks.items() for row in compare(network, dies, reading)}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in ROW_NAMES])
def test_reference_figure_within_its_limit(reference_rows, name):
    assert reference_rows[name].passed, reference_rows[name]


def test_spiral_check_with_a_listed_miss_removed(tmp_path, capsys):
    from towpath.studies import spiral_check

    options = ["--out", str(tmp_path / "run"), "--fixtures", str(ROOT / "tests/fixtures/sg13g2-octagon-2nh"),
               "--no-plots"]
    assert spiral_check.main(options + ["--pending", str(ROOT / "signoff/pending")]) == 0

    pending = tmp_path / "pending"
    row = "towpath:miss:spiral_model_bare_q_10g_err_pct "
    lines = (ROOT / "signoff/pending").read_text().splitlines()
    assert any(line.startswith(row) for line in lines)
    pending.write_text("".join(line + "\n" for line in lines if not line.startswith(row)))
    capsys.readouterr()
    assert spiral_check.main(options + ["--pending", str(pending)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "spiral-check: fail, misses not listed in pending: bare_q_10g_err_pct")


def test_lead_subcircuit_equals_the_python_lead(tmp_path, stack):
    deck = "\n".join([
        "spiral_lead against the Python lead", "", f".include {LIB.as_posix()}", "",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "V2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "Xlead p1 p2 0 spiral_lead w=12u l=57u pitch=15u", "",
        ".control", "set num_threads=1", "sp dec 10 1g 10g", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {spiral_sim.OUTPUT} s_1_1 s_2_1 s_1_2 s_2_2", ".endc", ".end", ""])
    network = spiral_sim.run_deck(deck, tmp_path)
    r, l, sub = spiral_model.Lead(57, 12, 15).elements(stack)
    identity = np.eye(2)
    for index in (0, len(network.freq_hz) - 1):
        s = network.s[index]
        y = (identity - s) @ np.linalg.inv(identity + s) / network.z0
        omega = 2 * math.pi * network.freq_hz[index]
        series = 1 / (r + 1j * omega * l)
        expected = np.array([[series + sub.admittance(network.freq_hz[index]), -series], [-series, series]])
        assert np.allclose(y, expected, rtol=0.01, atol=0)
