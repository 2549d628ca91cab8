import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from towpath.studies import spiral_check
from towpath.studies.spiral_check import (
    LIMITS,
    READINGS,
    at,
    compare,
    comparison_table,
    design_figures,
    differential_figures,
    error_pct,
    judge,
    plots,
    read_dies,
    read_listed_misses,
    report,
    two_port_figures,
    verdict,
    worst_error,
)
from towpath.spice.network import Network
from towpath.spice.touchstone import read_touchstone
from towpath.spice.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "sg13g2-octagon-2nh"
RL_SHUNT_C = Path(__file__).parent / "cases" / "wrdata" / "rl_shunt_c.dat"

# HAND CIRCUIT
R_OHM = 2.0
L_H = 1.8e-9
C1_F = 40e-15  # port 1 to ground
C2_F = 25e-15  # port 2 to ground
FREQUENCIES_HZ = np.array([0.5e9, 2e9, 8e9])


def hand_network(z0=50.0, c1_f=C1_F, c2_f=C2_F, frequencies_hz=FREQUENCIES_HZ):
    omega = 2 * np.pi * frequencies_hz
    series = 1 / (R_OHM + 1j * omega * L_H)
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = series + 1j * omega * c1_f
    y[:, 0, 1] = y[:, 1, 0] = -series
    y[:, 1, 1] = series + 1j * omega * c2_f
    identity = np.eye(2)
    s = np.linalg.inv(identity + z0 * y) @ (identity - z0 * y)
    return Network(np.array(frequencies_hz, dtype=float), s, z0=z0)


@pytest.fixture(scope="module")
def dies():
    return read_dies(FIXTURES)


# FIGURES
@pytest.mark.parametrize("freq_hz", FREQUENCIES_HZ)
@pytest.mark.parametrize("port, c_f", [(1, C1_F), (2, C2_F)])
def test_two_port_figures_of_hand_circuit(freq_hz, port, c_f):
    omega = 2 * math.pi * freq_hz
    q = (omega * L_H * (1 - omega**2 * L_H * c_f) - omega * c_f * R_OHM**2) / R_OHM
    figures = two_port_figures(hand_network(), freq_hz, port)
    assert figures["l_nh"] == pytest.approx(L_H * 1e9, rel=1e-6)
    assert figures["rs_ohm"] == pytest.approx(R_OHM, rel=1e-6)
    assert figures["q"] == pytest.approx(q, rel=1e-6)
    assert figures["csh_ff"] == pytest.approx(c_f * 1e15, rel=1e-6)


def test_two_port_figures_refuse_a_third_port():
    with pytest.raises(ValueError, match="port"):
        two_port_figures(hand_network(), 2e9, 3)


@pytest.mark.parametrize("freq_hz", FREQUENCIES_HZ)
def test_differential_figures_of_hand_circuit(freq_hz):
    omega = 2 * math.pi * freq_hz
    series = R_OHM + 1j * omega * L_H
    shunts = 1 / (1j * omega * C1_F) + 1 / (1j * omega * C2_F)
    z = series * shunts / (series + shunts)
    figures = differential_figures(hand_network(z0=75.0), freq_hz)
    assert figures["l_nh"] == pytest.approx(z.imag / omega * 1e9, rel=1e-6)
    assert figures["r_ohm"] == pytest.approx(z.real, rel=1e-6)
    assert figures["q"] == pytest.approx(z.imag / z.real, rel=1e-6)

    one_port = Network(np.array([freq_hz, 2 * freq_hz]), np.full((2, 1, 1), (z - 50) / (z + 50)))
    assert differential_figures(one_port, freq_hz)["l_nh"] == pytest.approx(figures["l_nh"], rel=1e-9)


def test_ngspice_circuit():
    network = read_wrdata(RL_SHUNT_C)
    figures = two_port_figures(network, 1e9)
    assert figures["l_nh"] == pytest.approx(1.7, rel=1e-6)
    assert figures["rs_ohm"] == pytest.approx(1.5, rel=1e-6)
    assert figures["csh_ff"] == pytest.approx(30.0, rel=1e-6)
    assert two_port_figures(network, 1e9, 2)["csh_ff"] == pytest.approx(0.0, abs=1e-3)


def test_measured_die(dies):
    assert two_port_figures(dies["x2y7"], 1e9)["l_nh"] == pytest.approx(1.672, rel=0.01)
    assert two_port_figures(dies["x2y7"], 0.1e9)["rs_ohm"] == pytest.approx(1.51, rel=0.01)
    assert two_port_figures(dies["x5y8"], 10e9, 2)["q"] == pytest.approx(13.12, rel=0.01)
    assert two_port_figures(dies["x2y7"], 10e9, 2)["q"] == pytest.approx(14.50, rel=0.01)


@pytest.mark.parametrize("freq_hz", [0.1e9, 1e9, 5e9, 10e9])
def test_differential_two_port_against_one_port(dies, freq_hz):
    one_port = read_touchstone(FIXTURES / "measured-die-x2y7-differential.s1p")
    from_two_port = differential_figures(dies["x2y7"], freq_hz)
    from_one_port = differential_figures(one_port, freq_hz)
    assert from_two_port["l_nh"] == pytest.approx(from_one_port["l_nh"], rel=0.01)
    assert from_two_port["r_ohm"] == pytest.approx(from_one_port["r_ohm"], rel=0.01)


def test_openems_two_port_against_its_one_port():
    two_port = differential_figures(read_touchstone(FIXTURES / spiral_check.OPENEMS_TWO_PORT), 1e9)
    one_port = differential_figures(read_touchstone(FIXTURES / spiral_check.OPENEMS), 1e9)
    assert two_port["l_nh"] == pytest.approx(one_port["l_nh"], rel=0.01)
    assert two_port["r_ohm"] == pytest.approx(one_port["r_ohm"], rel=0.01)


# INTERPOLATION
def test_at_interpolates():
    network = hand_network()
    np.testing.assert_allclose(at(network, 2e9), network.s[1])
    np.testing.assert_allclose(at(network, 5e9), (network.s[1] + network.s[2]) / 2)


@pytest.mark.parametrize("freq_hz", [0.4e9, 8.1e9, 0.0, float("nan")])
def test_at_refuses_outside(freq_hz):
    with pytest.raises(ValueError, match="outside"):
        at(hand_network(), freq_hz)


# LIMITS
@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_limit_edges(limit, sign):
    def row(model):
        return judge(limit.name, limit.limit_pct, {"x2y7 port 1": error_pct(model, 1.672),
                                                   "x5y8 port 2": error_pct(model, 1.672)})

    assert row(1.672 * (1 + sign * (limit.limit_pct - 0.01) / 100)).passed
    assert row(1.672 * (1 + sign * limit.limit_pct / 100)).passed
    assert not row(1.672 * (1 + sign * (limit.limit_pct + 0.01) / 100)).passed


def test_worst_error_either_order():
    first = {"x2y7 port 1": 5.0, "x5y8 port 2": -16.0, "x5y8 port 1": 12.0}
    second = dict(reversed(list(first.items())))
    for ordered in (first, second):
        assert worst_error(ordered) == (-16.0, "x5y8 port 2")
    first = {"x2y7 port 2": 20.0, "x5y8 port 1": -3.0}
    second = dict(reversed(list(first.items())))
    for ordered in (first, second):
        assert worst_error(ordered) == (20.0, "x2y7 port 2")

    # a tie on |error|
    assert worst_error({"b": 2.0, "a": -2.0}) == worst_error({"a": -2.0, "b": 2.0}) == (-2.0, "a")


@pytest.mark.parametrize("measured", [0.0, float("nan"), None])
def test_error_pct_refuses(measured):
    with pytest.raises(ValueError):
        error_pct(1.0, measured)


@pytest.mark.parametrize("errors", [{}, {"x2y7 port 1": float("nan")}, {"x2y7 port 1": None}])
def test_worst_error_refuses(errors):
    with pytest.raises(ValueError):
        worst_error(errors)


@pytest.mark.parametrize("reverse", [False, True])
def test_compare_picks_the_worse_port_and_die(reverse):
    # The model is the hand circuit with equal shunts. One die has a larger C at port 2 and so a lower Q22.
    frequencies = np.array([0.05e9, 0.5e9, 1e9, 2e9, 5e9, 10e9, 12e9])
    model = hand_network(c1_f=C1_F, c2_f=C1_F, frequencies_hz=frequencies)
    dies = {"x2y7": hand_network(c1_f=C1_F, c2_f=C1_F, frequencies_hz=frequencies),
            "x5y8": hand_network(c1_f=C1_F, c2_f=2 * C1_F, frequencies_hz=frequencies)}
    if reverse:
        dies = dict(reversed(list(dies.items())))
    rows = {row.name: row for row in compare(model, dies, "ref")}
    q10 = rows["ref_q_10g_err_pct"]
    assert q10.source == "x5y8 port 2" and q10.error_pct > 0
    assert q10.errors["x2y7 port 1"] == pytest.approx(0, abs=1e-9)
    assert rows["ref_csh_10g_err_pct"].source == "x5y8 port 2"
    assert rows["ref_csh_10g_err_pct"].error_pct == pytest.approx(-50.0, rel=1e-6)


def test_compare(dies):
    rows = compare(dies["x2y7"], {"x2y7": dies["x2y7"]})
    assert [row.name for row in rows] == ["ref_" + limit.name for limit in LIMITS]
    assert all(row.passed and row.error_pct == 0 for row in rows)
    rows = compare(read_wrdata(RL_SHUNT_C), dies, "bare")
    assert [row.name for row in rows if not row.passed] == [
        "bare_rs_10g_err_pct", "bare_q_5g_err_pct", "bare_q_10g_err_pct", "bare_csh_10g_err_pct"]
    rows = compare(read_wrdata(RL_SHUNT_C), dies, "openems", limited=False)
    assert all(row.passed is None and row.limit_pct is None for row in rows)


# LISTED MISSES
def listed_rows(*names):
    return "".join(f"towpath:miss:spiral_model_{name}  the reason\n" for name in names)


def test_read_listed_misses(tmp_path):
    path = tmp_path / "pending"
    path.write_text("da4:spec:s21_1g   da4 is not laid out yet\n\n" + listed_rows("ref_rs_0g1_err_pct")
                    + "towpath:miss:paper_claim_x  another check's miss\n")
    assert read_listed_misses(path) == {"ref_rs_0g1_err_pct"}
    assert read_listed_misses(ROOT / "signoff" / "pending")


@pytest.mark.parametrize("text", [
    "towpath:miss:spiral_model_ref_rs_0g1_err_pct\n",
    "towpath miss spiral_model_ref_rs_0g1_err_pct  the reason\n",
    "series R is high  the reason\n",
])
def test_read_listed_misses_refuses_garbled_rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError, match="line 1"):
        read_listed_misses(path)


def test_read_listed_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_listed_misses(tmp_path / "pending")


def rows_missing(*names):
    rows = []
    for reading in READINGS:
        for limit in LIMITS:
            name = f"{reading}_{limit.name}"
            error = 50.0 if name in names else 1.0
            rows.append(judge(name, limit.limit_pct, {"x2y7 port 1": error, "x5y8 port 2": -0.5}))
    return rows


def test_verdict():
    rows = rows_missing("ref_rs_10g_err_pct", "bare_q_5g_err_pct")
    assert verdict(rows, {"ref_rs_10g_err_pct", "bare_q_5g_err_pct"}) == ([], [])
    assert verdict(rows, {"bare_q_5g_err_pct"}) == (["ref_rs_10g_err_pct"], [])
    assert verdict(rows, {"ref_rs_10g_err_pct", "bare_q_5g_err_pct", "ref_l_1g_err_pct", "ref_q11_2g_err_pct"}) == (
        [], ["ref_l_1g_err_pct", "ref_q11_2g_err_pct"])


# REPORT
DESIGN = {"design_l_nh": 1.7, "design_rs_1g_ohm": 1.6, "design_rs_10g_ohm": 2.5, "design_q_10g": 15.0,
          "design_csh_ff": 26.0, "design_cox_ff": 50.7}
GEOMETRY = {"w_um": 8.0, "s_um": 2.5, "d_um": 101.56, "turns": 2, "outer_um": 138.56, "r_dc_ohm": 1.26,
            "cox_area_ff": 20.6, "cox_fringe_ff": 30.2, "cox_ff": 50.7,
            "candidates": [{"turns": 2, "d_um": 101.56, "outer_um": 138.56, "q_10g": 22.2, "picked": True}]}


def test_design_figures_take_cox_from_the_geometry():
    figures = design_figures(read_wrdata(RL_SHUNT_C), GEOMETRY)
    assert figures["design_cox_ff"] == 50.7
    assert figures["design_l_nh"] == pytest.approx(1.7, rel=1e-6)
    assert figures["design_csh_ff"] == pytest.approx(30.0, rel=1e-6)


def test_report_pass():
    lines, passed = report(rows_missing(), [], DESIGN, set())
    assert passed and lines[-1] == "spiral-check: pass"
    assert lines[0] == "ref_l_1g_err_pct = +1.00"
    assert "bare_l_1g_err_pct = +1.00" in lines
    assert "design_q_10g = 15" in lines and "design_cox_ff = 50.7" in lines


def test_report_listed_miss():
    lines, passed = report(rows_missing("ref_rs_10g_err_pct"), [], DESIGN, {"ref_rs_10g_err_pct"})
    assert passed and lines[-1] == "spiral-check: pass, listed misses: ref_rs_10g_err_pct"
    assert "ref_rs_10g_err_pct = +50.00" in lines


def test_report_unlisted_miss():
    lines, passed = report(rows_missing("ref_rs_10g_err_pct"), [], DESIGN, set())
    assert not passed and lines[-1] == "spiral-check: fail, misses not listed in pending: ref_rs_10g_err_pct"


def test_report_listed_row_that_passes():
    lines, passed = report(rows_missing(), [], DESIGN, {"bare_q_5g_err_pct"})
    assert not passed and lines[-1] == "spiral-check: fail, listed rows that do not miss: bare_q_5g_err_pct"


def test_report_prints_rows_without_a_limit(dies):
    printed = compare(read_wrdata(RL_SHUNT_C), dies, "openems", limited=False)
    lines, passed = report(rows_missing(), printed, DESIGN, set())
    assert passed and any(line.startswith("openems_q_10g_err_pct = ") for line in lines)


def test_report_refuses_missing_design_figure():
    with pytest.raises(ValueError):
        report(rows_missing(), [], {name: value for name, value in DESIGN.items() if name != "design_cox_ff"}, set())


# DOCUMENTATION
def test_comparison_table(dies):
    table = comparison_table({"ref": dies["x5y8"], "bare": dies["x2y7"]}, FIXTURES)
    lines = table.splitlines()
    assert len(lines) == (2 + 6 * 6) + 2 * (1 + 2 + 6 * 5)
    assert lines[2].startswith(f"| 0.1 | {READINGS['ref']} | 1.657 |")
    assert "| openEMS one-port |" in table and "| openEMS two-port |" in table
    assert "Q22, port 1 grounded" in table and "| 15 | " in table


def test_plots(tmp_path, dies):
    model = read_wrdata(RL_SHUNT_C)
    openems = read_touchstone(FIXTURES / spiral_check.OPENEMS_TWO_PORT)
    paths = plots({"ref": model, "bare": model}, dies, openems, tmp_path)
    assert [path.name for path in paths] == ["spiral_l.png", "spiral_rs.png", "spiral_q.png"]
    for path in paths:
        data = path.read_bytes()
        assert int.from_bytes(data[16:20], "big") == 600 and int.from_bytes(data[20:24], "big") == 400
        assert b"make spiral-check" in data


# COMMAND
def fake_sim(monkeypatch, reference, design=None, error=None, readings=tuple(READINGS)):
    module = types.ModuleType("towpath.studies.spiral_sim")

    def simulate_references(folder):
        if error:
            raise error
        return {reading: reference for reading in readings}

    module.simulate_references = simulate_references
    module.simulate_design = lambda folder: (design or reference, GEOMETRY)
    monkeypatch.setitem(sys.modules, "towpath.studies.spiral_sim", module)


def run(tmp_path, *options, pending=None):
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("da4:spec:s21_1g   da4 is not laid out yet\n")
    return spiral_check.main(["--out", str(tmp_path / "run"), "--fixtures", str(FIXTURES),
                              "--pending", str(pending), *options])


def test_main_pass(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"], read_wrdata(RL_SHUNT_C))
    assert run(tmp_path, "--figures", str(tmp_path / "figures")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "spiral-check: pass"
    assert "design_l_nh = 1.7" in lines
    assert (tmp_path / "figures" / "spiral_q.png").is_file()
    document = (tmp_path / "run" / "comparison.md").read_text()
    assert "| ref: worst error |" in document and "| 2 | 101.56 | 138.56 | 22.20 | yes |" in document


RL_MISSES = ("rs_10g_err_pct", "q_5g_err_pct", "q_10g_err_pct", "csh_10g_err_pct")


def test_main_listed_misses_pass(monkeypatch, tmp_path, capsys):
    fake_sim(monkeypatch, read_wrdata(RL_SHUNT_C))
    pending = tmp_path / "pending"
    pending.write_text(listed_rows(*(f"{reading}_{name}" for reading in READINGS for name in RL_MISSES)))
    assert run(tmp_path, "--no-plots", "--figures", str(tmp_path / "figures"), pending=pending) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("spiral-check: pass, listed misses: ref_rs_10g_err_pct")
    assert not (tmp_path / "figures").exists()


def test_main_miss_with_its_row_removed_fails(monkeypatch, tmp_path, capsys):
    fake_sim(monkeypatch, read_wrdata(RL_SHUNT_C))
    pending = tmp_path / "pending"
    names = [f"{reading}_{name}" for reading in READINGS for name in RL_MISSES]
    pending.write_text(listed_rows(*[name for name in names if name != "bare_q_10g_err_pct"]))
    assert run(tmp_path, "--no-plots", pending=pending) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "spiral-check: fail, misses not listed in pending: bare_q_10g_err_pct"


def test_project_pending_list_with_a_row_removed():
    pending = ROOT / "signoff" / "pending"
    listed = read_listed_misses(pending)
    assert listed, "signoff/pending lists no spiral model miss"
    rows = [judge(f"{reading}_{limit.name}", limit.limit_pct,
                  {"x2y7 port 1": 50.0 if f"{reading}_{limit.name}" in listed else 1.0})
            for reading in READINGS for limit in LIMITS]
    assert verdict(rows, listed) == ([], [])
    removed = sorted(listed)[0]
    assert verdict(rows, listed - {removed}) == ([removed], [])


def test_main_garbled_pending(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"])
    pending = tmp_path / "pending"
    pending.write_text("towpath:miss:spiral_model_ref_rs_0g1_err_pct\n")
    assert run(tmp_path, "--no-plots", pending=pending) == 2
    assert "line 1" in capsys.readouterr().err


def test_main_missing_pending(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"])
    assert run(tmp_path, "--no-plots", pending=tmp_path / "nowhere") == 2
    assert "nowhere" in capsys.readouterr().err


def test_main_failed_simulation(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"], error=RuntimeError("ngspice stopped"))
    assert run(tmp_path, "--no-plots") == 2
    captured = capsys.readouterr()
    assert "ngspice stopped" in captured.err and "pass" not in captured.out


def test_main_missing_reading(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"], readings=("ref",))
    assert run(tmp_path, "--no-plots") == 2
    assert "readings" in capsys.readouterr().err


def test_main_short_sweep(monkeypatch, tmp_path, capsys):
    model = read_wrdata(RL_SHUNT_C)
    fake_sim(monkeypatch, Network(model.freq_hz[4:], model.s[4:]))
    assert run(tmp_path, "--no-plots") == 2
    assert "outside" in capsys.readouterr().err


def test_main_missing_fixtures(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"])
    assert spiral_check.main(["--out", str(tmp_path), "--fixtures", str(tmp_path / "nokit"), "--no-plots"]) == 2
    assert "no such file" in capsys.readouterr().err
