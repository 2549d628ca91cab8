import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from towpath.sizing import amplifier, bias
from towpath.sizing.benches import BENCHES, BenchError, bench_deck, run_bench
from towpath.sizing.corners import LIMITS, load_corners, worst
from towpath.sizing.corners import misses as misses_limit
from towpath.sizing.survey import spiceinit
from towpath.spice.network import NetworkError, number, read_lines, where
from towpath.spice.numbers import spice_number
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError, parse_figures
from towpath.tech import load_tech

ROOT = Path(__file__).resolve().parents[2]
BENCH = BENCHES / "startup.sp"
NETLIST = ROOT / "build/cells/da4.spice"
CHOICE = ROOT / "build/cells/da4_choice.json"
GAIN_CELL = ROOT / "build/cells/gain_cell.spice"
FOLDER = ROOT / "build/startup"
COMMAND = "python -m towpath.sizing.startup"
TIMEOUT = 600  # s for one corner's run
WORKERS = 2

# THE READING
WAVEFORMS = "startup.dat"
NODES = {"gate": "v(xdut.g1)", "line": "v(xdut.d4)"}
BAND = 0.01  # of each node's own final value
# A node still outside its band in the last fifth of the transient has not settled. Its time is printed as
# read, which is then at least 4/5 of a run that is five limits long, so it fails the row.
UNSETTLED_SHARE = 0.2
ROWS = {"startup_us": "startup.startup_us", "idd_end_ma": "startup.idd_end_ma"}

# THE BUDGET
CAP_SCALE = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}  # cap_carea of the kit's cornerCAP.lib over typical


class StartupError(RuntimeError):
    pass


# THE DECK
_RAMP = re.compile(r"^\s*vdd\s+\S+\s+\S+\s.*\bpwl\s*\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)", re.IGNORECASE | re.MULTILINE)
_TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def bench_timing(text):
    """The end of the VDD ramp and the end of the transient, in s, as the bench gives them."""
    ramp, tran = _RAMP.findall(text), _TRAN.findall(text)
    if len(ramp) != 1 or len(tran) != 1:
        raise StartupError("the startup bench must hold one Vdd pwl ramp from 0 V and one tran line with a "
                           f"largest step, and holds {len(ramp)} and {len(tran)}")
    try:
        end, stop = spice_number(ramp[0], "s"), spice_number(tran[0][1], "s")
    except ValueError as error:
        raise StartupError(f"the startup bench's timing can't be read: {error}") from None
    if not 0 < end < stop:
        raise StartupError(f"the ramp ends at {end:g} s and the transient at {stop:g} s")
    return end, stop


def startup_deck(corner, netlist, kit_root, bench=BENCH):
    """The bench as ngspice runs it, as benches.bench_deck writes every bench."""
    return bench_deck("startup", corner, netlist, kit_root, bench)


# WAVEFORMS
def read_waveforms(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames, as
    (times, {name: values}). A missing, short or garbled file, or a time that does not rise, fails."""
    try:
        lines = read_lines(path)
        header = lines[0].split() if lines else []
        if not header or header[0].lower() != "time":
            raise StartupError(f"{where(path, 1)}: no wrdata header that starts with time")
        columns = [word.lower() for word in header]
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise StartupError(f"{where(path, 1)}: no column {', '.join(missing)} among {' '.join(header)}")
        rows = []
        for line_number, line in enumerate(lines[1:], start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise StartupError(f"{where(path, line_number)}: {len(words)} columns, the header has {len(header)}")
            rows.append([number(word, path, line_number) for word in words])
    except NetworkError as error:
        raise StartupError(str(error)) from None
    if len(rows) < 2:
        raise StartupError(f"{path}: {len(rows)} data rows, at least 2 needed")
    times = [row[0] for row in rows]
    for k in range(1, len(times)):
        if not times[k] > times[k - 1]:
            raise StartupError(f"{path}: time does not rise at {times[k]:g} s")
    return times, {name: [row[columns.index(name.lower())] for row in rows] for name in names}


# SETTLING
@dataclass(frozen=True)
class Settling:
    node: str
    final: float  # V, at the end of the transient
    time_us: float  # from the end of the ramp, 0 where the node stays inside its band after it
    settled: bool  # False where the node is outside its band in the last part of the transient


def settling(node, times, values, ramp, band=BAND, share=UNSETTLED_SHARE):
    """When a node last enters its band of its own final value, read at the end of the waveform."""
    final = values[-1]
    edge = band * abs(final)
    deviation = [abs(value - final) - edge for value in values]
    outside = [k for k, excess in enumerate(deviation) if excess > 0]
    if not outside:
        return Settling(node, final, 0.0, True)

    # the crossing into the band between the last sample outside it and the next
    k = outside[-1]
    step = times[k + 1] - times[k]
    crossing = times[k] + step * deviation[k] / (deviation[k] - deviation[k + 1])
    settled = crossing < times[-1] - share * (times[-1] - times[0])
    return Settling(node, final, max(0.0, crossing - ramp) * 1e6, settled)


def reading(path, ramp, stop, nodes=NODES, band=BAND):
    """{key: Settling} of each node in a start-up run's waveforms. A run that stops short fails."""
    times, columns = read_waveforms(path, list(nodes.values()))
    if times[0] != 0 or not math.isclose(times[-1], stop, rel_tol=1e-6):
        raise StartupError(f"{path}: the waveforms run from {times[0]:g} to {times[-1]:g} s, not from 0 to {stop:g} s")
    return {key: settling(node, times, columns[node], ramp, band) for key, node in nodes.items()}


def startup_us(settlings):
    """The later of the nodes' settling times, as the row reads it."""
    if not settlings:
        raise StartupError("no node to read start-up from")
    return max(s.time_us for s in settlings.values())


def figure_lines(settlings):
    lines = [f"startup_us = {startup_us(settlings):.6g}"]
    lines += [f"{key}_settle_us = {s.time_us:.6g}" for key, s in settlings.items()]
    lines += [f"note: {s.node} is still outside {BAND:.0%} of its final {s.final:.4g} V in the last "
              f"{UNSETTLED_SHARE:.0%} of the transient" for s in settlings.values() if not s.settled]
    return lines


def post(folder, bench=BENCH):
    """signoff's post step: startup_us from the waveforms that the bench wrote in folder."""
    try:
        if not folder:
            raise StartupError("SIGNOFF_DIR is not set")
        ramp, stop = bench_timing(Path(bench).read_text())
        settlings = reading(Path(folder) / WAVEFORMS, ramp, stop)
    except (StartupError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(settlings)))
    return 0


# ONE RUN
def run_startup(corner, netlist, folder, kit="ihp-sg13g2", timeout=TIMEOUT, bench=BENCH):
    """idd_end_ma and each node's Settling of one corner's run, in folder/startup/corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    kit_root = load_tech(kit).root
    ramp, stop = bench_timing(Path(bench).read_text())
    folder = Path(folder) / "startup" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    try:
        output = run_ngspice(startup_deck(corner, netlist, kit_root, bench), folder, timeout, outputs=(WAVEFORMS,))
        figures = parse_figures(output, ("idd_end_ma",))
        return figures["idd_end_ma"], reading(folder / WAVEFORMS, ramp, stop)
    except (SimulationError, FigureError, StartupError) as error:
        raise BenchError(f"startup at {corner.name} on {netlist}: {error}") from error


# THE BUDGET
def budget_inputs(corner, design, levels, op, output):
    """The budget's terms at one corner, in SI units: Cg at the corner's capacitors with the input block, the
    gate feed scaled as the op bench reads Rd against its typical value, the bias output's current with OUT
    at 0 V and its replica's gm from the bias bench, n·gm·Rd from the op bench, and the final levels."""
    if corner.cap not in CAP_SCALE:
        raise StartupError(f"corner {corner.name}: capacitors {corner.cap!r} are not one of {', '.join(CAP_SCALE)}")
    return {"capacitance": design.cg.farad * CAP_SCALE[corner.cap] + bias.INPUT_BLOCK,
            "gate_v": levels["gate"],
            "line_v": levels["line"],
            "output_a": output["held_ua"] * 1e-6,
            "feed_ohm": design.feed.ohm * op["rd_ohm"] / design.rd.ohm,
            "gm_out": output["replica_gm_ms"] * 1e-3,
            "gain": design.stages * op["gm_rd"]}


def budget_us(inputs, band=BAND):
    """t = C·Vg/Iout + (Rppd + 1/gm_out)·C·ln(Av·Vg/(band·Vd)), in us."""
    return bias.settle_hand_us(band=band, **inputs)


# THE ROWS
def limits(path=LIMITS):
    """{figure: (sense, limit)} of the startup bench's rows in the limits file."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} is missing")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise StartupError(f"{path} can't be read: {error}") from None
    found = {}
    for name, figure in ROWS.items():
        rows = [row for row in specs if row.get("figure") == figure]
        if len(rows) != 1 or ("min" in rows[0]) == ("max" in rows[0]):
            raise StartupError(f"{path} must hold one row with a min or a max for {figure}")
        sense = "min" if "min" in rows[0] else "max"
        found[name] = (sense, float(rows[0][sense]))
    return found


def misses(figures, rows):
    """The rows that a corner's figures miss, as 'name value against limit'."""
    missed = []
    for name, (sense, limit) in rows.items():
        value = figures[name]
        if misses_limit(value, sense, limit):
            missed.append(f"{name} {value:.4g} against {sense} {limit:g}")
    return missed


# EVERY CORNER
@dataclass
class CornerResult:
    corner: object
    idd_end_ma: float
    settlings: dict
    inputs: dict = None
    budget_us: float = math.nan

    @property
    def startup_us(self):
        return startup_us(self.settlings)


def run(netlist=NETLIST, folder=FOLDER, choice=CHOICE, cell=GAIN_CELL, corners=None, kit="ihp-sg13g2",
        budget=True, workers=WORKERS):
    """The startup bench at every corner on a netlist of da4 and, with budget, the op bench on the same
    netlist and the bias generator's bench for the design in choice, at most `workers` ngspice runs at once."""
    corners = corners or load_corners()
    workers = max(1, min(workers, WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        starts = {c.name: pool.submit(run_startup, c, netlist, folder, kit) for c in corners}
        ops = {c.name: pool.submit(run_bench, "op", c, netlist, folder, kit) for c in corners} if budget else {}
        results = [CornerResult(c, *starts[c.name].result()) for c in corners]
        ops = {name: job.result() for name, job in ops.items()}
    if not budget:
        return results

    design = amplifier.design_from_choice(choice)
    outputs = bias.bench(amplifier.bias_design(design), Path(folder) / "bias", cell, corners, kit, workers=workers)
    for result, output in zip(results, outputs):
        levels = {key: s.final for key, s in result.settlings.items()}
        result.inputs = budget_inputs(result.corner, design, levels, ops[result.corner.name], output.figures)
        result.budget_us = budget_us(result.inputs)
    return results


def figures(results):
    """{corner: {startup_us, idd_end_ma}} of a run at every corner."""
    return {r.corner.name: {"startup_us": r.startup_us, "idd_end_ma": r.idd_end_ma} for r in results}


def report_lines(results, rows):
    budget = all(r.inputs for r in results)
    header = f"{'corner':<10} {'startup us':>10} {'gate us':>8} {'line us':>8} {'idd end mA':>10}"
    if budget:
        header += (f" {'budget us':>9} {'ratio':>6} {'C nF':>6} {'Vg V':>6} {'Vd V':>6} {'Iout uA':>7} "
                   f"{'Rppd ohm':>8} {'1/gm ohm':>8} {'Av':>5}")
    lines = [header + "  rows"]
    for r in results:
        gate, line = r.settlings["gate"], r.settlings["line"]
        text = (f"{r.corner.name:<10} {r.startup_us:10.3f} {gate.time_us:8.3f} {line.time_us:8.3f} "
                f"{r.idd_end_ma:10.3f}")
        if budget:
            i = r.inputs
            text += (f" {r.budget_us:9.3f} {r.startup_us / r.budget_us:6.3f} {i['capacitance'] * 1e9:6.3f} "
                     f"{i['gate_v']:6.3f} {i['line_v']:6.3f} {i['output_a'] * 1e6:7.0f} {i['feed_ohm']:8.0f} "
                     f"{1 / i['gm_out']:8.0f} {i['gain']:5.2f}")
        missed = misses({"startup_us": r.startup_us, "idd_end_ma": r.idd_end_ma}, rows)
        lines.append(text + "  " + ("; ".join(missed) if missed else "met"))
        lines += [f"  {s.node} has not settled" for s in r.settlings.values() if not s.settled]
    latest = worst({r.corner.name: r.startup_us for r in results}, "max")
    least = worst({r.corner.name: r.idd_end_ma for r in results}, "min")
    lines.append(f"latest start-up {latest[1]:.3f} us at {latest[0]}, least end current {least[1]:.3f} mA at "
                 f"{least[0]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="da4's startup bench at every corner, beside its "
                                                                "budget")
    parser.add_argument("--netlist", default=str(NETLIST.relative_to(ROOT)),
                        help="da4's netlist (default build/cells/da4.spice)")
    parser.add_argument("--folder", default=str(FOLDER.relative_to(ROOT)), help="run folders (default build/startup)")
    parser.add_argument("--choice", default=str(CHOICE.relative_to(ROOT)),
                        help="the record of da4's choice, for the budget (default build/cells/da4_choice.json)")
    parser.add_argument("--cell", default=str(GAIN_CELL.relative_to(ROOT)),
                        help="gain_cell netlist for the bias generator's bench (default build/cells/gain_cell.spice)")
    parser.add_argument("--no-budget", action="store_true", help="the startup bench alone")
    args = parser.parse_args(argv)

    try:
        rows = limits()
        results = run(args.netlist, args.folder, args.choice, args.cell, budget=not args.no_budget)
    except Exception as error:  # noqa: BLE001
        print(f"startup: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(report_lines(results, rows)))
    missed = [r.corner.name for r in results
              if misses({"startup_us": r.startup_us, "idd_end_ma": r.idd_end_ma}, rows)]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
