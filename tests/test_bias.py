import math
import stat
from pathlib import Path

import pytest

from towpath.cells import gain_cell
from towpath.netlist import circuit_from_spice
from towpath.sizing import bias
from towpath.sizing.corners import Corner, load_corners
from towpath.sizing.survey import spiceinit
from towpath.spice import runner
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import load_tech

CASES = Path(__file__).parent / "cases"
HAND = dict(k=4, replica_fingers=4, mirror_ratio=4, cell_gm_id=10.0, cell_replica_ratio=1.0, core_gm_id=5.0,
            gm_r_ratio=1.0, resistor_width_um=2.0)


# SIZING EQUATIONS
def test_sizing_against_hand_values():
    # 1.75 / 50 ohm = 35 mS, at 10 /V 3.5 mA a cell, 4 of its 40 fingers take 350 uA, a quarter of that is
    # 87.5 uA a core branch, at 5 /V M1 has 0.4375 mS, so R = 2(1 - 1/2) / 0.4375 mS = 2285.7 ohm, and an
    # rppd 2 um wide is (2285.7 - 35) * 2.006 / 260 = 17.365 um long
    design = bias.size_bias(180, 1.75, 50, **HAND)
    assert design.cell_gm == pytest.approx(35e-3)
    assert design.cell_current == pytest.approx(3.5e-3)
    assert design.replica_current == pytest.approx(350e-6)
    assert design.core_current == pytest.approx(87.5e-6)
    assert design.core_gm == pytest.approx(0.4375e-3)
    assert design.r_ohm == pytest.approx(2285.71, abs=0.01)
    assert design.resistor_length_um == pytest.approx(17.365)


def test_a_cell_above_its_share_of_the_replica_takes_less_replica_current():
    # a cell that draws 1.25 times its fingers' share of the replica's current: 3.5 mA / 1.25 x 4/40 = 280 uA
    design = bias.size_bias(180, 1.75, 50, **dict(HAND, cell_replica_ratio=1.25))
    assert design.replica_current == pytest.approx(280e-6)
    assert design.core_current == pytest.approx(70e-6)


def test_drain_feed_against_hand_values():
    # one cell's current of 40 fingers at a ratio of 8: F1 takes 5 fingers, 3.5 mA x 5/40 = 437.5 uA, F2 is
    # 437.5 uA / (9 uA/um x 5 um) = 9.7, so 10 fingers, and F3 sources 8 x 437.5 uA = 3.5 mA
    design = bias.size_bias(180, 1.75, 50, **HAND)
    assert (design.drain_feed_replica_fingers, design.drain_feed_diode_fingers) == (5, 10)
    assert design.drain_feed_replica_current == pytest.approx(437.5e-6)
    assert design.drain_feed_current == pytest.approx(3.5e-3)
    # 0.6 of a cell: 40 x 0.6 / 8 = 3 fingers, 262.5 uA, 5.8 so 6 diode fingers, 2.1 mA
    small = bias.size_bias(180, 1.75, 50, **dict(HAND, drain_feed_cells=0.6))
    assert (small.drain_feed_replica_fingers, small.drain_feed_diode_fingers) == (3, 6)
    assert small.drain_feed_current == pytest.approx(2.1e-3)


def test_the_drain_feed_is_its_own_section_between_the_replica_and_the_startup_group():
    design = bias.size_bias(180, 1.75, 50, **HAND)
    assert list(design.devices()) == ["CORE", "OUTPUT REPLICA", "DRAIN FEED", "START-UP"]
    f1, f2, f3, f4 = design.devices()["DRAIN FEED"]
    assert f1.nodes == ("fgate", "OUT", "VSS", "VSS") and f1.params == {"w": "22.5u", "l": "0.13u", "ng": 5}
    assert f2.nodes == ("fgate", "fgate", "VDD", "VDD") and f2.params == {"w": "50u", "l": "0.5u", "ng": 10}
    assert f3.nodes == ("fdrain", "fgate", "VDD", "VDD") and f3.params == {"w": "400u", "l": "0.5u", "ng": 80}
    assert f4.model == "rsil" and f4.nodes == ("fdrain", "DFEED", "VSS")


def test_a_larger_ratio_takes_a_larger_resistor():
    # 2(1 - 1/3) = 4/3, so R = 4/3 / 0.4375 mS = 3047.6 ohm
    assert bias.size_bias(180, 1.75, 50, **dict(HAND, k=9)).r_ohm == pytest.approx(3047.62, abs=0.01)


def test_square_law_gm_r():
    assert bias.core_gm_r_hand(4) == pytest.approx(1.0)
    assert bias.core_gm_r_hand(9) == pytest.approx(4 / 3)
    with pytest.raises(ValueError):
        bias.core_gm_r_hand(1)


def test_default_sizes_follow_the_densities():
    design = bias.size_bias()
    # 78.2 uA a branch: two core fingers of 4.5 um at 9.1 uA/um, eleven PMOS fingers of 10 um at 0.7 uA/um
    assert (design.core_fingers, design.pmos_fingers) == (2, 11)


# BAD INPUTS
@pytest.mark.parametrize("name, value, message", [
    ("cell_width_um", 0, "outside 4.5 to 1000 um"),
    ("cell_width_um", -180, "outside 4.5 to 1000 um"),
    ("cell_width_um", 182, "not a whole number of 4.5 um fingers"),
    ("cell_width_um", 1004.5, "outside 4.5 to 1000 um"),
    ("gm_rd", 0, "outside 0.1 to 5"),
    ("gm_rd", math.nan, "not a number"),
    ("gm_rd", "1.75", "not a number"),
    ("gm_rd", True, "not a number"),
    ("rd_ohm", 0, "outside 10 to 200 ohm"),
    ("k", 1, "outside 2 to 16"),
    ("k", 0.5, "not a whole number"),
    ("k", 2.5, "not a whole number"),
    ("k", 17, "outside 2 to 16"),
    ("replica_fingers", 0, "outside 1 to 40"),
    ("mirror_ratio", 0, "outside 1 to 16"),
    ("cell_gm_id", -10.69, "outside 1 to 30 /V"),
    ("core_gm_id", 0, "outside 1 to 30 /V"),
    ("gm_r_ratio", 2.0, "outside 0.5 to 1.5"),
    ("cell_replica_ratio", 0.49, "outside 0.5 to 1.5"),
    ("cell_replica_ratio", 1.51, "outside 0.5 to 1.5"),
    ("drain_feed_cells", 0.24, "outside 0.25 to 2"),
    ("drain_feed_cells", 2.01, "outside 0.25 to 2"),
    ("drain_feed_ratio", 0, "outside 1 to 16"),
    ("drain_feed_ratio", 8.5, "not a whole number"),
    ("drain_feed_ratio", 17, "outside 1 to 16"),
    ("core_length_um", 0.12, "outside 0.13 to 10 um"),
    ("core_length_um", 10.5, "outside 0.13 to 10 um"),
    ("resistor_width_um", 0.45, "outside 0.5 to 20 um"),
])
def test_bad_input_fails_with_its_value_and_range(name, value, message):
    with pytest.raises(ValueError, match=message) as error:
        bias.size_bias(**{name: value})
    assert str(error.value).startswith(name)


def test_replica_wider_than_the_cell_fails():
    with pytest.raises(ValueError, match="above the cell's 2 fingers"):
        bias.size_bias(cell_width_um=9, replica_fingers=3)


def test_inputs_at_their_limits_pass():
    bias.size_bias(k=2)
    bias.size_bias(cell_width_um=4.5, replica_fingers=1)
    bias.size_bias(resistor_width_um=0.5, core_length_um=10)


# THE NETLIST
def test_the_generator_holds_kit_devices_only():
    text = bias.size_bias().subckt_text()
    circuit = circuit_from_spice(text)
    assert circuit.name == "da4_bias"
    assert circuit.ports == ["VDD", "VSS", "OUT", "DFEED"]
    assert {device.model for device in circuit.devices} == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil"}
    assert " m=" not in text


def test_the_startup_group_is_its_own_section():
    lines = bias.size_bias().subckt_text().splitlines()
    group = lines[lines.index("* START-UP") + 1:-1]
    assert [line.split()[0] for line in group] == ["XS1", "XS2", "XS3"]
    rest = [line for line in lines if line not in group]
    assert not any(" start " in line for line in rest)


def test_the_replica_is_the_cells_finger():
    design = bias.size_bias()
    devices = {device.name: device for group in design.devices().values() for device in group}
    assert devices["M6"].params == {"w": "18u", "l": "0.13u", "ng": 4}
    assert devices["M6"].nodes == ("OUT", "OUT", "VSS", "VSS")
    assert devices["M5"].params["ng"] == design.mirror_ratio * devices["M4"].params["ng"]
    assert devices["M2"].params["ng"] == design.k * devices["M1"].params["ng"]


# READING THE BENCH
def _output(value=1.5):
    return "\n".join(f"{name} = {value:.6e}" for name in bias.FIGURES) + "\n"


def test_output_is_read():
    assert bias.read_output(_output())["gm_ms"] == pytest.approx(1.5)


def test_missing_output_fails():
    with pytest.raises(FigureError):
        bias.read_output("")


def test_truncated_output_fails():
    text = _output()
    with pytest.raises(FigureError, match="missing"):
        bias.read_output(text[: len(text) // 2])


def test_garbled_output_fails():
    with pytest.raises(FigureError):
        bias.read_output(_output().replace("gm_ms = 1.500000e+00", "gm_ms = 1.5e+0x0"))


# CORNER RESULTS
TT = Corner("tt", "tt", 1.2, 27)
SLOW = Corner("slow_hot", "ss", 1.08, 125, "wcs", "wcs")
FAST = Corner("fast_cold", "ff", 1.32, -40, "bcs", "bcs")


def _figures(**changes):
    figures = {name: 1.0 for name in bias.FIGURES}
    figures.update(gm_ms=35.0, rd_ohm=50.0, line_v=0.555, gate_v=0.570, out_v=0.570, gate_end_v=0.570,
                   line_end_v=0.555, out_end_v=0.570, line_end_ma=13.0, core_ua=81.7, held_core_ua=81.7, m3_ua=81.7,
                   m4_ua=81.7, m5_ua=326.0, bias_ua=490.0, held_ua=335.0, core_gm_ms=0.554, core_r_ohm=1757.0,
                   gate_settle_us=8.0, line_settle_us=9.5)
    figures.update({name: 0.25 for name in bias.MARGIN_FIGURES})
    figures.update(changes)
    return figures


def _result(corner, design, **changes):
    return bias.analyse(corner, _figures(**changes), design)


def test_gm_rd_spread_picks_both_ends_in_either_order():
    design = bias.size_bias()
    low = _result(SLOW, design, gm_ms=31.0)
    high = _result(FAST, design, gm_ms=36.0)
    for results in ([low, high], [high, low]):
        (low_name, _), (high_name, _), width = bias.spread(results)
        assert (low_name, high_name) == ("slow_hot", "fast_cold")
        assert width == pytest.approx(0.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_output_current_is_found_in_either_order(order):
    design = bias.size_bias()
    results = [_result(SLOW, design, held_ua=149.0), _result(FAST, design, held_ua=300.0)]
    failures = bias.corner_checks([results[k] for k in order], design)
    assert failures == ["the least output current with OUT at 0 V is 149 uA at slow_hot, below 150 uA"]


def test_output_current_at_its_limit_passes():
    design = bias.size_bias()
    assert bias.corner_checks([_result(SLOW, design, held_ua=150.0)], design) == []


def test_gm_rd_just_past_its_tolerance_fails():
    design = bias.size_bias()
    inside = _result(TT, design, gm_ms=35.0 * 1.029)
    outside = _result(TT, design, gm_ms=35.0 * 1.031)
    assert bias.corner_checks([inside], design) == []
    assert "outside 1.75 ± 3%" in bias.corner_checks([outside], design)[0]


def test_a_device_out_of_saturation_fails():
    design = bias.size_bias()
    failures = bias.corner_checks([_result(SLOW, design, margin_m2_v=-0.001)], design)
    assert failures == ["slow_hot: M2 is 0.001 V short of saturation"]


@pytest.mark.parametrize("lower, higher", [("m2", "m5"), ("m5", "m2")])
def test_the_least_margin_is_found_in_either_order(lower, higher):
    design = bias.size_bias()
    result = _result(SLOW, design, **{f"margin_{lower}_v": 0.04, f"margin_{higher}_v": 0.05})
    assert result.derived["least_margin"] == (lower, 0.04)


def test_a_device_just_in_saturation_passes():
    design = bias.size_bias()
    assert bias.corner_checks([_result(SLOW, design, margin_m2_v=0.001)], design) == []


# STARTED
def test_a_started_generator_passes_at_the_edge_of_the_band():
    figures = _figures(gate_end_v=0.570 * 1.0099, line_end_v=0.555 * 0.9901)
    assert bias.started(figures, 13.1)


@pytest.mark.parametrize("changes", [dict(gate_end_v=0.570 * 1.0101), dict(line_end_v=0.555 * 0.9899)])
def test_a_node_just_outside_the_band_has_not_started(changes):
    assert not bias.started(_figures(**changes), 13.1)


def test_cells_drawing_half_the_sizings_current_have_started():
    # 4 x 3.274 mA = 13.10 mA, so the line must end with at least 6.55 mA
    assert bias.started(_figures(line_end_ma=6.55), 13.1)
    assert not bias.started(_figures(line_end_ma=6.54), 13.1)


def test_a_dead_operating_point_has_not_started():
    # a bias that is off in its operating point as well ends where it began
    figures = _figures(gate_v=0.0, gate_end_v=0.0, line_v=1.2, line_end_v=1.2, line_end_ma=0.0)
    assert not bias.started(figures, 13.1)


# SECOND READINGS
def test_settling_budget_against_hand_value():
    # 1.15 nF x 0.57 V / 335 uA = 1.957 us, and (1 kohm + 285.7 ohm) x 1.15 nF x ln(7 x 0.57 / 0.00555) = 9.726 us
    assert bias.settle_hand_us(1.15e-9, 0.57, 0.555, 335e-6, 1000, 3.5e-3, 7.0) == pytest.approx(11.683, abs=0.002)


def test_settling_budget_refuses_a_dead_output():
    with pytest.raises(ValueError, match="output current"):
        bias.settle_hand_us(1.15e-9, 0.57, 0.555, 0.0, 1000, 3.5e-3, 7.0)


def _readings(**changes):
    design = bias.size_bias()
    # the default sizes: 78.24 uA a core branch, the replica at 313.0 uA, F1 at 5/4 of it (391.2 uA) and F3 at
    # 8 times F2; the line sits at 1.2 V less (4 x 3.2883 mA - 3.1296 mA) x 50 ohm = 0.6988 V, and the bias
    # draws 78.24 + 78.24 + 313.0 + 391.2 + 3129.6 = 3990.3 uA
    figures = _figures(gm_ms=35.0, probe_gm_ms=35.0, rd_ohm=50.0, probe_ma=3.2883, line_v=0.6988,
                       core_gm_ms=0.5426, core_r_ohm=1843.0, core_ua=78.24, core_m2_ua=78.24, replica_ua=313.0,
                       held_ua=313.0, mirror_ua=78.24, bias_ua=3990.3, replica_gm_ms=3.5, gate_v=0.57,
                       f1_ua=391.2, f2_ua=391.2, f3_ua=3129.6, gate_settle_us=9.0, line_settle_us=9.0)
    figures.update(changes)
    return bias.second_readings(bias.analyse(TT, figures, design), design)


def test_agreeing_figures_pass_every_second_reading():
    failures = {name: failure for name, (*_, failure) in _readings().items() if failure}
    assert failures == {}


@pytest.mark.parametrize("changes, reading", [
    (dict(core_r_ohm=2 * 1805.0), "gm·R of M1"),
    (dict(gm_ms=2 * 35.0), "gm of the probe"),
    (dict(held_ua=2 * 330.0), "OUT at 0 V"),
    (dict(core_ua=2 * 78.24), "M1's current"),
    (dict(f1_ua=2 * 391.2), "F1's current"),
    (dict(f1_ua=391.2 / 2), "F1's current"),
    (dict(f3_ua=2 * 3129.6), "drain feed's current"),
    (dict(f3_ua=3129.6 / 2), "drain feed's current"),
    (dict(gate_settle_us=20.0), "settling"),
])
def test_a_factor_of_two_fails_its_second_reading(changes, reading):
    failed = [name for name, (*_, failure) in _readings(**changes).items() if failure]
    assert any(reading in name for name in failed)


# NGSPICE
def _tt():
    return [c for c in load_corners() if c.name == "tt"]


def test_square_law_core_against_the_hand_value(tmp_path):
    # level 1 devices without body effect or channel-length modulation give exactly 2(1 - 1/sqrt(K))
    output = run_ngspice((CASES / "bias_square_law.sp").read_text(), tmp_path, 60)
    figures = parse_figures(output, ["gm_r", "core_ua"])
    assert figures["gm_r"] == pytest.approx(bias.core_gm_r_hand(4), rel=0.01)
    # I = 2(1 - 1/2)^2 / (100 uA/V2 x 1 x (10 kohm)^2) = 50 uA
    assert figures["core_ua"] == pytest.approx(50.0, rel=0.01)


def test_the_startup_group_injects_only_while_the_core_is_off(tmp_path):
    kit_root = load_tech("ihp-sg13g2").root
    devices = bias.size_bias().devices()["START-UP"]
    lines = ["start-up group alone", _tt()[0].header(kit_root), *(device.line() for device in devices),
             "Vdd VDD 0 dc 1.2", "Vss VSS 0 dc 0", "Vp pgate 0 dc 1.2", "Vn ngate 0 dc 0",
             ".control", "set num_threads=1"]
    for state, ngate, pgate in (("off", 0.0, 1.2), ("on", 0.57, 0.55)):
        lines += [f"alter vn dc = {ngate}", f"alter vp dc = {pgate}", "op",
                  f"let {state}_ua = -i(vp) * 1e6", f'echo "{state}_ua = $&{state}_ua"']
    lines += [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(spiceinit(kit_root))
    figures = parse_figures(run_ngspice("\n".join(lines) + "\n", tmp_path, 60), ["off_ua", "on_ua"])
    assert figures["off_ua"] > 10.0
    assert abs(figures["on_ua"]) < 0.001


@pytest.fixture
def schematic_cell(tmp_path):
    path = tmp_path / "gain_cell.spice"
    gain_cell().write_spice(path)
    return path


def test_bench_at_tt(tmp_path, schematic_cell):
    design = bias.size_bias()
    result, = bias.bench(design, tmp_path / "run", schematic_cell, corners=_tt())
    assert result.derived["started"]
    assert bias.corner_checks([result], design) == []
    failures = {name: failure for name, (*_, failure) in bias.second_readings(result, design).items() if failure}
    assert failures == {}


@pytest.mark.xfail(strict=True, reason="with K = 4 the zero-current state of the core is unstable in the kit's "
                                       "models, so the core starts from the VDD ramp without its start-up group")
def test_the_generator_without_its_startup_group_stays_off(tmp_path, schematic_cell):
    design = bias.size_bias()
    lines = design.subckt_text().splitlines()
    group = lines[lines.index("* START-UP"):-1]
    text = "\n".join(line for line in lines if line not in group) + "\n"
    result, = bias.bench(design, tmp_path / "run", schematic_cell, corners=_tt(), bias_text=text)
    assert not result.derived["started"]


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="make cells"):
        bias.bench(folder=tmp_path / "run", cell=tmp_path / "absent.spice", corners=_tt())


def _fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.mark.parametrize("body, error", [
    ("exit 0", FigureError),
    ("echo 'gm_ms = 35.0'", FigureError),
    ("echo last words\nexit 1", SimulationError),
])
def test_a_run_without_its_figures_fails(tmp_path, monkeypatch, schematic_cell, body, error):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, body))
    with pytest.raises(error):
        bias.bench(folder=tmp_path / "run", cell=schematic_cell, corners=_tt())


def test_the_command_fails_when_ngspice_prints_nothing(tmp_path, monkeypatch, schematic_cell, capsys):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, "exit 0"))
    assert bias.main(["--folder", str(tmp_path / "run"), "--cell", str(schematic_cell)]) == 2
    assert "FigureError" in capsys.readouterr().err


def test_own_current_against_hand_value():
    # the hand sizes: two core branches of 87.5 uA, the replica's 350 uA and F1's 437.5 uA, 962.5 uA in all;
    # F3's 3.5 mA flows into the cells and is not the generator's own
    assert bias.size_bias(180, 1.75, 50, **HAND).own_current == pytest.approx(962.5e-6)
