import os
import re
import shutil
import subprocess
from pathlib import Path

NGSPICE = "ngspice"
LOG = "ngspice.log"
DECK = "deck.sp"
TAIL = 10  # log lines quoted in an error

_ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
_ERROR_LINE = re.compile(r"^\s*error", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def _tail(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-TAIL:]) or "(the log is empty)"


def run_ngspice(deck, folder, timeout, outputs=(), executable=None):
    """Runs one deck with `ngspice -b` in its own folder and returns what ngspice printed, also left in
    ngspice.log. `outputs` are files the deck writes: stale copies go first and a missing one fails."""
    if isinstance(timeout, bool) or not isinstance(timeout, (int, float)) or not timeout > 0:
        raise ValueError(f"the time-out {timeout!r} is not a positive count of seconds")
    if not _ONE_THREAD.search(deck):
        raise SimulationError("the deck does not set num_threads=1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, *outputs):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck)

    name = executable or NGSPICE
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} not found")

    # one OpenMP thread as well
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([path, "-b", DECK], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout, check=False)
    except subprocess.TimeoutExpired as expired:
        text = "".join(part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                       for part in (expired.stdout, expired.stderr))
        (folder / LOG).write_text(text)
        raise SimulationError(f"ngspice timed out after {timeout:g} s in {folder}:\n{_tail(text)}") from None
    except OSError as error:
        raise SimulationError(f"ngspice did not start in {folder}: {error}") from error

    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)
    if result.returncode < 0:
        raise SimulationError(f"ngspice crashed with signal {-result.returncode} in {folder}:\n{_tail(output)}")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{_tail(output)}")
    errors = [line.strip() for line in output.splitlines() if _ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"ngspice printed an error in {folder}: {errors[0]}\n{_tail(output)}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}:\n{_tail(output)}")
    return output
