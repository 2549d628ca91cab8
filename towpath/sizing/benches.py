import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from towpath.sizing.survey import spiceinit
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import load_tech

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SPIRAL_MODEL = ROOT / "models/inductor2.lib"
TIMEOUT = 300  # s for one bench at one corner

BENCH_FIGURES = {
    "sparam": ("s21_1g_db", "bw3db_ghz", "s11_worst_db", "s22_worst_db", "flatness_db", "mu_min"),
    "dc": ("idd_ma",),
    "op": ("line_v", "gate_v", "bias_v", "rd_drop_v", "cell_gm_ms", "cell_gds_ms", "cells_ma", "feed_ma",
           "feed_gds_ms", "feed_gm_ms", "rd_ohm", "gm_rd"),
    "kick": ("ring_early_v", "ring_late_v", "kick_growth"),
    "noise": ("nf_2g_db",),
    "supply": ("vdd_rejection_db",),
    "startup": ("idd_end_ma",),
}

# The runner supplies these, as signoff does, so a bench of its own would hold a second and different copy.
_SUPPLIED = re.compile(r"^\s*\.(lib|inc\w*|temp)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def bench_file(bench):
    if bench not in BENCH_FIGURES:
        raise BenchError(f"no bench {bench!r}: the benches are {', '.join(BENCH_FIGURES)}")
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def bench_deck(bench, corner, netlist, kit_root, path=None):
    """The bench as ngspice runs it at one corner on one netlist of da4: its title line, the corner's models,
    temperature and supply, the netlist and the spiral model, then the rest of the bench. `path` gives
    another deck for the same bench."""
    if path is None:
        path = bench_file(bench)
    elif not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    path = Path(path)
    title, _, rest = path.read_text().partition("\n")
    supplied = _SUPPLIED.search(rest)
    if supplied:
        raise BenchError(f"{path} has a line of its own that the runner supplies: {supplied.group(0).strip()!r}")
    return "\n".join([title, corner.header(kit_root), f".include {Path(netlist).resolve()}",
                      f".include {SPIRAL_MODEL}", rest])


def read_figures(bench, text):
    """The bench's figures from what ngspice printed. A missing, truncated or garbled output fails."""
    if not text or not text.strip():
        raise FigureError(f"the {bench} bench printed nothing")
    return parse_figures(text, BENCH_FIGURES[bench])


def run_bench(bench, corner, netlist, folder, kit="ihp-sg13g2", timeout=TIMEOUT):
    """The figures of one bench at one corner on one netlist of da4, run in folder/bench/corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    kit_root = load_tech(kit).root
    deck = bench_deck(bench, corner, netlist, kit_root)
    folder = Path(folder) / bench / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    try:
        return read_figures(bench, run_ngspice(deck, folder, timeout))
    except (SimulationError, FigureError) as error:
        raise BenchError(f"{bench} at {corner.name} on {netlist}: {error}") from error


def run_benches(jobs, folder, workers=2, kit="ihp-sg13g2", timeout=TIMEOUT):
    """Several (bench, corner, netlist) runs in parallel, one ngspice run a worker, as {(bench, corner name):
    figures}. Every run is waited for, and the failures are reported together."""
    jobs = list(jobs)
    keys = [(bench, corner.name) for bench, corner, _ in jobs]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise BenchError("one folder can't hold two runs of " + ", ".join(f"{b} at {c}" for b, c in twice))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run_bench, bench, corner, netlist, folder, kit, timeout)
                   for key, (bench, corner, netlist) in zip(keys, jobs)}
    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except Exception as error:  # noqa: BLE001
            failures.append(str(error) if isinstance(error, BenchError) else f"{key[0]} at {key[1]}: {error!r}")
    if failures:
        raise BenchError(f"{len(failures)} of {len(jobs)} bench runs failed:\n" + "\n".join(failures))
    return results
