from pathlib import Path

import pytest

from towpath.cells import gain_cell
from towpath.characterise import (GAIN_CELL_WIDTH, GM_TOLERANCE, compare, gain_cell_ac, hand_gm_ms, parse_sim,
                                  require)

ROOT = Path(__file__).resolve().parents[1]
LINE = "gain_cell_ac tt: gm_ms=43.921, cin_ff=237.8, cout_ff=154.24, gds_ms=2.3688"


def test_hand_gm_from_the_survey():
    assert hand_gm_ms(180, 0.60) == pytest.approx(35.46)
    assert hand_gm_ms(10, 0.50) == pytest.approx(0.84)


@pytest.mark.parametrize("width, vgs", [(180, 0.65), (0, 0.6), (-1, 0.6)])
def test_hand_gm_refuses_what_the_survey_lacks(width, vgs):
    with pytest.raises(ValueError):
        hand_gm_ms(width, vgs)


def test_parse_reads_every_figure():
    figures = parse_sim(f"other line\n{LINE}\nNot a sign-off.\n", "gain_cell_ac", "tt")
    assert figures == {"gm_ms": 43.921, "cin_ff": 237.8, "cout_ff": 154.24, "gds_ms": 2.3688}


@pytest.mark.parametrize("text", [
    "",
    "gain_cell_ac slow_hot: gm_ms=40",
    LINE + "\n" + LINE,
    "gain_cell_ac tt: gm_ms=4x3, cin_ff=237.8",
    "gain_cell_ac tt: gm_ms=nan, cin_ff=237.8",
    "gain_cell_ac tt: gm_ms=",
])
def test_parse_fails_on_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        parse_sim(text, "gain_cell_ac", "tt")


def test_require_fails_on_a_missing_figure():
    with pytest.raises(ValueError, match="cout_ff"):
        require({"gm_ms": 1.0, "cin_ff": 2.0}, ["gm_ms", "cin_ff", "cout_ff"])


@pytest.mark.parametrize("measured", [13.0 * 0.699, 13.0 * 1.301, 13.0 * 2, 13.0 / 2])
def test_compare_fails_just_past_the_limit(measured):
    with pytest.raises(ValueError):
        compare(measured, 13.0, GM_TOLERANCE)


@pytest.mark.parametrize("measured", [13.0 * 0.701, 13.0 * 1.299])
def test_compare_passes_just_inside_the_limit(measured):
    assert compare(measured, 13.0, GM_TOLERANCE) == pytest.approx(measured / 13.0)


def test_extracted_gm_against_the_survey(monkeypatch):
    monkeypatch.chdir(ROOT)
    gain_cell().write(ROOT / "build" / "cells")
    figures = gain_cell_ac()
    ratio = compare(figures["gm_ms"], hand_gm_ms(GAIN_CELL_WIDTH, 0.60), GM_TOLERANCE)
    assert 1.0 < ratio < 1.3
    assert 150 < figures["cin_ff"] < 400
    assert 0 < figures["cout_ff"] < figures["cin_ff"]
