import math
import shutil
from pathlib import Path

import pytest

from towpath.studies import characterise
from towpath.cells import gain_cell
from towpath.studies.characterise import (FIGURES, GAIN_CELL_VGS, GAIN_CELL_WIDTH, SURVEY, SurveyError, compare,
                                  gain_cell_ac, hand_figures, hold, ratio_within, read_survey, run_survey, survey_text)
from towpath.spice.figures import FigureError
from towpath.spice import runner
from towpath.spice.runner import SimulationError

ROOT = Path(__file__).resolve().parents[1]

# TOLERANCES
# Schematic figures over the survey's per-um figures times 180 um, at VGS = 0.6 V. The survey's 1 um fingers
# carry less current than the cell's 4.5 um ones, so gm reads 28% and gds 22% above the survey. Gate and drain
# capacitance per um hardly depend on finger width, and both read within 3% of it.
SURVEY_BANDS = {
    "gm_ms": (1.15, 1.45),
    "gds_ms": (1.05, 1.40),
    "cin_ff": (0.90, 1.10),
    "cout_ff": (0.85, 1.15),
}

# Extracted figures over the schematic's, with wire resistance extracted. The source network degenerates gm
# and gds alike, and the specification holds the extracted gm within 5% of the schematic's. Wiring only adds
# capacitance: 17 fF of gate wiring on 222 fF, and on the drain 44 fF of wiring and split-finger junctions plus
# 18 fF because the gate network's 5 ohm lets the drain move the gates through Cgd.
EXTRACTION_BANDS = {
    "gm_ms": (0.95, 1.02),
    "gds_ms": (0.95, 1.02),
    "cin_ff": (1.02, 1.25),
    "cout_ff": (1.10, 1.60),
}

# FIGURES OF THE TT RUNS
EXTRACTED = {"gm_ms": 42.859, "cin_ff": 239.67, "cout_ff": 172.29, "gds_ms": 2.3193}
SCHEMATIC = {"gm_ms": 43.921, "cin_ff": 222.4, "cout_ff": 109.96, "gds_ms": 2.3688}

LOG = """No. of Data Rows : 1
-i(vd) = 4.5214520658e-03
gm_ms = 4.3920532133e+01
cin_ff = 2.3779697852e+02
No. of Data Rows : 1
cout_ff = 1.5424352775e+02
gds_ms = 2.3687628188e+00
"""


# COMPARISON
@pytest.mark.parametrize("measured", [13.0 * 0.699, 13.0 * 1.301, 13.0 * 2, 13.0 / 2])
def test_compare_fails_just_past_the_limit(measured):
    with pytest.raises(ValueError):
        compare(measured, 13.0, 0.30)


@pytest.mark.parametrize("measured", [13.0 * 0.701, 13.0 * 1.299])
def test_compare_passes_just_inside_the_limit(measured):
    assert compare(measured, 13.0, 0.30) == pytest.approx(measured / 13.0)


@pytest.mark.parametrize("measured", [math.nan, math.inf, -math.inf, None, "13", True])
def test_compare_fails_without_a_measured_value(measured):
    with pytest.raises(ValueError):
        compare(measured, 13.0, 0.30)


@pytest.mark.parametrize("expected", [0.0, -13.0, math.nan, math.inf, None])
def test_compare_fails_without_an_expected_value(expected):
    with pytest.raises(ValueError):
        compare(13.0, expected, 0.30)


BANDS = [(name, band) for bands in (SURVEY_BANDS, EXTRACTION_BANDS) for name, band in bands.items()]


@pytest.mark.parametrize("name, band", BANDS)
def test_each_band_just_past_its_edges(name, band):
    low, high = band
    assert ratio_within(low * 1.001, 1.0, low, high) == pytest.approx(low * 1.001)
    assert ratio_within(high * 0.999, 1.0, low, high) == pytest.approx(high * 0.999)
    for ratio in (low * 0.999, high * 1.001):
        with pytest.raises(ValueError, match="outside"):
            ratio_within(ratio, 1.0, low, high)


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_the_tolerances_catch_a_factor_of_two(name, factor):
    hand = hand_figures(GAIN_CELL_WIDTH, GAIN_CELL_VGS, read_survey())
    assert hold(SCHEMATIC, hand, SURVEY_BANDS)
    assert hold(EXTRACTED, SCHEMATIC, EXTRACTION_BANDS)
    with pytest.raises(ValueError, match=name):
        hold({**SCHEMATIC, name: SCHEMATIC[name] * factor}, hand, SURVEY_BANDS)
    with pytest.raises(ValueError, match=name):
        hold({**EXTRACTED, name: EXTRACTED[name] * factor}, SCHEMATIC, EXTRACTION_BANDS)


def test_hold_fails_on_a_missing_figure():
    with pytest.raises(ValueError, match="cout_ff"):
        hold({key: value for key, value in EXTRACTED.items() if key != "cout_ff"}, SCHEMATIC, EXTRACTION_BANDS)


def test_hold_names_every_figure_out_of_band():
    with pytest.raises(ValueError, match="gm_ms.*cin_ff"):
        hold({**EXTRACTED, "gm_ms": 10.0, "cin_ff": 10.0}, SCHEMATIC, EXTRACTION_BANDS)


# DEVICE SURVEY
def test_hand_figures_from_the_survey():
    table = read_survey()
    figures = hand_figures(180, 0.60, table)
    assert figures["gm_ms"] == pytest.approx(180 * table[0.60][1])
    assert figures["cin_ff"] == pytest.approx(180 * table[0.60][2])
    assert figures["gds_ms"] == pytest.approx(180 * table[0.60][3])
    assert figures["cout_ff"] == pytest.approx(180 * table[0.60][4])
    assert hand_figures(10, 0.50, table)["gm_ms"] == pytest.approx(10 * table[0.50][1])


@pytest.mark.parametrize("width, vgs", [(180, 0.65), (0, 0.6), (-1, 0.6)])
def test_hand_figures_refuse_what_the_survey_lacks(width, vgs):
    with pytest.raises(ValueError):
        hand_figures(width, vgs, read_survey())


def test_the_committed_survey_is_the_generators_output(tmp_path):
    assert survey_text(run_survey(tmp_path)) == SURVEY.read_text()


def test_survey_rows_in_order():
    table = read_survey()
    assert list(table) == [0.50, 0.60, 0.70]
    currents = [table[vgs][0] for vgs in table]
    assert currents == sorted(currents) and currents[0] > 0


SURVEY_TEXT = SURVEY.read_text()


@pytest.mark.parametrize("text", [
    "",
    SURVEY_TEXT.replace("cout_ff_um", "cout"),
    SURVEY_TEXT.replace(",cout_ff_um", ""),
    SURVEY_TEXT.replace("0.190431", "0.19x431"),
    SURVEY_TEXT.replace("0.190431", "nan"),
    SURVEY_TEXT.replace("0.190431", ""),
    SURVEY_TEXT.replace("0.190431", "-0.190431"),
    SURVEY_TEXT.replace("0.70,", "0.65,"),
    SURVEY_TEXT.replace("0.70,", "0.60,"),
    "\n".join(line for line in SURVEY_TEXT.splitlines() if not line.startswith("0.50")),
], ids=["empty", "renamed column", "missing column", "garbled", "nan", "empty value", "negative", "other VGS",
        "VGS twice", "missing row"])
def test_bad_survey_files_fail(tmp_path, text):
    path = tmp_path / "survey.csv"
    path.write_text(text)
    with pytest.raises(SurveyError):
        read_survey(path)


def test_missing_survey_file_fails(tmp_path):
    with pytest.raises(SurveyError, match="missing"):
        read_survey(tmp_path / "absent.csv")


def _fake(tmp_path, name, body):
    script = tmp_path / name
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body", ["exit 0\n", "echo 'id_ua_um_50 = '\n", "exit 1\n"])
def test_survey_run_without_figures_fails(tmp_path, monkeypatch, body):
    monkeypatch.setattr(runner, "NGSPICE", _fake(tmp_path, "fake-ngspice", body))
    with pytest.raises((FigureError, SimulationError)):
        run_survey(tmp_path / "run")


def test_survey_without_the_kit_models_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "MODELS", "libs.tech/ngspice/absent")
    with pytest.raises(SurveyError, match="absent"):
        run_survey(tmp_path / "run")


def test_survey_command_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "NGSPICE", _fake(tmp_path, "fake-ngspice", "exit 0\n"))
    out = tmp_path / "survey.csv"
    assert characterise.main(["survey", "--out", str(out), "--folder", str(tmp_path / "run")]) == 2
    assert not out.exists() and "FigureError" in capsys.readouterr().err


# SIGNOFF SIM OUTPUT
def fake_signoff(tmp_path, monkeypatch, log=None, code=0):
    """A project root holding signoff/da4.toml and a signoff that writes log where the real one leaves it."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff/da4.toml").write_text('include = "signoff/da4.limits.toml"\n')
    folder = "build/signoff/da4.sim.gain_cell_ac/spec/gain_cell_ac/tt"
    (tmp_path / "log.txt").write_text(log or "")
    write = f"mkdir -p {folder}\ncp {tmp_path / 'log.txt'} {folder}/run.log\n" if log is not None else ""
    monkeypatch.setattr(characterise, "SIGNOFF", _fake(tmp_path, "fake-signoff", f"{write}exit {code}\n"))
    return tmp_path / folder / "run.log"


def test_figures_are_read_from_the_run_log(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, LOG)
    figures = gain_cell_ac(root=tmp_path)
    assert figures == pytest.approx({"gm_ms": 43.920532133, "cin_ff": 237.79697852, "cout_ff": 154.24352775,
                                     "gds_ms": 2.3687628188})


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("cout_ff = 1.5424352775e+02\n", ""),
    LOG.replace("1.5424352775e+02", "1.54243q2775e+02"),
    LOG.replace("1.5424352775e+02", "nan"),
    LOG.replace("1.5424352775e+02", ""),
    LOG + "gm_ms = 1.0\n",
], ids=["empty", "missing figure", "garbled", "nan", "no value", "twice"])
def test_bad_run_logs_fail(tmp_path, monkeypatch, log):
    fake_signoff(tmp_path, monkeypatch, log)
    with pytest.raises(FigureError):
        gain_cell_ac(root=tmp_path)


def test_a_stale_run_log_is_not_read(tmp_path, monkeypatch):
    stale = fake_signoff(tmp_path, monkeypatch, None)
    stale.parent.mkdir(parents=True)
    stale.write_text(LOG)
    with pytest.raises(FigureError, match="left no"):
        gain_cell_ac(root=tmp_path)


def test_a_failed_sim_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, LOG, code=1)
    with pytest.raises(SimulationError, match="failed"):
        gain_cell_ac(root=tmp_path)


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, LOG)
    monkeypatch.setattr(characterise, "SIGNOFF", str(tmp_path / "absent"))
    with pytest.raises(SimulationError, match="did not run"):
        gain_cell_ac(root=tmp_path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        gain_cell_ac(root=tmp_path)


# GAIN CELL
@pytest.fixture(scope="module")
def gain_cell_runs():
    cell = gain_cell()
    cell.write_gds(ROOT / "build/cells/gain_cell.gds")
    cell.write_spice(ROOT / "build/cells/gain_cell.spice")
    return gain_cell_ac(), gain_cell_ac(schematic=True)


def test_schematic_against_the_survey(gain_cell_runs):
    _, schematic = gain_cell_runs
    hold(schematic, hand_figures(GAIN_CELL_WIDTH, GAIN_CELL_VGS, read_survey()), SURVEY_BANDS)


def test_extracted_against_the_schematic(gain_cell_runs):
    extracted, schematic = gain_cell_runs
    hold(extracted, schematic, EXTRACTION_BANDS)


def test_a_halved_cout_in_the_bench_is_caught(tmp_path, gain_cell_runs):
    for part in ("signoff/da4.toml", "signoff/da4.limits.toml", "models", "build/cells", "benches/gain_cell_ac.sp"):
        source, target = ROOT / part, tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copyfile(source, target)
    bench = tmp_path / "benches/gain_cell_ac.sp"
    line = "let cout_ff = -imag(i(vd)) / (2 * pi * 100e6) * 1e15"
    assert line in bench.read_text()
    bench.write_text(bench.read_text().replace(line, line + " / 2"))

    extracted, schematic = gain_cell_ac(root=tmp_path), gain_cell_ac(schematic=True, root=tmp_path)
    assert extracted["cout_ff"] == pytest.approx(gain_cell_runs[0]["cout_ff"] / 2, rel=1e-3)
    with pytest.raises(ValueError, match="cout_ff"):
        hold(schematic, hand_figures(GAIN_CELL_WIDTH, GAIN_CELL_VGS, read_survey()), SURVEY_BANDS)
