import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from towpath.sizing.amplifier import ROWS as BENCH_ROWS  # noqa: E402
from towpath.sizing.corners import misses  # noqa: E402
from towpath.sizing.startup import limits  # noqa: E402

ROWS = {**BENCH_ROWS, **{name: (sense, limit, 1.0) for name, (sense, limit) in limits().items()}}

CHOICE = ROOT / "build/cells/da4_choice.json"
PENDING = ROOT / "signoff/pending"
COPIED = ("towpath", "benches", "models", "signoff")
TIMEOUT = 600  # s for one case
MISS = "towpath:miss:review_"

# THE CASES OF THE DESIGN REVIEW
# name: (patch on a copy of the project, or None; terminations in place of the chosen ones, or None;
#        rows that the case must fail at one corner at least; review rows)
CASES = {
    "decoupling_deleted": ("tests/cases/review/decoupling_deleted.patch", None, ("s22_worst_db", "bw3db_ghz"),
                           "R11, R23"),
    "damping_shorted": ("tests/cases/review/damping_shorted.patch", None, ("flatness_db",), "R11, R23"),
    "stabiliser_removed": ("tests/cases/review/stabiliser_removed.patch", None, ("mu_min",), "R19"),
    "half_width_cell": ("tests/faults/half_width_cell.patch", None, ("s21_1g_db",), "R18"),
    "bisected_t_caps_swapped": ("tests/faults/bisected_t_caps_swapped.patch", None, ("s11_worst_db",), "R8"),
    "rsil_terminations": (None, "rsil", (), "R15"),
    "feed_10k": ("tests/cases/review/feed_10k.patch", None, ("startup_us",), "R14"),
    "slow_bias": ("tests/cases/review/slow_bias.patch", None, ("startup_us",), "R13"),
    "drain_feed_opened": ("tests/faults/drain_feed_opened.patch", None, ("s21_1g_db",), "R34"),
    "drain_feed_trace": ("tests/cases/review/drain_feed_trace.patch", None, ("mu_min",), "R34"),
}


class CaseError(RuntimeError):
    pass


def missed(figures, name):
    """The corners at which a row misses its limit."""
    sense, limit, _ = ROWS[name]
    return [corner for corner, values in figures.items() if misses(values[name], sense, limit)]


def run_case(name, folder, choice=CHOICE):
    """The figures of one case at every corner, from a patched copy of the project."""
    patch, termination, _, _ = CASES[name]
    copy = Path(folder) / name
    shutil.rmtree(copy, ignore_errors=True)
    for part in COPIED:
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, timeout=60)
        if applied.returncode != 0:
            raise CaseError(f"{patch} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")
    command = [sys.executable, "-m", "towpath.sizing", "case", "--choice", str(Path(choice).resolve()),
               "--folder", str(copy / "runs"), *(["--termination", termination] if termination else [])]
    environment = dict(os.environ, PYTHONPATH=str(copy))
    try:
        run = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CaseError(f"{name} timed out after {TIMEOUT} s") from None
    if run.returncode != 0:
        raise CaseError(f"{name} failed ({run.returncode}): {run.stderr.strip()[-2000:]}")
    try:
        figures = json.loads(run.stdout.strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError):
        raise CaseError(f"{name} printed no figures: {run.stdout.strip()[-500:]!r}") from None
    for corner, values in figures.items():
        absent = [row for row in ROWS if row not in values]
        if absent:
            raise CaseError(f"{name} at {corner} lacks {', '.join(absent)}")
    return figures


def listed_misses(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path} is missing")
    return {line.split()[0][len(MISS):] for line in path.read_text().splitlines() if line.startswith(MISS)}


def verdicts(results, listed):
    """Each case as caught, survived or reported, and the problems: an unlisted survivor, a stale row."""
    found, problems = {}, []
    for name, figures in results.items():
        must = CASES[name][2]
        if not must:
            found[name] = "reported"
            continue
        caught = all(missed(figures, row) for row in must)
        found[name] = "caught" if caught else "survived"
        if not caught and name not in listed:
            problems.append(f"{name} survives and is not listed as {MISS}{name} in signoff/pending")
        if caught and name in listed:
            problems.append(f"{name} is caught, so its row {MISS}{name} must go from signoff/pending")
    unknown = sorted(listed - set(CASES))
    problems += [f"signoff/pending lists {MISS}{name}, which is no case" for name in unknown]
    return found, problems


def markdown(results, found):
    names = list(ROWS)
    lines = ["# da4 review cases", "",
             "Each case is a patch on a copy of the project (or a sizing option), run on the chosen design "
             "through the sparam, dc and startup benches at every corner. Each cell gives the worst figure over the "
             "corners, with a star where it misses its row.", "",
             "| case | review | must fail | " + " | ".join(names) + " | result |",
             "|---|---|---|" + "---|" * len(names) + "---|"]
    for name, figures in results.items():
        cells = []
        for row in names:
            sense = ROWS[row][0]
            worst = (min if sense == "min" else max)(values[row] for values in figures.values())
            cells.append(f"{worst:.4g}{' *' if missed(figures, row) else ''}")
        must = ", ".join(CASES[name][2]) or "none, the cost is reported"
        lines.append(f"| {name} | {CASES[name][3]} | {must} | " + " | ".join(cells) + f" | {found[name]} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the schematic cases of the design review on the chosen da4")
    parser.add_argument("--out", default="build/review-cases", help="run folders and results.md")
    parser.add_argument("--choice", default=str(CHOICE), help="the sizing's record of its choice")
    parser.add_argument("cases", nargs="*", help=f"cases to run (default all): {', '.join(CASES)}")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cases if name not in CASES]
    if unknown:
        print(f"review cases: no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cases or list(CASES)
    try:
        listed = listed_misses()
        with tempfile.TemporaryDirectory(dir=out) as folder, ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(run_case, name, folder, args.choice) for name in names}
            results = {name: job.result() for name, job in jobs.items()}
    except (CaseError, OSError, subprocess.SubprocessError) as error:
        print(f"review cases: {error}", file=sys.stderr)
        return 2
    found, problems = verdicts(results, listed if not args.cases else listed & set(names))
    (out / "results.md").write_text(markdown(results, found))
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(markdown(results, found), end="")
    for problem in problems:
        print(f"review cases: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
