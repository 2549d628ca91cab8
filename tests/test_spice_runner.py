import stat

import pytest

from towpath.spice import runner
from towpath.spice.runner import SimulationError, run_ngspice

DECK = "one resistor\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"


def _fake_ngspice(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def test_runs_a_deck_in_its_folder(tmp_path):
    output = run_ngspice(DECK, tmp_path / "run", 60)
    assert "v(a) = 1" in output
    assert (tmp_path / "run" / "deck.sp").read_text() == DECK
    assert (tmp_path / "run" / "ngspice.log").read_text() == output


@pytest.mark.parametrize(
    "body, timeout, message",
    [
        ("echo last words\nkill -SEGV $$", 60, "signal 11"),
        ("echo last words\nexit 1", 60, "exited with 1"),
        ("echo last words\nexec sleep 5", 1, "timed out after 1 s"),
        ("echo last words\necho 'Error: unknown subckt'", 60, "printed an error"),
    ],
    ids=["crash", "exit code", "time-out", "error line"],
)
def test_failed_runs_raise_with_the_log_tail(tmp_path, monkeypatch, body, timeout, message):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, body))
    with pytest.raises(SimulationError, match=message) as error:
        run_ngspice(DECK, tmp_path / "run", timeout)
    if "time-out" not in message:
        assert "last words" in str(error.value)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        run_ngspice(DECK, tmp_path / "run", 60, executable=str(tmp_path / "no-such-ngspice"))


def test_missing_output_raises_and_a_stale_one_goes(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", _fake_ngspice(tmp_path, "exit 0"))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.dat").write_text("stale\n")
    with pytest.raises(SimulationError, match="wrote no out.dat"):
        run_ngspice(DECK, tmp_path / "run", 60, outputs=("out.dat",))
    assert not (tmp_path / "run" / "out.dat").exists()


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="num_threads=1"):
        run_ngspice(DECK.replace("set num_threads=1\n", ""), tmp_path / "run", 60)


@pytest.mark.parametrize("timeout", [0, -1, None, True, "60"])
def test_time_out_must_be_a_count_of_seconds(tmp_path, timeout):
    with pytest.raises(ValueError, match="time-out"):
        run_ngspice(DECK, tmp_path / "run", timeout)
