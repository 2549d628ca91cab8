from pathlib import Path

import numpy as np
import pytest

from towpath.spice.network import NetworkError
from towpath.spice.touchstone import read_touchstone
from towpath.spice.wrdata import read_wrdata

FIXTURES = Path(__file__).parent / "fixtures" / "sg13g2-octagon-2nh"
CASES = Path(__file__).parent / "cases"
TOUCHSTONE = CASES / "touchstone"
WRDATA = CASES / "wrdata"


# MEASURED FILES
@pytest.mark.parametrize("name", ["measured-die-x2y7.s2p", "measured-die-x5y8.s2p"])
def test_measured_two_ports(name):
    network = read_touchstone(FIXTURES / name)
    assert len((FIXTURES / name).read_text().splitlines()) == 208
    assert network.ports == 2 and network.s.shape == (201, 2, 2)
    assert network.freq_hz[0] == 100e6 and network.freq_hz[-1] == pytest.approx(50e9)
    assert network.z0 == 50.0


def test_measured_port_order():
    s = read_touchstone(FIXTURES / "measured-die-x2y7.s2p").s[0]
    assert s[1, 0] == pytest.approx(9.8497934305e-01 - 1.2203187576e-02j)  # S21, second pair
    assert s[0, 1] == pytest.approx(9.8477061153e-01 - 1.1969717480e-02j)  # S12, third pair


@pytest.mark.parametrize(
    "name, rows, first_hz",
    [
        ("measured-die-x2y7-differential.s1p", 500, 100e6),
        ("measured-die-x5y8-differential.s1p", 500, 100e6),
        ("openems-simulated-differential.s1p", 1601, 0.0),
    ],
)
def test_measured_one_ports(name, rows, first_hz):
    network = read_touchstone(FIXTURES / name)
    assert network.ports == 1 and network.s.shape == (rows, 1, 1)
    assert network.freq_hz[0] == first_hz


def test_magnitude_angle_one_port():
    s = read_touchstone(FIXTURES / "measured-die-x2y7-differential.s1p").s[0, 0, 0]
    assert abs(s) == pytest.approx(0.941337414)
    assert np.degrees(np.angle(s)) == pytest.approx(177.602954)


# FORMATS AND OPTIONS
@pytest.mark.parametrize("name", ["ma.s2p", "db.s2p"])
def test_formats_agree(name):
    reference = read_touchstone(TOUCHSTONE / "ri.s2p")
    network = read_touchstone(TOUCHSTONE / name)
    np.testing.assert_allclose(network.freq_hz, [1e9, 2.5e9, 5e9])
    np.testing.assert_allclose(network.s, reference.s, atol=1e-8)


def test_real_imaginary_two_port():
    s = read_touchstone(TOUCHSTONE / "ri.s2p").s[0]
    np.testing.assert_allclose(s, [[0.1 + 0.2j, 0.8 - 0.3j], [0.9 - 0.1j, 0.05 + 0.15j]])


def test_defaults_and_comments():
    network = read_touchstone(TOUCHSTONE / "defaults.s1p")
    np.testing.assert_allclose(network.freq_hz, [1e9, 2e9])
    np.testing.assert_allclose(network.s[:, 0, 0], [0.5j, -0.5], atol=1e-12)
    assert network.z0 == 50.0


def test_units_and_reference_impedance():
    network = read_touchstone(TOUCHSTONE / "mhz_r75.s1p")
    np.testing.assert_allclose(network.freq_hz, [100e6, 200e6])
    assert network.z0 == 75.0
    network = read_touchstone(TOUCHSTONE / "khz_db.s1p")
    np.testing.assert_allclose(network.freq_hz, [100e3, 200e3])
    np.testing.assert_allclose(network.s[:, 0, 0], [0.5, -0.1j], atol=1e-9)


# GARBLED TOUCHSTONE
@pytest.mark.parametrize(
    "name, line, message",
    [
        ("truncated.s2p", 5, "6 columns"),
        ("columns.s2p", 4, "8 columns"),
        ("no_option.s1p", 2, "before the option line"),
        ("data_before_option.s1p", 1, "before the option line"),
        ("text.s2p", None, "'-O.4'"),  # scikit-rf names the word, not its line
        ("not_increasing.s2p", 5, "does not increase"),
        ("y_parameters.s2p", 2, "only S"),
        ("one_row.s1p", 2, "too few data rows"),
        ("nan.s1p", 3, "non-finite"),
        ("bad_reference.s1p", 1, "'fifty' is not a number"),
    ],
)
def test_garbled_touchstone(name, line, message):
    with pytest.raises(NetworkError, match=f"{name}{'' if line is None else f':{line}'}: .*{message}"):
        read_touchstone(TOUCHSTONE / name)


def test_missing_file():
    with pytest.raises(NetworkError, match="absent.s2p: no such file"):
        read_touchstone(TOUCHSTONE / "absent.s2p")


def test_extension():
    with pytest.raises(NetworkError, match="not .s1p or .s2p"):
        read_touchstone(TOUCHSTONE / "ri.s4p")


def test_no_option_line_at_all(tmp_path):
    path = tmp_path / "empty.s1p"
    path.write_text("! nothing but a comment\n")
    with pytest.raises(NetworkError, match="empty.s1p: no option line"):
        read_touchstone(path)


# WRDATA
def test_wrdata():
    network = read_wrdata(WRDATA / "rl_shunt_c.dat")
    assert network.s.shape == (10, 2, 2) and network.z0 == 50.0
    assert network.freq_hz[0] == 1e8 and network.freq_hz[-1] == pytest.approx(17.7827941e9)
    assert network.s[0, 1, 0] == pytest.approx(9.85112207e-01 - 1.08380801e-02j)
    assert network.s[0, 1, 1] == pytest.approx(1.48775779e-02 + 9.90963374e-03j)


@pytest.mark.parametrize(
    "name, line, message",
    [
        ("no_header.dat", 1, "header"),
        ("other_names.dat", 1, "header"),
        ("columns.dat", 3, "8 columns"),
        ("text.dat", 3, "is not a number"),
        ("nan.dat", 3, "non-finite"),
        ("one_row.dat", 2, "too few data rows"),
        ("not_increasing.dat", 4, "does not increase"),
    ],
)
def test_garbled_wrdata(name, line, message):
    with pytest.raises(NetworkError, match=f"{name}:{line}: .*{message}"):
        read_wrdata(WRDATA / name)


def test_wrdata_missing_file():
    with pytest.raises(NetworkError, match="absent.dat: no such file"):
        read_wrdata(WRDATA / "absent.dat")
