import numpy as np
import pytest

from towpath.sizing import da as sizing
from towpath.studies import sections

LOADS = sizing.Loads(gate_cell=334e-15, gate_least=238e-15, drain_cell=169e-15, spiral=34.6e-15, tap=6.1e-15)


def _s_of_abcd(abcd, z0=50.0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def test_abcd_of_a_series_resistor_and_a_shunt_capacitor_against_hand_values():
    # a series 20 ohm: A = D = 1, B = 20, C = 0; a shunt 1 pF at 1 GHz: C = j 6.283 mS
    series = np.array([[[1, 20], [0, 1]]], dtype=complex)
    shunt = np.array([[[1, 0], [2j * np.pi * 1e9 * 1e-12, 1]]], dtype=complex)
    for abcd in (series, shunt):
        assert np.allclose(sections.abcd_from_s(_s_of_abcd(abcd)), abcd, atol=1e-12)


def test_line_side_image_is_port_twos():
    # a series R then a shunt G: Zi2 = sqrt(D B / (C A)) with A = 1 + R G, B = R, C = G, D = 1
    r, g = 30.0, 0.01
    abcd = np.array([[[1 + r * g, r], [g, 1]]], dtype=complex)
    assert sections.line_side_image(abcd)[0] == pytest.approx(np.sqrt(r / (g * (1 + r * g))))


def test_whole_ideal_section_matches_the_pi_image_and_the_drawn_one_differs():
    line = sizing.line(20e9, 50.0, 1.7, 4, 200e-15)
    frequency = np.array([1e9, 8e9, 15e9])
    whole = abs(sections.line_side_image(sections.ideal(line, frequency)))
    assert whole == pytest.approx(abs(sections.pi_image(line, frequency)), rel=1e-6)
    drawn = abs(sections.line_side_image(sections.ideal(line, frequency, drawn=True)))
    assert not drawn == pytest.approx(whole, rel=0.01)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sections.SectionError, match="missing"):
        sections.two_port(tmp_path / "td.spice", "td", tmp_path / "runs")
