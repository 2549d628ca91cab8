import math

import pytest

from towpath.spice.numbers import spice_number, spice_text


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("3m", 3e-3), ("0.8n", 0.8e-9), ("100", 100.0),
    ("-4.7k", -4.7e3), (".5p", 0.5e-12), ("1e-9", 1e-9), ("2.5E3f", 2.5e-12), ("10G", 1e10), ("1t", 1e12),
    (7, 7.0), (1e-6, 1e-6),
])
def test_reads_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_reads_a_named_unit():
    assert spice_number("0.8nH", unit="H") == pytest.approx(0.8e-9)
    assert spice_number("0.8nh", unit="H") == pytest.approx(0.8e-9)
    with pytest.raises(ValueError):
        spice_number("0.8nH")
    with pytest.raises(ValueError):
        spice_number("0.8nF", unit="H")


@pytest.mark.parametrize("text", ["", "u", "2x", "2 u", "nan", "inf", "1e400", "--1", None, True, [1], float("nan")])
def test_refuses_garbled_numbers(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("value, text", [
    (0, "0"), (2e-6, "2u"), (1.5e6, "1.5meg"), (999.9999e-3, "1"), (1e-3, "1m"), (-47e-15, "-47f"), (1e-18, "1e-18"),
    (20e9, "20g"),
])
def test_writes_numbers(value, text):
    assert spice_text(value) == text


@pytest.mark.parametrize("value", [1.234567e-9, 8.8e6, 3.3e-15, 12.0])
def test_round_trip(value):
    assert spice_number(spice_text(value)) == pytest.approx(value, rel=1e-5)


def test_refuses_to_write_a_non_finite_number():
    with pytest.raises(ValueError):
        spice_text(math.inf)


@pytest.mark.parametrize("text, microns", [("2u", 2.0), ("120u", 120.0), ("0.13u", 0.13), ("101.56u", 101.56),
                                           ("3m", 3000.0), ("130n", 0.13), ("2e-6", 2.0), (2e-6, 2.0)])
def test_reads_in_microns_without_rounding(text, microns):
    assert spice_number(text, exponent=-6) == microns
