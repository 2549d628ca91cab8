import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from towpath import spiral_check
from towpath.spiral_check import (
    LIMITS,
    at,
    compare,
    comparison_table,
    differential_figures,
    error_pct,
    judge,
    plots,
    read_dies,
    report,
    two_port_figures,
    worst_error,
)
from towpath.touchstone import Network, read_touchstone, read_wrdata

FIXTURES = Path(__file__).parent / "fixtures" / "sg13g2-octagon-2nh"
RL_SHUNT_C = Path(__file__).parent / "cases" / "wrdata" / "rl_shunt_c.dat"

# HAND CIRCUIT
R_OHM = 2.0
L_H = 1.8e-9
C1_F = 40e-15  # port 1 to ground
C2_F = 25e-15  # port 2 to ground
FREQUENCIES_HZ = np.array([0.5e9, 2e9, 8e9])


def hand_network(z0=50.0):
    omega = 2 * np.pi * FREQUENCIES_HZ
    series = 1 / (R_OHM + 1j * omega * L_H)
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = series + 1j * omega * C1_F
    y[:, 0, 1] = y[:, 1, 0] = -series
    y[:, 1, 1] = series + 1j * omega * C2_F
    identity = np.eye(2)
    s = np.linalg.inv(identity + z0 * y) @ (identity - z0 * y)
    return Network(FREQUENCIES_HZ.copy(), s, z0=z0)


@pytest.fixture(scope="module")
def dies():
    return read_dies(FIXTURES)


# FIGURES
@pytest.mark.parametrize("freq_hz", FREQUENCIES_HZ)
def test_two_port_figures_of_hand_circuit(freq_hz):
    omega = 2 * math.pi * freq_hz
    q11 = (omega * L_H * (1 - omega**2 * L_H * C1_F) - omega * C1_F * R_OHM**2) / R_OHM
    figures = two_port_figures(hand_network(), freq_hz)
    assert figures["l_nh"] == pytest.approx(L_H * 1e9, rel=1e-6)
    assert figures["rs_ohm"] == pytest.approx(R_OHM, rel=1e-6)
    assert figures["q11"] == pytest.approx(q11, rel=1e-6)
    assert figures["csh_ff"] == pytest.approx(C1_F * 1e15, rel=1e-6)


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
    figures = two_port_figures(read_wrdata(RL_SHUNT_C), 1e9)
    assert figures["l_nh"] == pytest.approx(1.7, rel=1e-6)
    assert figures["rs_ohm"] == pytest.approx(1.5, rel=1e-6)
    assert figures["csh_ff"] == pytest.approx(30.0, rel=1e-6)


def test_measured_die(dies):
    assert two_port_figures(dies["x2y7"], 1e9)["l_nh"] == pytest.approx(1.672, rel=0.01)
    assert two_port_figures(dies["x2y7"], 0.1e9)["rs_ohm"] == pytest.approx(1.51, rel=0.01)


@pytest.mark.parametrize("freq_hz", [0.1e9, 1e9, 5e9, 10e9])
def test_differential_two_port_against_one_port(dies, freq_hz):
    one_port = read_touchstone(FIXTURES / "measured-die-x2y7-differential.s1p")
    from_two_port = differential_figures(dies["x2y7"], freq_hz)
    from_one_port = differential_figures(one_port, freq_hz)
    assert from_two_port["l_nh"] == pytest.approx(from_one_port["l_nh"], rel=0.01)
    assert from_two_port["r_ohm"] == pytest.approx(from_one_port["r_ohm"], rel=0.01)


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
    measured = {"x2y7": 1.672, "x5y8": 1.672}
    inside = 1.672 * (1 + sign * (limit.limit_pct - 0.01) / 100)
    at_limit = 1.672 * (1 + sign * limit.limit_pct / 100)
    past = 1.672 * (1 + sign * (limit.limit_pct + 0.01) / 100)
    assert judge(limit, inside, measured).passed
    assert judge(limit, at_limit, measured).passed
    assert not judge(limit, past, measured).passed


def test_worst_error_either_order():
    first = {"x2y7": 2.0, "x5y8": 2.5}
    second = {"x5y8": 2.5, "x2y7": 2.0}
    for ordered in (first, second):
        assert worst_error(2.1, ordered) == pytest.approx((-16.0, "x5y8"))
        assert worst_error(2.4, ordered) == pytest.approx((20.0, "x2y7"))

    # a tie on |error|
    assert worst_error(2.2, {"x5y8": 2.0, "x2y7": 2.0}) == worst_error(2.2, {"x2y7": 2.0, "x5y8": 2.0})


@pytest.mark.parametrize("measured", [0.0, float("nan"), None])
def test_error_pct_refuses(measured):
    with pytest.raises(ValueError):
        error_pct(1.0, measured)
    with pytest.raises(ValueError):
        worst_error(1.0, {"x2y7": 1.0, "x5y8": measured})


def test_compare(dies):
    rows = compare(dies["x2y7"], {"x2y7": dies["x2y7"]})
    assert [row.name for row in rows] == [limit.name for limit in LIMITS]
    assert all(row.passed and row.error_pct == 0 for row in rows)
    rows = compare(read_wrdata(RL_SHUNT_C), dies)
    assert [row.name for row in rows if not row.passed] == ["ref_rs_10g_err_pct", "ref_q11_10g_err_pct"]


# REPORT
DESIGN = {"design_l_nh": 1.7, "design_rs_1g_ohm": 1.6, "design_rs_10g_ohm": 2.5, "design_q11_10g": 15.0, "design_csh_ff": 26.0}


def rows_missing(*names):
    rows = []
    for limit in LIMITS:
        model = 1.5 if limit.name in names else 1.01
        rows.append(judge(limit, model, {"x2y7": 1.0, "x5y8": 1.02}))
    return rows


def test_report_pass():
    lines, passed = report(rows_missing(), DESIGN)
    assert passed and lines[-1] == "spiral-check: pass"
    assert lines[0] == "ref_l_1g_err_pct = +1.00"
    assert "design_q11_10g = 15" in lines


def test_report_fail():
    lines, passed = report(rows_missing("ref_rs_10g_err_pct"), DESIGN)
    assert not passed and lines[-1] == "spiral-check: fail ref_rs_10g_err_pct"
    assert "ref_rs_10g_err_pct = +50.00" in lines


def test_report_refuses_missing_design_figure():
    with pytest.raises(ValueError):
        report(rows_missing(), {name: value for name, value in DESIGN.items() if name != "design_csh_ff"})


# DOCUMENTATION
def test_comparison_table(dies):
    table = comparison_table(dies["x5y8"], FIXTURES)
    lines = table.splitlines()
    assert len(lines) == 2 + 6 * 4 + 1 + 2 + 6 * 3
    assert lines[2].startswith("| 0.1 | model | 1.657 |")
    assert "| openEMS |" in table and "| 15 | model |" in table


def test_plots(tmp_path, dies):
    paths = plots(read_wrdata(RL_SHUNT_C), dies, tmp_path)
    assert [path.name for path in paths] == ["spiral_l.png", "spiral_rs.png", "spiral_q11.png"]
    for path in paths:
        data = path.read_bytes()
        assert int.from_bytes(data[16:20], "big") == 600 and int.from_bytes(data[20:24], "big") == 400
        assert b"make spiral-check" in data


# COMMAND
def fake_sim(monkeypatch, reference, design=None, error=None):
    module = types.ModuleType("towpath.spiral_sim")

    def simulate_reference(folder):
        if error:
            raise error
        return reference

    module.simulate_reference = simulate_reference
    module.simulate_design = lambda folder: (design or reference, {"turns": 2})
    monkeypatch.setitem(sys.modules, "towpath.spiral_sim", module)


def run(tmp_path, *options):
    return spiral_check.main(["--out", str(tmp_path / "run"), "--fixtures", str(FIXTURES), *options])


def test_main_pass(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"], read_wrdata(RL_SHUNT_C))
    assert run(tmp_path, "--figures", str(tmp_path / "figures")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "spiral-check: pass"
    assert "design_l_nh = 1.7" in lines
    assert (tmp_path / "figures" / "spiral_q11.png").is_file()


def test_main_miss_is_printed(monkeypatch, tmp_path, capsys):
    fake_sim(monkeypatch, read_wrdata(RL_SHUNT_C))
    assert run(tmp_path, "--no-plots", "--figures", str(tmp_path / "figures")) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "spiral-check: fail ref_rs_10g_err_pct ref_q11_10g_err_pct"
    assert not (tmp_path / "figures").exists()


def test_main_failed_simulation(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"], error=RuntimeError("ngspice stopped"))
    assert run(tmp_path, "--no-plots") == 2
    captured = capsys.readouterr()
    assert "ngspice stopped" in captured.err and "pass" not in captured.out


def test_main_short_sweep(monkeypatch, tmp_path, capsys):
    model = read_wrdata(RL_SHUNT_C)
    fake_sim(monkeypatch, Network(model.freq_hz[4:], model.s[4:]))
    assert run(tmp_path, "--no-plots") == 2
    assert "outside" in capsys.readouterr().err


def test_main_missing_fixtures(monkeypatch, tmp_path, capsys, dies):
    fake_sim(monkeypatch, dies["x5y8"])
    assert spiral_check.main(["--out", str(tmp_path), "--fixtures", str(tmp_path / "nokit"), "--no-plots"]) == 2
    assert "no such file" in capsys.readouterr().err
