import math
import stat
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from towpath.sizing import startup
from towpath.sizing.benches import BenchError
from towpath.sizing.corners import Corner, load_corners
from towpath.sizing.startup import StartupError
from towpath.spice import runner
from towpath.spice.figures import parse_figures

CASES = Path(__file__).parent / "cases"
RC = CASES / "startup_rc.sp"
GATE, LINE = startup.NODES["gate"], startup.NODES["line"]
RAMP = 1e-6
STOP = 150e-6
STEP = 0.1e-6


# MADE-UP WAVEFORMS
def _times(stop=STOP):
    return [k * STEP for k in range(round(stop / STEP) + 1)]


def _ramp_then(final, after):
    """A node that follows a ramp to `final` and then final + after(x), x in s from the end of the ramp."""
    return lambda t: final * t / RAMP if t < RAMP else final + after(t - RAMP)


def _late(t):  # 0.6 V less 0.6 V·exp(-x/3 us) crosses 1% at 3 us·ln(100) = 13.816 us
    return _ramp_then(0.6, lambda x: -0.6 * math.exp(-x / 3e-6))(t)


def _overshoot(t):  # 5% above 0.5 V at 2 us, back to 0.5 V at 6 us in a straight line, so 1% at 5.2 us
    def after(x):
        if x < 2e-6:
            return 0.0125 * x / 1e-6
        return max(0.0, 0.025 * (1 - (x - 2e-6) / 4e-6))
    return _ramp_then(0.5, after)(t)


def _drift(t):  # rises 1 mV a us to the end, so it is outside 1% of its end value until 143.5 us
    return 0.5 + 1e3 * t


def _steady(t):
    return _ramp_then(0.6, lambda x: 0.0)(t)


def _write(path, columns, stop=STOP):
    times = _times(stop)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.8e}" for value in [t, *(f(t) for f in columns.values())]) for t in times]
    path.write_text("\n".join(lines) + "\n")
    return path


def _settling(wave):
    times = _times()
    return startup.settling("v(n)", times, [wave(t) for t in times], RAMP)


def test_a_late_node_against_its_time_constant():
    result = _settling(_late)
    assert result.time_us == pytest.approx(3 * math.log(100), abs=0.01)
    assert result.settled


def test_an_overshoot_that_comes_back_inside_counts_from_its_return():
    result = _settling(_overshoot)
    assert result.time_us == pytest.approx(5.2, abs=0.01)
    assert result.final == pytest.approx(0.5)


def test_a_node_that_never_settles_fails_the_row():
    result = _settling(_drift)
    limit = startup.limits()["startup_us"][1]
    assert not result.settled
    assert result.time_us == pytest.approx(142.5, abs=0.01)
    assert result.time_us > limit


def test_a_node_that_stays_inside_after_the_ramp_gives_zero():
    assert _settling(_steady).time_us == 0.0


@pytest.mark.parametrize("columns", [
    {GATE: _late, LINE: _overshoot},
    {LINE: _overshoot, GATE: _late},
    {GATE: _overshoot, LINE: _late},
    {LINE: _late, GATE: _overshoot},
])
def test_the_later_node_wins_in_either_order(tmp_path, columns):
    settlings = startup.reading(_write(tmp_path / "startup.dat", columns), RAMP, STOP)
    late = GATE if columns[GATE] is _late else LINE
    assert startup.startup_us(settlings) == pytest.approx(3 * math.log(100), abs=0.01)
    assert max(settlings.values(), key=lambda s: s.time_us).node == late


def test_a_missing_node_fails(tmp_path):
    path = _write(tmp_path / "startup.dat", {GATE: _late, "v(xdut.d1)": _overshoot})
    with pytest.raises(StartupError, match="no column v\\(xdut.d4\\)"):
        startup.reading(path, RAMP, STOP)


# MISSING, TRUNCATED AND GARBLED OUTPUT
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(StartupError, match="no such file"):
        startup.reading(tmp_path / "startup.dat", RAMP, STOP)


def test_a_run_that_stops_short_fails(tmp_path):
    path = _write(tmp_path / "startup.dat", {GATE: _late, LINE: _overshoot}, stop=80e-6)
    with pytest.raises(StartupError, match="not from 0 to"):
        startup.reading(path, RAMP, STOP)


@pytest.mark.parametrize("change, error", [
    (lambda lines: lines[:-1] + [lines[-1].rsplit(" ", 1)[0]], "columns"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "nan")] + lines[51:], "non-finite"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[2], "1.0e-3x")] + lines[51:], "not a number"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:1], "data rows"),
    (lambda lines: lines[:50] + [lines[49]] + lines[51:], "does not rise"),
])
def test_a_garbled_file_fails(tmp_path, change, error):
    path = _write(tmp_path / "startup.dat", {GATE: _late, LINE: _overshoot})
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(StartupError, match=error):
        startup.reading(path, RAMP, STOP)


def test_the_post_step_prints_the_figures(tmp_path, capsys):
    _write(tmp_path / startup.WAVEFORMS, {GATE: _late, LINE: _drift})
    assert startup.post(str(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "startup_us = 142.5" in printed
    assert f"note: {LINE} is still outside" in printed


@pytest.mark.parametrize("folder", ["", "absent"])
def test_the_post_step_without_its_waveforms_fails(tmp_path, capsys, folder):
    assert startup.post(str(tmp_path / folder) if folder else "") == 1
    assert capsys.readouterr().out == ""


def test_the_post_script_as_signoff_runs_it(tmp_path):
    _write(tmp_path / startup.WAVEFORMS, {GATE: _late, LINE: _overshoot})
    script = startup.BENCH.parent / "startup_post.py"
    run = subprocess.run([sys.executable, str(script)], cwd=startup.ROOT, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout, ("startup_us",))["startup_us"] == pytest.approx(3 * math.log(100), abs=0.01)

    (tmp_path / startup.WAVEFORMS).unlink()
    run = subprocess.run([sys.executable, str(script)], cwd=startup.ROOT, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "no such file" in run.stderr


# THE BENCH
def test_the_bench_runs_five_limits_and_an_unsettled_node_fails_the_row():
    ramp, stop = startup.bench_timing(startup.BENCH.read_text())
    limit = startup.limits()["startup_us"][1] * 1e-6
    assert ramp == pytest.approx(1e-6)
    assert stop >= 5 * limit
    assert (1 - startup.UNSETTLED_SHARE) * stop - ramp > limit


def test_a_bench_without_its_ramp_is_refused():
    text = startup.BENCH.read_text().replace("pwl(0 0 1u {vdd})", "")
    with pytest.raises(StartupError, match="ramp"):
        startup.bench_timing(text)


def test_a_bench_with_its_own_temperature_is_refused(tmp_path):
    bench = tmp_path / "startup.sp"
    bench.write_text(startup.BENCH.read_text().replace("* DA4", ".temp 27\n* DA4"))
    with pytest.raises(BenchError, match="supplies"):
        startup.startup_deck(load_corners()[0], RC, "/kit", bench)


@pytest.fixture(scope="module")
def tt():
    return next(c for c in load_corners() if c.name == "tt")


def test_single_poles_through_the_bench_against_hand_values(tt, tmp_path):
    # The gate charges the 1 nF block and its 50 ohm from half of VDD through 10 kohm, tau = 10.05 us. A
    # ramp of length T leaves an error of S·tau/T·(1 - exp(-T/tau)) at its end, of which the gate node
    # shows 10/10.05, and 1% of S is reached tau·ln of that over 0.01 later. The line is 2 kohm and 1 nF
    # from VDD itself.
    def hand(tau, share):
        return tau * math.log(tau / RAMP * (1 - math.exp(-RAMP / tau)) * share / 0.01) * 1e6

    vdd = tt.vdd * 240 / 240.1
    idd, settlings = startup.run_startup(tt, RC, tmp_path)
    assert settlings["gate"].time_us == pytest.approx(hand(10.05e-6, 10 / 10.05), rel=0.002)
    assert settlings["line"].time_us == pytest.approx(hand(2e-6, 1.0), rel=0.002)
    assert startup.startup_us(settlings) == settlings["gate"].time_us
    assert settlings["gate"].final == pytest.approx(vdd / 2, rel=1e-4)
    assert settlings["line"].final == pytest.approx(vdd, rel=1e-4)
    assert idd == pytest.approx(vdd / 240 * 1e3, rel=1e-3)

    result, = startup.run(RC, tmp_path / "every", corners=[tt], budget=False)
    assert startup.figures([result]) == {"tt": {"startup_us": settlings["gate"].time_us, "idd_end_ma": idd}}


def _fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.mark.parametrize("body", [
    "echo 'idd_end_ma = 13.5'",
    "printf 'time v(xdut.g1) v(xdut.d4)\\n0 0 0\\n1e-5 0.6 0.5\\n' > startup.dat\necho 'idd_end_ma = 13.5'",
    "printf 'time v(xdut.g1) v(xdut.d4)\\n0 0 0\\n1.5e-4 0.6 0.5\\n' > startup.dat",
    "printf 'time v(xdut.g1) v(xdut.d4)\\n0 0 0\\n1.5e-4 0.6 0.5\\n' > startup.dat\necho 'idd_end_ma = 13.5.1'",
])
def test_a_run_without_its_waveforms_or_figures_fails(tt, tmp_path, monkeypatch, body):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, body))
    with pytest.raises(BenchError, match="startup at tt"):
        startup.run_startup(tt, RC, tmp_path / "run")


# THE BUDGET
def test_the_budget_at_one_point_against_a_hand_calculation():
    # C = 100 pF at wcs (110 pF) + 1 nF = 1.11 nF, Rppd = 1000 ohm·55/50 = 1100 ohm, Av = 4·1.6 = 6.4.
    # Slew 1.11 nF·0.6 V/500 uA = 1.332 us, tail (1100 + 200)·1.11 nF·ln(6.4·0.6/(0.01·0.5)) = 1.443 us·6.64379
    # = 9.5870 us, 10.919 us in all.
    corner = Corner("slow_hot", "ss", 1.08, 125, "wcs", "wcs")
    design = SimpleNamespace(stages=4, cg=SimpleNamespace(farad=100e-12), feed=SimpleNamespace(ohm=1000.0),
                             rd=SimpleNamespace(ohm=50.0))
    inputs = startup.budget_inputs(corner, design, {"gate": 0.6, "line": 0.5}, {"rd_ohm": 55.0, "gm_rd": 1.6},
                                   {"held_ua": 500.0, "replica_gm_ms": 5.0})
    assert inputs == pytest.approx({"capacitance": 1.11e-9, "gate_v": 0.6, "line_v": 0.5, "output_a": 500e-6,
                                    "feed_ohm": 1100.0, "gm_out": 5e-3, "gain": 6.4})
    assert startup.budget_us(inputs) == pytest.approx(1.332 + 9.5870, abs=0.001)


def test_a_corner_with_unknown_capacitors_is_refused():
    corner = Corner("odd", "tt", 1.2, 27, "typ", "nominal")
    with pytest.raises(StartupError, match="capacitors"):
        startup.budget_inputs(corner, None, {}, {}, {})


# THE ROWS
def test_the_rows_come_from_the_limits_file():
    assert startup.limits() == {"startup_us": ("max", 20.0), "idd_end_ma": ("min", 5.0)}


@pytest.mark.parametrize("figures, missed", [
    ({"startup_us": 19.99, "idd_end_ma": 5.01}, []),
    ({"startup_us": 20.01, "idd_end_ma": 5.01}, ["startup_us"]),
    ({"startup_us": 19.99, "idd_end_ma": 4.99}, ["idd_end_ma"]),
])
def test_each_row_just_past_its_limit(figures, missed):
    found = startup.misses(figures, startup.limits())
    assert [text.split()[0] for text in found] == missed


def test_a_limits_file_without_the_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "idd"\nfigure = "dc.idd_ma"\nmax = 30\n')
    with pytest.raises(StartupError, match="startup.startup_us"):
        startup.limits(path)
