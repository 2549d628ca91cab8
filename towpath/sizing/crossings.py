import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/crossings.toml"
LIMITS = "signoff/da4.limits.toml"
PENDING = "signoff/pending"
COMMAND = "make crossings (python -m towpath.sizing.crossings)"
BENCHES = ("sparam", "dc")
LOCKED = ("tt", "slow_hot", "fast_cold")
LISTED = "towpath:miss:crossing_"
TIMEOUT = 600  # s for one bench at one crossing


class CrossingError(RuntimeError):
    pass


def crossings(config=CONFIG, root=ROOT):
    """The corners that the crossing configuration adds to the locked ones, as {name: table}."""
    path = Path(root) / config
    if not path.is_file():
        raise CrossingError(f"{config} is missing")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    found = {corner["name"]: corner for corner in corners if corner.get("name") not in LOCKED}
    if not found:
        raise CrossingError(f"{config} adds no corner")
    return found


def rows(limits=LIMITS, root=ROOT):
    """The binding rows that the sparam and dc benches measure, as {row: (bench, sense, limit, unit)}."""
    path = Path(root) / limits
    if not path.is_file():
        raise CrossingError(f"{limits} is missing")
    found = {}
    for spec in tomllib.loads(path.read_text()).get("spec", []):
        bench = spec.get("figure", "").split(".")[0]
        if bench not in BENCHES or spec.get("stretch") or spec.get("samples"):
            continue
        sense = "min" if "min" in spec else "max"
        found[spec["name"]] = (bench, sense, float(spec[sense]), spec.get("unit", ""))
    if not found:
        raise CrossingError(f"{limits} holds no row of the sparam and dc benches")
    return found


def read_values(path, corner, wanted):
    """The rows' figures at one corner from the values.csv of `signoff sim`."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} lacks the columns row, where and value")
        for record in reader:
            if record["row"] not in wanted or record["where"] != corner:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: can't read {record!r}") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}: {record!r} is not a finite number")
            found[record["row"]] = value
    missing = [row for row in wanted if row not in found]
    if missing:
        raise CrossingError(f"{path} lacks {', '.join(missing)} at {corner}")
    return found


def missed(value, sense, limit):
    return value < limit if sense == "min" else value > limit


def listed_crossings(path=PENDING, root=ROOT):
    path = Path(root) / path
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    return {line.split()[0][len(LISTED):] for line in path.read_text().splitlines() if line.startswith(LISTED)}


def judge(figures, limits, listed):
    """The rows each crossing misses, and the problems: an unlisted miss, or a listed crossing that meets all."""
    misses, problems = {}, []
    for corner, values in figures.items():
        misses[corner] = [row for row, (_, sense, limit, _) in limits.items() if missed(values[row], sense, limit)]
        if misses[corner] and corner not in listed:
            problems.append(f"{corner} misses {', '.join(misses[corner])} and is not listed as {LISTED}{corner}")
        if not misses[corner] and corner in listed:
            problems.append(f"{corner} meets every row, so {LISTED}{corner} must go from {PENDING}")
    return misses, problems


def simulate(corner, config=CONFIG, root=ROOT):
    figures = {}
    limits = rows(root=root)
    name = Path(config).stem
    for bench in BENCHES:
        command = ["signoff", "sim", config, bench, "--corner", corner, "--schematic", "--samples", "0"]
        path = Path(root) / "build/signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
        path.unlink(missing_ok=True)
        try:
            done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=TIMEOUT, check=False)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CrossingError(f"{' '.join(command)} did not run: {error}") from None
        # signoff sim exits 1 where a row is missed, and the values it read are still written
        if done.returncode not in (0, 1):
            raise CrossingError(f"{' '.join(command)} failed ({done.returncode}): {done.stderr.strip()[-1000:]}")
        wanted = [row for row, (b, *_) in limits.items() if b == bench]
        figures.update(read_values(path, corner, wanted))
    return figures


def markdown(corners, figures, limits, misses):
    header = ["crossing", "process", "VDD V", "°C", "res", "cap", *limits, "result"]
    lines = [f"<!-- generated by {COMMAND}; edit towpath/sizing/crossings.py or {CONFIG}, not this file -->", "",
             "# da4 at the crossings", "",
             f"da4's schematic through the sparam and dc benches at the crossings of {CONFIG}, each with "
             "`signoff sim ... --schematic --samples 0`. A star marks a missed row.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, corner in corners.items():
        cells = [f"{figures[name][row]:.4g}{' *' if row in misses[name] else ''}" for row in limits]
        result = "misses " + ", ".join(misses[name]) if misses[name] else "meets every row"
        lines.append("| " + " | ".join([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                                        corner.get("res", "typ"), corner.get("cap", "typ"), *cells, result]) + " |")
    lines += ["", "Limits: " + ", ".join(f"{row} {'at least' if sense == 'min' else 'at most'} {limit:g} {unit}".strip()
                                         for row, (_, sense, limit, unit) in limits.items()) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.sizing.crossings",
                                     description="da4's schematic at the crossings, outside CI")
    parser.add_argument("--out", default="doc/da4_crossings.md", help="report (default doc/da4_crossings.md)")
    args = parser.parse_args(argv)
    try:
        corners, limits, listed = crossings(), rows(), listed_crossings()
        figures = {name: simulate(name) for name in corners}
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    misses, problems = judge(figures, limits, listed)
    Path(args.out).write_text(markdown(corners, figures, limits, misses))
    for name in corners:
        print(f"{name}: " + ", ".join(f"{row} {figures[name][row]:.4g}" for row in limits)
              + (f"; misses {', '.join(misses[name])}" if misses[name] else ""))
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    print(f"wrote {args.out}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
