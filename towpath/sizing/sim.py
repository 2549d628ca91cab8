import csv
import math
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = {"row", "where", "value"}


class SimError(RuntimeError):
    pass


def values_path(config, bench, root=ROOT):
    """Where `signoff sim CONFIG BENCH` leaves the values it judged."""
    path = Path(root) / config
    if not path.is_file():
        raise SimError(f"{config} is missing")
    name = tomllib.loads(path.read_text()).get("name", path.stem)
    return Path(root) / "build/signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"


def signoff_sim(config, bench, corner, samples, timeout, root=ROOT):
    """Runs `signoff sim` on da4's schematic and returns the command and its values.csv. signoff sim exits 1
    where a row is missed and still writes the values it read, so only a run that wrote none fails."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--schematic", "--samples", str(samples)]
    path = values_path(config, bench, root)
    path.unlink(missing_ok=True)
    try:
        done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimError(f"{' '.join(command)} did not run: {error}") from None
    if done.returncode not in (0, 1) or not path.is_file():
        raise SimError(f"{' '.join(command)} failed ({done.returncode}): {done.stderr.strip()[-1000:]}")
    return command, path


def read_values(path, rows):
    """Every (row, where, value) of a values.csv whose row is one of `rows`. A missing file, a missing column
    or a value that is not a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise SimError(f"{path} lacks the columns row, where and value")
        for record in reader:
            if record["row"] not in rows:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SimError(f"{path}: can't read {record!r}") from None
            if not math.isfinite(value):
                raise SimError(f"{path}: {record!r} is not a finite number")
            found.append((record["row"], record["where"] or "", value))
    return found
