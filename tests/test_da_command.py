import json
import subprocess
import sys
import time
from pathlib import Path

import pytest

from towpath.cli import main
from towpath.sizing import amplifier
from towpath.sizing import da as sizing
from towpath.sizing import survey as sv
from towpath.spice import runner

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "views/da4_choice.json"
LOADS = sizing.Loads(gate_cell=334e-15, gate_least=238e-15, drain_cell=169e-15, spiral=34.6e-15, tap=6.1e-15)


def _run(tmp_path, capsys, *arguments):
    """towpath da with its folders in tmp_path: the exit code, stderr and the seconds it took."""
    folder, runs = tmp_path / "cells", tmp_path / "runs"
    start = time.monotonic()
    code = main(["da", *arguments, "--folder", str(folder), "--runs", str(runs)])
    return code, capsys.readouterr().err, time.monotonic() - start


# EARLY REFUSALS
@pytest.mark.parametrize("arguments, message", [
    (["--fc", "20"], "a bare number is read in Hz: write 20G"),
    (["--fc", "0.99G"], "from 1 GHz to 60 GHz"),
    (["--fc", "60.1G"], "from 1 GHz to 60 GHz"),
    (["--fc", "1e15"], "from 1 GHz to 60 GHz"),
    (["--fc=-20G"], "from 1 GHz to 60 GHz"),
    (["--name", "a" * 65], "65 characters is too long: at most 64"),
], ids=["bare 20", "just under", "just over", "1e15", "negative", "name of 65"])
def test_bad_input_is_refused_at_once_with_nothing_written(tmp_path, capsys, arguments, message):
    code, err, seconds = _run(tmp_path, capsys, *arguments)
    assert code == 2 and message in err and "Traceback" not in err
    assert seconds < 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("fc", ["1G", "60G", "20G"])
def test_cutoff_just_inside_its_range_is_accepted(fc):
    assert sizing.check_inputs(4, "pi", "bisected-t", 1.7, 50, fc, "ihp-sg13g2")[2] == pytest.approx(
        float(fc[:-1]) * 1e9)


def test_name_of_64_characters_is_accepted():
    from towpath.netlist import check_name

    assert check_name("a" * 64) == "a" * 64


def test_negative_value_as_its_own_word_gets_a_hint(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["da", "--fc", "-20G"])
    assert stop.value.code == 2
    assert "joined to its option with '=', as in --fc=-20G" in capsys.readouterr().err


@pytest.mark.parametrize("option", ["--folder", "--runs"])
@pytest.mark.parametrize("blocker", ["file", "unwritable"])
def test_folder_that_cant_be_written_is_refused_before_the_survey(tmp_path, capsys, option, blocker):
    if blocker == "file":
        (tmp_path / "taken").write_text("")
        target = tmp_path / "taken" / "cells"
    else:
        target = Path("/proc/towpath") / "cells"
    folders = {"--folder": str(tmp_path / "cells"), "--runs": str(tmp_path / "runs"), option: str(target)}
    start = time.monotonic()
    code = main(["da", "--folder", folders["--folder"], "--runs", folders["--runs"]])
    err = capsys.readouterr().err
    assert code == 2 and "can't be" in err and "Traceback" not in err
    assert time.monotonic() - start < 2
    assert sorted(path.name for path in tmp_path.iterdir()) == (["taken"] if blocker == "file" else [])


def test_record_refuses_the_sizing_inputs_beside_it(tmp_path, capsys):
    code, err, _ = _run(tmp_path, capsys, "--record", str(RECORD), "--fc", "20G")
    assert code == 2 and "--fc can't be given with --record" in err
    assert list(tmp_path.iterdir()) == []


# ERRORS WITHOUT A TRACEBACK
def test_missing_extracted_cell_gives_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sv, "CELL", tmp_path / "gain_cell.spice")
    code, err, _ = _run(tmp_path, capsys)
    lines = err.strip().splitlines()
    assert code == 2 and len(lines) == 1 and "Traceback" not in err
    assert "make extract" in lines[0]


def test_missing_ngspice_gives_one_line(tmp_path, capsys, monkeypatch):
    cell = tmp_path / "gain_cell.spice"
    cell.write_text("* stand-in\n")
    monkeypatch.setattr(sv, "CELL", cell)
    monkeypatch.setattr(runner, "NGSPICE", "ngspice-not-installed")
    code, err, _ = _run(tmp_path, capsys)
    lines = [line for line in err.strip().splitlines() if not line.startswith("towpath da:")]
    assert code == 2 and len(lines) == 1 and "Traceback" not in err
    assert "ngspice-not-installed not found" in lines[0]


def test_interrupt_gives_one_line(tmp_path, capsys, monkeypatch):
    def interrupted(*arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(amplifier, "da", interrupted)
    code, err, _ = _run(tmp_path, capsys)
    assert code == 130 and len(err.strip().splitlines()) == 1 and "Traceback" not in err
    assert "interrupted" in err


def test_command_in_a_shell_prints_no_traceback(tmp_path):
    run = subprocess.run([sys.executable, "-m", "towpath.cli", "da", "--fc", "20", "--folder", str(tmp_path / "c")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60, env={"PYTHONPATH": str(ROOT)})
    assert run.returncode == 2 and "Traceback" not in run.stderr and run.stderr.count("\n") == 1


# FILES AS A SET
def test_record_and_netlist_are_written_together(tmp_path, capsys):
    code, _, seconds = _run(tmp_path, capsys, "--record", str(RECORD))
    assert code == 0 and seconds < 10
    written = sorted(path.name for path in (tmp_path / "cells").iterdir())
    assert written == ["da4.spice", "da4_choice.json"]
    assert (tmp_path / "cells/da4_choice.json").read_text() == RECORD.read_text()


def test_failed_write_leaves_the_previous_set_whole(tmp_path, capsys, monkeypatch):
    assert _run(tmp_path, capsys, "--record", str(RECORD))[0] == 0
    before = {path.name: path.read_text() for path in (tmp_path / "cells").iterdir()}

    # the second record differs, and its netlist's writer fails after the record's was written
    changed = json.loads(RECORD.read_text())
    changed["choice"]["line_loss_ohm"] = 225.0
    other = tmp_path / "other.json"
    other.write_text(amplifier.record_text(changed))
    real = amplifier.Cell.files

    def failing(cell, folder):
        files = real(cell, folder)

        def broken(temporary):
            raise OSError("disk full")

        return {**files, Path(folder) / f"{cell.name}.spice": broken}

    monkeypatch.setattr(amplifier.Cell, "files", failing)
    code, err, _ = _run(tmp_path, capsys, "--record", str(other))
    assert code == 2 and "disk full" in err
    after = {path.name: path.read_text() for path in (tmp_path / "cells").iterdir()}
    assert after == before


def test_interrupted_write_leaves_the_previous_set_whole(tmp_path, capsys, monkeypatch):
    assert _run(tmp_path, capsys, "--record", str(RECORD))[0] == 0
    before = {path.name: path.read_text() for path in (tmp_path / "cells").iterdir()}
    real = amplifier.Cell.files

    def interrupted(cell, folder):
        files = real(cell, folder)

        def stop(temporary):
            raise KeyboardInterrupt

        return {**files, Path(folder) / f"{cell.name}_choice.json": stop}

    monkeypatch.setattr(amplifier.Cell, "files", interrupted)
    assert _run(tmp_path, capsys, "--record", str(RECORD))[0] == 130
    assert {path.name: path.read_text() for path in (tmp_path / "cells").iterdir()} == before


def test_record_missing_or_garbled_or_short_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        amplifier.read_record(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"stages": 4,')
    with pytest.raises(sizing.SizingError, match="can't be read"):
        amplifier.read_record(garbled)
    short = json.loads(RECORD.read_text())
    del short["loads"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(short))
    with pytest.raises(sizing.SizingError, match="lacks loads"):
        amplifier.read_record(path)


def test_committed_record_is_what_the_writer_writes():
    record = json.loads(RECORD.read_text())
    rebuilt = amplifier.choice_record(record["stages"], record["m"], record["z0"], record["fc"],
                                      record["termination_model"], record["choice"], sizing.Loads(**record["loads"]))
    assert amplifier.record_text(rebuilt) == RECORD.read_text()
    assert "make sizing" in record["generated_by"]


# PROGRESS
def test_progress_names_each_step(tmp_path, monkeypatch):
    corners = ("tt", "slow_hot", "fast_cold")
    figures = {"s21_1g_db": 7.5, "bw3db_ghz": 12.0, "s11_worst_db": -14.0, "s22_worst_db": -12.0,
               "flatness_db": 0.8, "mu_min": 1.1, "idd_ma": 14.0}

    def survey(folder, cell, corners_, kit, done):
        for corner in corners:
            done(corner)
        return []

    monkeypatch.setattr(sv, "survey", survey)
    monkeypatch.setattr(amplifier, "loads_from_survey", lambda surveys: LOADS)
    monkeypatch.setattr(sizing, "fc_limit", lambda z0, loads: 60e9)
    monkeypatch.setattr(amplifier, "simulate", lambda design, folder, corners_, kit, **k: {c: dict(figures) for c in corners})
    monkeypatch.setattr(amplifier, "final_circuit", lambda design, kit: None)
    lines = []
    search = {"line_loss_ohm": (200.0,), "gm_rd": (1.9,), "cell_fingers": (32, 40), "gate_spiral_w": (8.0,)}
    amplifier.da(folder=tmp_path / "runs", cell_netlist=tmp_path, search=search, progress=lines.append)
    assert lines[:3] == [f"survey at {corner} done" for corner in corners]
    assert lines[3].startswith("search 1 of 2: 200_1.9_32_8, shortfall 0.000")
    assert lines[4] == "search 2 of 2: 200_1.9_40_8 refused"
    assert lines[5].startswith("chosen cell_fingers 32") and lines[6].startswith("spirals raised at")
    assert len(lines) == 7
