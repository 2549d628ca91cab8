import argparse
import math
import stat

import pytest

from towpath import theory
from towpath.studies import paper
from towpath.spice.figures import FigureError, parse_figures
from towpath.studies.paper_checks import (
    better,
    check_cutoff,
    check_gain,
    check_image_impedances,
    check_image_point,
    claims,
    worst,
)
from towpath.spice import runner
from towpath.spice.runner import SimulationError

GAIN_DB = theory.db(theory.available_gain(theory.GM, 50, 50, theory.STAGES))
FC_HZ = theory.cutoff_hz(theory.LINE_L, theory.LINE_C)
POINTS = 500

GOOD_OUTPUT = """
No. of Data Rows : 500
s21_lf_db           =  1.397941e+01
s11_worst_db        =  -2.424087e+01 at=  8.000000e+09
flatness_8g_db = 2.195190e+00
"""


# PARSING
def test_figures_are_parsed():
    figures = parse_figures(GOOD_OUTPUT, ["s21_lf_db", "s11_worst_db", "flatness_8g_db"])
    assert figures == {"s21_lf_db": 13.97941, "s11_worst_db": -24.24087, "flatness_8g_db": 2.19519}


@pytest.mark.parametrize(
    "text",
    [
        "",
        GOOD_OUTPUT.replace("s21_lf_db ", "s21_lf ", 1),
        " meas sp s21_lf_db find s21db at=1.000000e+07 failed!\n" + GOOD_OUTPUT.split("\n", 3)[3],
        GOOD_OUTPUT.replace("1.397941e+01", "1.397941e+0q"),
        GOOD_OUTPUT.replace("1.397941e+01", "1.397941e+01 dB"),
        GOOD_OUTPUT.replace("1.397941e+01", "nan"),
        GOOD_OUTPUT.replace("1.397941e+01", "-nan"),
        GOOD_OUTPUT.replace("1.397941e+01", "inf"),
        GOOD_OUTPUT + "s21_lf_db = 0\n",
    ],
    ids=["empty", "missing", "failed meas", "garbled value", "garbled line", "nan", "-nan", "inf", "twice"],
)
def test_bad_output_fails(text):
    with pytest.raises(FigureError):
        parse_figures(text, ["s21_lf_db", "s11_worst_db", "flatness_8g_db"])


# LIMITS
def test_gain_limit():
    assert check_gain("pi", GAIN_DB + 0.19, GAIN_DB).passed
    assert not check_gain("pi", GAIN_DB + 0.21, GAIN_DB).passed
    assert not check_gain("pi", GAIN_DB - 0.21, GAIN_DB).passed


def test_cutoff_limit():
    assert check_cutoff("T", 1.099 * FC_HZ, FC_HZ).passed
    assert not check_cutoff("T", 1.101 * FC_HZ, FC_HZ).passed
    assert not check_cutoff("T", 0.899 * FC_HZ, FC_HZ).passed


def test_image_point_limit():
    assert check_image_point("point", complex(62.0 * 1.004, 0), 62.0).passed
    assert not check_image_point("point", complex(62.0 * 1.006, 0), 62.0).passed
    assert not check_image_point("point", complex(62.0, 0.4), 62.0).passed


def test_image_impedance_limit_in_both_senses():
    assert check_image_impedances({"a": 0.00499}).passed
    assert check_image_impedances({"a": -0.00499}).passed
    assert not check_image_impedances({"a": 0.00501}).passed
    assert not check_image_impedances({"a": -0.00501}).passed
    assert not check_image_impedances({"a": -0.5}).passed


@pytest.mark.parametrize(
    "errors, picked",
    [
        ({"a": 0.001, "b": 0.004}, ("b", 0.004)),
        ({"b": 0.004, "a": 0.001}, ("b", 0.004)),
        ({"a": 0.001, "b": -0.004}, ("b", -0.004)),
        ({"b": -0.004, "a": 0.001}, ("b", -0.004)),
        ({"a": -0.001, "b": 0.004}, ("b", 0.004)),
        ({"b": 0.004, "a": -0.001}, ("b", 0.004)),
        ({"a": -0.001, "b": -0.004}, ("b", -0.004)),
        ({"b": -0.004, "a": -0.001}, ("b", -0.004)),
    ],
)
def test_worst_picks_the_greatest_magnitude(errors, picked):
    assert worst(errors) == picked


def test_a_large_negative_error_beside_a_small_positive_one_fails():
    assert not check_image_impedances({"a": 0.001, "b": -0.006}).passed
    assert not check_image_impedances({"b": -0.006, "a": 0.001}).passed


@pytest.mark.parametrize("errors", [{}, {"a": math.nan}, {"a": 0.001, "b": None}, {"a": "0.001"}])
def test_image_impedances_refuse_missing_errors(errors):
    with pytest.raises(FigureError):
        check_image_impedances(errors)


@pytest.mark.parametrize(
    "check",
    [
        lambda: check_gain("pi", math.nan, GAIN_DB),
        lambda: check_cutoff("pi", None, FC_HZ),
        lambda: check_image_point("point", complex(math.nan, 0), 62.0),
    ],
)
def test_checks_refuse_missing_figures(check):
    with pytest.raises(FigureError):
        check()


def test_better_form_in_both_orders():
    assert better(-24.0, -19.0) == "pi"
    assert better(-19.0, -24.0) == "T"
    assert better(-19.0, -19.0) is None


# NGSPICE RUNS
@pytest.fixture(scope="module")
def paper_forms(tmp_path_factory):
    out = tmp_path_factory.mktemp("paper")
    return {form: paper.simulate_form(form, out, POINTS) for form in paper.FORMS}


@pytest.fixture(scope="module")
def derived_forms(tmp_path_factory):
    out = tmp_path_factory.mktemp("derived")
    return {form: paper.simulate_form(form, out, POINTS, sections="derived") for form in paper.FORMS}


@pytest.mark.parametrize("form", paper.FORMS)
def test_ngspice_gain_and_cutoff(paper_forms, form):
    figures = paper_forms[form]
    assert check_gain(form, figures["s21_lf_db"], GAIN_DB).passed
    assert check_cutoff(form, figures["f3db_hz"], FC_HZ).passed


def test_ngspice_image_point(tmp_path):
    points, reference = paper.simulate_image_point(tmp_path)
    assert reference == pytest.approx(theory.characteristic_impedance(theory.LINE_L, theory.LINE_C) / 0.6)
    assert len(points) == 2
    for name, z in points.items():
        assert check_image_point(name, z, reference).passed


def _s11_db(z):
    return 20 * math.log10(abs(z / (100 + z)))


def _s21_db(z):
    return 20 * math.log10(abs(100 / (100 + z)))


# series L is worst at the top of the band and series C at the bottom
@pytest.mark.parametrize("name, element, impedance", [
    ("l", "L1 in out 2n", lambda f: 2j * math.pi * f * 2e-9),
    pytest.param("c", "C1 in out 2p", lambda f: 1 / (2j * math.pi * f * 2e-12), marks=pytest.mark.xfail(
        strict=True, raises=SimulationError,
        reason="a series C has no -3 dB point in the sweep, ngspice prints an error for f3db_hz and the run fails")),
])
def test_deck_figures_on_series_elements(tmp_path, name, element, impedance):
    output = runner.run_ngspice(paper.sparam_deck(name, [element]), tmp_path / name, paper.NGSPICE_TIMEOUT)
    figures = parse_figures(output, ["s11_worst_db", "s22_worst_db", "flatness_8g_db"])
    worst = max(_s11_db(impedance(0.1e9)), _s11_db(impedance(8e9)))
    assert figures["s11_worst_db"] == pytest.approx(worst, abs=0.01)
    assert figures["s22_worst_db"] == pytest.approx(worst, abs=0.01)
    assert figures["flatness_8g_db"] == pytest.approx(abs(_s21_db(impedance(0.1e9)) - _s21_db(impedance(8e9))) / 2, abs=0.01)


def test_deck_cutoff_of_a_series_inductor(tmp_path):
    output = runner.run_ngspice(paper.sparam_deck("l", ["L1 in out 2n"]), tmp_path, paper.NGSPICE_TIMEOUT)
    level = 10 ** (-(parse_figures(output, ["s21_lf_db"])["s21_lf_db"] - 3) / 10) - 1
    f3db = 100 * math.sqrt(level) / (2 * math.pi * 2e-9)
    assert parse_figures(output, ["f3db_hz"])["f3db_hz"] == pytest.approx(f3db, rel=1e-3)


def _fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", str(tmp_path / "no-such-ngspice"))
    with pytest.raises(SimulationError):
        paper.simulate_form("pi", tmp_path, POINTS)


def test_silent_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, "echo 's21_lf_db = 0'"))
    with pytest.raises(SimulationError, match="wrote no sparams.dat"):
        paper.simulate_form("t", tmp_path, POINTS)


def test_image_run_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, "echo 'zin_pi_re_ohm = 1'"))
    with pytest.raises(FigureError, match="missing figures"):
        paper.simulate_image_point(tmp_path)


def test_sweep_data_must_be_there(tmp_path):
    with pytest.raises(FigureError):
        paper.read_sweep(tmp_path)
    (tmp_path / "sparams.dat").write_text(" frequency s21db s11db s22db\n 1e7 nan -40 -40\n 2e7 14 -40 -40\n")
    with pytest.raises(FigureError):
        paper.read_sweep(tmp_path)


# COMMAND
def _args(tmp_path, *argv):
    parser = argparse.ArgumentParser()
    paper.add_arguments(parser)
    return parser.parse_args(["--folder", str(tmp_path), "--points", str(POINTS), *argv])


def test_command_passes(tmp_path, capsys):
    assert paper.run(_args(tmp_path)) == 0
    assert capsys.readouterr().out.rstrip().endswith("paper: PASS, 8 checks")
    assert (tmp_path / "pi" / "deck.sp").read_text().splitlines()[0].startswith("pi-filtering paper")


def test_command_fails_on_a_failed_check(tmp_path, capsys):
    assert paper.run(_args(tmp_path, "--pi-end-c", "full")) != 0
    assert "FAIL  pi -3 dB cutoff" in capsys.readouterr().out


def test_command_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, "exit 0"))
    assert paper.run(_args(tmp_path / "out")) != 0
    assert "paper: FAIL" in capsys.readouterr().out


# CLAIMS OF THE PAPER
@pytest.mark.xfail(strict=True, reason="with the paper's values the T form is flatter to 0.9 fc, both forms peak alike")
def test_claim_pi_flatter_near_cutoff(paper_forms):
    assert next(c for c in claims(paper_forms["pi"], paper_forms["t"]) if "0.9 fc" in c.name).holds


def test_claim_pi_better_return_loss(paper_forms):
    for claim in claims(paper_forms["pi"], paper_forms["t"]):
        if "S11" in claim.name or "S22" in claim.name:
            assert claim.holds, claim.detail


@pytest.mark.xfail(strict=True, reason="with section values derived from L, C and m the T form matches better")
def test_claim_pi_better_return_loss_derived(derived_forms):
    assert next(c for c in claims(derived_forms["pi"], derived_forms["t"]) if "S11" in c.name).holds
