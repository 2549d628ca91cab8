import math
from pathlib import Path

import pytest

from towpath.netlist import circuit_from_spice, to_spice
from towpath.sizing import da as sizing
from towpath.sizing.amplifier import ROWS, pick, shortfall
from towpath.sizing.passives import PassiveError, mim, mim_value, resistor

LOADS = sizing.Loads(gate_cell=334e-15, gate_least=238e-15, drain_cell=169e-15, spiral=34.6e-15, tap=6.1e-15)


# LINE VALUES
def test_section_against_hand_calculation():
    # C = 1/(pi·20 GHz·50 ohm) = 318.3 fF, L = 50²·C = 0.7958 nH
    line = sizing.line(20e9, 50.0, 1.7, 4, LOADS.drain_cell + LOADS.spiral + LOADS.tap)
    assert line.capacitance == pytest.approx(318.31e-15, rel=1e-4)
    assert line.inductance == pytest.approx(0.79577e-9, rel=1e-4)

    # m = 1/1.7: L m/2 = 0.2341 nH, C1 = (1 - m²) C/(2m) = 176.9 fF, C2 = m C/2 = 93.6 fF
    m = 1 / 1.7
    assert line.termination.l == pytest.approx(m * 0.79577e-9 / 2, rel=1e-4)
    assert line.termination.c1 == pytest.approx((1 - m**2) * 318.31e-15 / (2 * m), rel=1e-4)
    assert line.termination.c2 == pytest.approx(m * 318.31e-15 / 2, rel=1e-4)


def test_padding_brings_inner_nodes_to_c():
    load = LOADS.drain_cell + LOADS.spiral + LOADS.tap
    line = sizing.line(20e9, 50.0, 1.7, 4, load)
    inner = line.padding[1]
    assert inner.farad == pytest.approx(318.31e-15 - load, rel=0.02)
    assert line.padding[0] is None and line.padding[3] is None  # the end nodes already hold more than C/2


# NODE CAPACITANCE AGAINST ITS TARGET
C_HZ20 = 1 / (math.pi * 20e9 * 50.0)  # 318.3 fF
M = 1 / 1.7
END = C_HZ20 / 2 * (1 + M)  # 252.8 fF


def test_inner_node_over_c_is_refused():
    with pytest.raises(sizing.SizingError, match=r"node g2 holds 319\.3 fF"):
        sizing.line(20e9, 50.0, 1.7, 4, [200e-15, C_HZ20 + 1e-15, 200e-15, 200e-15], prefix="g")


def test_inner_node_at_c_is_accepted():
    line = sizing.line(20e9, 50.0, 1.7, 4, [200e-15, C_HZ20 - 0.1e-15, 200e-15, 200e-15], prefix="g")
    assert line.nodes[1].padding is None and line.nodes[1].excess == pytest.approx(-0.1e-15, abs=1e-18)


def test_padded_end_node_just_over_its_target_is_reported():
    line = sizing.line(20e9, 50.0, 1.7, 4, C_HZ20 / 2 + 1e-15, ends="padded")
    first, last = line.nodes[0], line.nodes[-1]
    assert first.padding is None and first.c2.farad == pytest.approx(M * C_HZ20 / 2, rel=0.02)
    assert first.target == pytest.approx(END)
    assert first.excess == pytest.approx(1e-15 + first.c2.farad - M * C_HZ20 / 2, abs=1e-18)
    assert last.excess == first.excess


def test_padded_end_node_just_under_c_half_is_padded():
    line = sizing.line(20e9, 50.0, 1.7, 4, C_HZ20 / 2 - 80e-15, ends="padded")
    assert line.nodes[0].padding.farad == pytest.approx(80e-15, rel=0.02)
    assert line.nodes[0].drawn == pytest.approx(END, rel=0.01)


def test_end_load_between_c_half_and_target_takes_the_place_of_c2():
    load = C_HZ20 / 2 + 40e-15
    line = sizing.line(20e9, 50.0, 1.7, 4, load)
    assert line.m == pytest.approx(M)
    assert line.nodes[0].padding is None
    assert line.nodes[0].c2.farad == pytest.approx(END - load, rel=0.02)
    assert line.nodes[0].drawn == pytest.approx(END, rel=0.005)


def test_end_load_just_over_its_target_raises_m():
    # m = 2·load/C - 1, and the section is derived again from it: L = m·L/2, C1 = (1 - m²)·C/(2m), no C2
    load = END + 1e-15
    line = sizing.line(20e9, 50.0, 1.7, 4, load)
    m = 2 * load / C_HZ20 - 1
    assert line.m == pytest.approx(m) and line.m > M
    assert line.termination.l == pytest.approx(m * 0.79577e-9 / 2, rel=1e-4)
    assert line.termination.c1 == pytest.approx((1 - m**2) * C_HZ20 / (2 * m), rel=1e-6)
    assert line.nodes[0].c2 is None and line.nodes[0].excess == pytest.approx(0.0, abs=1e-18)


def test_end_node_over_a_whole_c_is_refused():
    with pytest.raises(sizing.SizingError, match="node n1"):
        sizing.line(20e9, 50.0, 1.7, 4, C_HZ20 + 1e-15)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)], ids=["heavier first", "heavier last"])
def test_unequal_end_excesses_are_each_reported(order):
    ends = (C_HZ20 / 2 + 150e-15, C_HZ20 / 2 + 20e-15)
    first, last = ends[order[0]], ends[order[1]]
    padded = sizing.line(20e9, 50.0, 1.7, 4, [first, 250e-15, 250e-15, last], ends="padded")
    c2 = padded.nodes[0].c2.farad
    assert padded.nodes[0].excess == pytest.approx(first + c2 - END, abs=1e-18)
    assert padded.nodes[-1].excess == pytest.approx(last + c2 - END, abs=1e-18)

    # the heavier end sets m for both, and the lighter end takes C2 up to the same target
    absorbed = sizing.line(20e9, 50.0, 1.7, 4, [first, 250e-15, 250e-15, last])
    assert absorbed.m == pytest.approx(2 * max(ends) / C_HZ20 - 1)
    heavy, light = (absorbed.nodes[0], absorbed.nodes[-1]) if first > last else (absorbed.nodes[-1], absorbed.nodes[0])
    assert heavy.c2 is None and heavy.excess == pytest.approx(0.0, abs=1e-18)
    assert light.c2.farad == pytest.approx(max(ends) - min(ends), rel=0.02)


@pytest.mark.parametrize("loads", [[200e-15] * 3, [200e-15] * 5, "garbled"])
def test_wrong_count_of_node_loads_is_refused(loads):
    with pytest.raises((sizing.SizingError, ValueError)):
        sizing.line(20e9, 50.0, 1.7, 4, loads)


def test_unknown_end_rule_is_refused():
    with pytest.raises(sizing.SizingError, match="ends"):
        sizing.line(20e9, 50.0, 1.7, 4, 200e-15, ends="dropped")


# BAD INPUT
@pytest.mark.parametrize("stages", [0, 1, 3, 5, 17, 2.5, True])
def test_bad_stage_count_fails(stages):
    with pytest.raises(sizing.SizingError, match="stages"):
        sizing.check_inputs(stages, "pi", "bisected-t", 1.7, 50, "20G", "ihp-sg13g2")


@pytest.mark.parametrize("stages", [4])
def test_stage_count_just_inside_passes(stages):
    sizing.check_inputs(stages, "pi", "bisected-t", 1.7, 50, "20G", "ihp-sg13g2")


@pytest.mark.parametrize("z0", [0, -50, "0", 9.99, 200.01])
def test_bad_z0_fails(z0):
    with pytest.raises(sizing.SizingError, match="z0"):
        sizing.check_inputs(4, "pi", "bisected-t", 1.7, z0, "20G", "ihp-sg13g2")


@pytest.mark.parametrize("fc", ["0", "-20G", 0.0, "fast"])
def test_bad_fc_fails(fc):
    with pytest.raises(sizing.SizingError, match="fc"):
        sizing.check_inputs(4, "pi", "bisected-t", 1.7, 50, fc, "ihp-sg13g2")


def test_fc_beyond_the_cell_fails_and_just_inside_passes():
    limit = sizing.fc_limit(50.0, LOADS)
    # 1/(pi·50·(238 + 34.6 + 6.1) fF) = 22.84 GHz
    assert limit == pytest.approx(1 / (math.pi * 50 * 278.7e-15), rel=1e-4)
    sizing.check_inputs(4, "pi", "bisected-t", 1.7, 50, limit * 0.999, "ihp-sg13g2", limit)
    with pytest.raises(sizing.SizingError, match="least gate load"):
        sizing.check_inputs(4, "pi", "bisected-t", 1.7, 50, limit * 1.001, "ihp-sg13g2", limit)


@pytest.mark.parametrize("m", [0.99, 0.59, 4.01, "x"])
def test_m_outside_the_bisected_t_range_fails(m):
    with pytest.raises(sizing.SizingError, match="m "):
        sizing.check_inputs(4, "pi", "bisected-t", m, 50, "20G", "ihp-sg13g2")


@pytest.mark.parametrize("m", [1.0, 4.0])
def test_m_just_inside_passes(m):
    sizing.check_inputs(4, "pi", "bisected-t", m, 50, "20G", "ihp-sg13g2")


def test_unknown_line_termination_and_kit_fail():
    with pytest.raises(sizing.SizingError, match="line"):
        sizing.check_inputs(4, "t", "bisected-t", 1.7, 50, "20G", "ihp-sg13g2")
    with pytest.raises(sizing.SizingError, match="termination"):
        sizing.check_inputs(4, "pi", "bisected-pi", 1.7, 50, "20G", "ihp-sg13g2")
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.check_inputs(4, "pi", "bisected-t", 1.7, 50, "20G", "nokit")


# PASSIVES
def test_rppd_termination_against_hand_calculation():
    # four bodies 3 um wide: each 200 ohm = 260·l/3.006 + 2·35e-6/3e-6 = 176.7 + 23.3 ohm, so l = 2.043 um
    part = resistor("rppd", 50.0, 3.0, count=4)
    assert part.l == pytest.approx(2.045, abs=0.005)
    assert part.ohm == pytest.approx(50.0, rel=0.005)


def test_resistor_shorter_than_half_a_micron_fails():
    with pytest.raises(PassiveError, match="under 0.5 um"):
        resistor("rsil", 6.0, 2.0)


def test_mim_against_hand_calculation():
    # 100 fF: 1.5 fF/um2·s² + 0.16 fF/um·s = 100 fF, s = 8.11 um
    plate = mim(100e-15)
    assert plate.count == 1
    assert plate.farad == pytest.approx(100e-15, rel=0.005)
    # 110 pF takes plates of at most 75 um: 8.45 pF each, so 14 of them
    bank = mim(110e-12)
    assert bank.count == math.ceil(110e-12 / mim_value(75, 75))
    assert bank.farad == pytest.approx(110e-12, rel=0.005)


def test_mim_below_half_the_least_plate_is_left_out():
    assert mim(mim_value(7, 7) / 2 * 0.99) is None
    assert mim(mim_value(7, 7) / 2 * 1.01).w == 7


# THE SCHEMATIC
def test_schematic_holds_kit_devices_only():
    design = sizing.size(4, 1.7, 50, 20e9, LOADS, line_loss_ohm=200, cell_fingers=32)
    bias = circuit_from_spice(".subckt da4_bias VDD VSS OUT DFEED\nXM1 OUT OUT VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2\n"
                              "XM2 DFEED VSS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2\n.ends da4_bias")
    decap = circuit_from_spice(".subckt da4_decap VDD VSS\nXM1 VSS VDD VSS VSS sg13_lv_nmos w=10u l=1u ng=2\n"
                               ".ends da4_decap")
    text = to_spice(sizing.schematic(design, bias, decap))
    body = text[text.index(".subckt da4 "):]
    kinds = {line.split()[0][:2] for line in body.splitlines()[1:-1]}
    assert kinds <= {"XC", "XL", "XR", "XM", "Xb", "Xc", "Xd"}
    assert body.count("gain_cell") == 4
    assert body.count("inductor2") == 10  # n - 1 line spirals and two bisected-T spirals on each line
    assert " m=" not in text
    assert "Xbias VDD VSS bias dt da4_bias" in body  # the drain feed at the drain line's reverse end, beside Rd


def test_netlist_reader_refuses_ideal_elements():
    with pytest.raises(ValueError, match="not an instance of a kit device"):
        circuit_from_spice(".subckt da4_bias VDD VSS OUT\nR1 OUT VSS 1k\n.ends")
    with pytest.raises(ValueError, match="not a kit device"):
        circuit_from_spice(".subckt da4_bias VDD VSS OUT\nX1 OUT VSS other\n.ends")
    with pytest.raises(ValueError, match="subckt"):
        circuit_from_spice("XM1 a b c d sg13_lv_nmos")


# THE PICK
def _figures(**changes):
    figures = {"s21_1g_db": 8.0, "bw3db_ghz": 12.0, "s11_worst_db": -12.0, "s22_worst_db": -12.0,
               "flatness_db": 1.0, "mu_min": 1.1, "idd_ma": 14.0}
    figures.update(changes)
    return figures


def test_shortfall_just_past_each_limit():
    assert shortfall(_figures()) == 0
    for name, (sense, limit, scale) in ROWS.items():
        past = limit - 0.01 * scale if sense == "min" else limit + 0.01 * scale
        assert shortfall(_figures(**{name: past})) == pytest.approx(0.01)


def test_shortfall_of_a_missing_figure_fails():
    figures = _figures()
    del figures["mu_min"]
    with pytest.raises(KeyError):
        shortfall(figures)


def test_pick_prefers_a_design_that_meets_every_row_in_both_orders():
    good = {"tt": _figures(), "slow_hot": _figures(s21_1g_db=7.2)}
    unstable = {"tt": _figures(mu_min=0.9), "slow_hot": _figures(s21_1g_db=7.9)}
    assert pick({"a": good, "b": unstable}) == "a"
    assert pick({"b": unstable, "a": good}) == "a"


def test_pick_takes_the_most_gain_at_slow_hot_in_both_orders():
    low = {"tt": _figures(), "slow_hot": _figures(s21_1g_db=7.2)}
    high = {"tt": _figures(), "slow_hot": _figures(s21_1g_db=7.6)}
    assert pick({"low": low, "high": high}) == "high"
    assert pick({"high": high, "low": low}) == "high"


def test_pick_takes_the_more_stable_of_equal_gains_in_both_orders():
    steady = {"tt": _figures(mu_min=1.12), "slow_hot": _figures(s21_1g_db=7.611)}
    marginal = {"tt": _figures(mu_min=1.06), "slow_hot": _figures(s21_1g_db=7.6195)}
    assert pick({"steady": steady, "marginal": marginal}) == "steady"
    assert pick({"marginal": marginal, "steady": steady}) == "steady"


def test_pick_keeps_gain_ahead_of_mu_past_the_tie():
    steady = {"tt": _figures(mu_min=1.12), "slow_hot": _figures(s21_1g_db=7.60)}
    stronger = {"tt": _figures(mu_min=1.06), "slow_hot": _figures(s21_1g_db=7.6101)}
    assert pick({"steady": steady, "stronger": stronger}) == "stronger"
    assert pick({"stronger": stronger, "steady": steady}) == "stronger"


# THE COMMAND
@pytest.mark.parametrize("arguments", [["--stages", "1"], ["--stages", "0"], ["--z0", "0"], ["--fc", "0"],
                                       ["--fc=-20G"], ["--m", "0.5"], ["--line", "t"], ["--term", "bisected-pi"],
                                       ["--kit", "nokit"], ["--name", "4da"]])
def test_towpath_da_refuses_bad_input_and_writes_nothing(tmp_path, capsys, arguments):
    from towpath.cli import main

    folder, runs = tmp_path / "cells", tmp_path / "runs"
    assert main(["da", *arguments, "--folder", str(folder), "--runs", str(runs)]) == 2
    assert "towpath:" in capsys.readouterr().err
    assert not folder.exists() and not runs.exists()


def test_choice_record_missing_or_garbled_fails(tmp_path):
    from towpath.sizing.amplifier import design_from_choice

    with pytest.raises(sizing.SizingError, match="missing"):
        design_from_choice(tmp_path / "choice.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"stages": 4, "m": 1.7}')
    with pytest.raises(sizing.SizingError, match="can't be read"):
        design_from_choice(garbled)


def test_choice_record_rebuilds_the_design(tmp_path):
    from towpath.sizing.amplifier import design_from_choice, write_choice

    path = tmp_path / "choice.json"
    write_choice(path, 4, 1.7, 50.0, 20e9, "rppd", {"line_loss_ohm": 200.0, "cell_fingers": 32}, LOADS)
    design = design_from_choice(path)
    assert design.cell_fingers == (32,) * 4
    assert design.line_loss.ohm == pytest.approx(200.0, rel=0.01)
    assert design_from_choice(path, termination_model="rsil").rg.model == "rsil"


# CG
def test_cg_against_hand_calculation():
    # at bcs Rg = 50 x 234/260 = 45 ohm; S11 = -15 dB needs |(45 - 50 - jX)/(95 - jX)| = 0.1778, X = 16.4 ohm,
    # so Cg = 1/(2 pi 0.1 GHz 16.4 ohm) = 97.0 pF at bcs and 107.8 pF at typical
    assert sizing.cg_for_s11(50.0) == pytest.approx(107.8e-12, rel=0.01)
    assert sizing.s11_of_termination(45.0, 97.0e-12, 50.0) == pytest.approx(-15.0, abs=0.05)


def test_cg_never_below_the_least():
    assert sizing.cg_for_s11(50.0, s11_db=-11.0) == pytest.approx(100e-12)


def test_cg_that_rg_alone_cannot_reach_fails():
    with pytest.raises(sizing.SizingError, match="alone"):
        sizing.cg_for_s11(50.0, s11_db=-30.0)


@pytest.mark.parametrize("z0", [10.0, 200.0])
def test_z0_just_inside_passes(z0):
    sizing.check_inputs(4, "pi", "bisected-t", 1.7, z0, "20G", "ihp-sg13g2")


def test_the_sizings_rows_are_the_specifications():
    import tomllib

    from towpath.sizing.amplifier import ROWS
    from towpath.sizing.corners import LIMITS

    specs = {spec["figure"].split(".", 1)[1]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]
             if spec["figure"].split(".")[0] in ("sparam", "dc") and not spec.get("samples") and not spec.get("stretch")}
    assert set(specs) == set(ROWS)
    for name, (sense, limit, _) in ROWS.items():
        assert specs[name][sense] == limit


def test_the_op_bench_reads_the_drain_feed_where_the_writer_puts_it():
    # benches/op.sp reads F3 as the tenth device of da4_bias (xbias.xm10), its drain meeting DFEED through an rsil
    from towpath.sizing.amplifier import design_from_choice, netlist_text

    text = netlist_text(design_from_choice(Path(__file__).resolve().parents[1] / "views/da4_choice.json"))
    bias = text[text.index(".subckt da4_bias "):text.index(".ends da4_bias")].splitlines()
    assert bias[0] == ".subckt da4_bias VDD VSS OUT DFEED"
    assert bias[10].startswith("XM10 fdrain fgate VDD VDD sg13_lv_pmos ")
    assert bias[11].startswith("XR11 fdrain DFEED VSS rsil ")
    assert "@n.xdut.xbias.xm10.nsg13_lv_pmos" in (Path(__file__).resolve().parents[1] / "benches/op.sp").read_text()
