import math

import pytest

from towpath.sizing import survey as sv
from towpath.sizing.corners import Corner, CornerError, corner, load_corners, worst
from towpath.spice.figures import FigureError

STEPS = (500, 525)


def _output(steps=STEPS, value=1.5):
    return "\n".join(f"{name}_{mv} = {value:.6e}" for mv in steps for name in sv.FIGURES) + "\n"


# READING THE SURVEY'S OUTPUT
def test_output_is_read_for_every_step():
    rows = sv.read_output(_output(), STEPS)
    assert set(rows) == set(STEPS)
    assert rows[525]["gm_ms"] == pytest.approx(1.5)


def test_missing_output_fails():
    with pytest.raises(FigureError):
        sv.read_output("", STEPS)


def test_truncated_output_fails():
    text = _output()
    with pytest.raises(FigureError, match="missing"):
        sv.read_output(text[: len(text) // 2], STEPS)


def test_garbled_output_fails():
    text = _output().replace("gm_ms_525 = 1.500000e+00", "gm_ms_525 = 1.5e+0x0")
    with pytest.raises(FigureError):
        sv.read_output(text, STEPS)


# THE DROP ACROSS RD
def test_drop_against_hand_calculation():
    # 4 x 1.75 / 9.28 /V = 0.7543 V, so the line sits at 1.08 - 0.7543 = 0.3257 V, 0.1167 V over 0.209 V
    budget = sv.drain_budget(1.08, 1.75, 9.28, 0.209, stages=4, drain_feed_cells=0)
    assert budget["drop_v"] == pytest.approx(0.75431, abs=1e-5)
    assert budget["line_v"] == pytest.approx(0.32569, abs=1e-5)
    assert budget["headroom_v"] == pytest.approx(0.11669, abs=1e-5)
    assert not budget["short"]


def test_line_below_vdsat_is_reported():
    # 4 x 1.75 / 7 /V = 1.0 V leaves 0.08 V, below a vdsat of 0.209 V
    budget = sv.drain_budget(1.08, 1.75, 7.0, 0.209, stages=4, drain_feed_cells=0)
    assert budget["line_v"] == pytest.approx(0.08)
    assert budget["short"]


def test_line_just_above_vdsat_is_not_short():
    assert not sv.drain_budget(1.08, 1.75, 7.0, 0.0799, stages=4, drain_feed_cells=0)["short"]


def test_drop_with_the_feed_against_hand_calculation():
    # the feed carries one cell's current of four: 3 x 1.9 / 9.28 /V = 0.6142 V, so the line sits at 0.4658 V
    budget = sv.drain_budget(1.08, 1.9, 9.28, 0.209, stages=4, drain_feed_cells=1)
    assert budget["drop_v"] == pytest.approx(0.61422, abs=1e-5)
    assert budget["line_v"] == pytest.approx(0.46578, abs=1e-5)


@pytest.mark.parametrize("bad", [-0.01, 4, 4.5, float("nan"), None, True])
def test_drop_refuses_a_feed_outside_its_range(bad):
    with pytest.raises(ValueError):
        sv.drain_budget(1.08, 1.75, 9.28, 0.2, stages=4, drain_feed_cells=bad)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None, "9.28"])
def test_drop_refuses_a_bad_gm_over_id(bad):
    with pytest.raises(ValueError):
        sv.drain_budget(1.08, 1.75, bad, 0.2)


# OPERATING POINT
def _rows(products, rd=50.0):
    return {mv: {"gm_ms": p / rd * 1e3, "rd_ohm": rd, "vline": 1.0 - k * 0.1, "vgs": None}
            for k, (mv, p) in enumerate(zip((500, 525, 550), products))}


def test_operating_point_interpolates_between_steps():
    point = sv.operating_point(_rows((1.5, 1.7, 1.9)), gm_rd=1.8)
    assert point["vgs"] == pytest.approx(0.5375)
    assert point["vline"] == pytest.approx(0.85)


def test_operating_point_out_of_the_sweep_fails():
    with pytest.raises(sv.SurveyError, match="never reaches"):
        sv.operating_point(_rows((1.5, 1.6, 1.7)), gm_rd=1.75)


# SECOND READINGS
def test_ratio_just_past_the_tolerance_fails():
    assert sv.ratio_check("x", 1.029, 1.0, 0.03)[2] == pytest.approx(1.029)
    with pytest.raises(sv.SurveyError):
        sv.ratio_check("x", 1.031, 1.0, 0.03)
    with pytest.raises(sv.SurveyError):
        sv.ratio_check("x", 0.969, 1.0, 0.03)


def test_ratio_refuses_a_missing_reading():
    with pytest.raises(sv.SurveyError):
        sv.ratio_check("x", float("nan"), 1.0, 0.03)
    with pytest.raises(sv.SurveyError):
        sv.ratio_check("x", 1.0, 0.0, 0.03)


def _point(**changes):
    finger, length, fingers = sv._finger()
    rg = sv.gate_resistance_hand(finger, length, fingers)[0]
    point = {"gm_ms": 35.0, "gm_slope_ms": 35.0, "sch_gm_ms": 35.7, "model_gm_ms": 35.7, "sch_cgs_ff": 142.6,
             "model_cgs_ff": 142.6, "sch_cgd_ff": 74.6, "model_cgd_ff": 74.6, "sch_rg_ohm": rg, "model_rg_ohm": rg,
             "cgs_ff": 146.7, "cgd_ff": 90.9, "swing_all_1g": 2.89, "load_all_ff_1g": 146.7 + 3.89 * 90.9}
    point.update(changes)
    return point


def test_second_readings_pass_on_agreeing_figures():
    assert all(abs(ratio - 1) < 1e-9 for _, _, ratio in sv.second_readings(_point()).values())


def test_miller_load_with_the_swing_left_out_fails():
    # Cgs + Cgd alone, as if the drain were not swinging
    with pytest.raises(sv.SurveyError, match="Miller"):
        sv.second_readings(_point(load_all_ff_1g=146.7 + 90.9))


def test_cgs_and_cgd_swapped_fail():
    with pytest.raises(sv.SurveyError, match="model Cgs"):
        sv.second_readings(_point(sch_cgs_ff=74.6, sch_cgd_ff=142.6))


def test_gm_twice_the_slope_fails():
    with pytest.raises(sv.SurveyError, match="gm"):
        sv.second_readings(_point(gm_ms=70.0))


# HAND VALUES
def test_gate_resistance_by_hand():
    # RINT/(W·L) = 1.3025e-11 / (4.5e-6 x 0.13e-6) = 22.26 ohm a finger, over 40 fingers
    interface, poly = sv.gate_resistance_hand(4.5, 0.13, 40)
    assert interface == pytest.approx(22.265 / 40, rel=1e-3)
    # 3 ohm/sq x (0.1 + 4.5/6) / (2 x 0.13) = 9.81 ohm a finger
    assert poly == pytest.approx(9.8077 / 40, rel=1e-3)


def test_section_capacitance():
    assert sv.section_capacitance(20e9, 50) == pytest.approx(318.31, abs=0.01)


def test_gate_node_cutoff():
    node = sv.gate_node(400.0, 30.0, 6.0)
    assert node["excess_ff"] == pytest.approx(436.0 - 318.31, abs=0.01)
    assert node["cutoff_ghz"] == pytest.approx(20 * math.sqrt(318.31 / 436.0), rel=1e-4)


def test_rppd_length_for_50_ohm():
    # (50 - 2 x 35e-6/10e-6) x 10.006 / 260 = 1.6549 um
    assert sv.rppd_length_um(50, 10) == pytest.approx(1.655)


def test_rppd_too_narrow_for_its_heads_fails():
    with pytest.raises(ValueError, match="heads"):
        sv.rppd_length_um(50, 1)


# CORNERS
def test_corners_of_the_specification():
    names = [c.name for c in load_corners()]
    assert names == ["tt", "slow_hot", "fast_cold"]


def test_corner_header_names_its_libraries(tmp_path):
    header = Corner("slow_hot", "ss", 1.08, 125, "wcs", "wcs").header(tmp_path)
    assert "cornerMOSlv.lib mos_ss" in header and "cornerRES.lib res_wcs" in header
    assert ".temp 125" in header and ".param vdd=1.08" in header


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        load_corners(tmp_path / "none.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(CornerError, match="can't be read"):
        load_corners(path)


@pytest.mark.parametrize("entry", [
    {"name": "x", "process": "nokit", "vdd": 1.2, "temp": 27},
    {"name": "x", "process": "tt", "vdd": 0, "temp": 27},
    {"name": "x", "process": "tt", "vdd": 1.2, "temp": "hot"},
    {"name": "x", "process": "tt", "vdd": 1.2, "temp": 27, "res": "high"},
    {"process": "tt", "vdd": 1.2, "temp": 27},
])
def test_bad_corner_fails(entry):
    with pytest.raises(CornerError):
        corner(entry)


# WORST CORNER
def test_worst_least_in_both_orders():
    assert worst({"tt": 0.54, "slow_hot": 0.33}, "min") == ("slow_hot", 0.33)
    assert worst({"slow_hot": 0.33, "tt": 0.54}, "min") == ("slow_hot", 0.33)


def test_worst_greatest_in_both_orders():
    assert worst({"tt": 499.0, "fast_cold": 531.0}, "max") == ("fast_cold", 531.0)
    assert worst({"fast_cold": 531.0, "tt": 499.0}, "max") == ("fast_cold", 531.0)


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt": float("nan")}, "min"), ({"tt": True}, "max"),
                                           ({"tt": 1.0}, "least")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def test_misses_just_past_each_sense_and_refuses_a_bad_one():
    from towpath.sizing.corners import misses

    assert misses(6.99, "min", 7.0) and not misses(7.0, "min", 7.0)
    assert misses(-9.99, "max", -10.0) and not misses(-10.0, "max", -10.0)
    with pytest.raises(ValueError):
        misses(7.0, "least", 7.0)


@pytest.mark.parametrize("bad", [-0.01, 4, None, True])
def test_survey_deck_refuses_a_feed_outside_its_range(bad):
    with pytest.raises(ValueError, match="cells' current"):
        sv.deck(None, "/nowhere", drain_feed_cells=bad)
