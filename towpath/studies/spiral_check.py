import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from skrf.network import s2y, s2z

from towpath.spice.network import Network
from towpath.spice.touchstone import read_touchstone

COMMAND = "make spiral-check"
DIES = {"x2y7": "measured-die-x2y7.s2p", "x5y8": "measured-die-x5y8.s2p"}
OPENEMS = "openems-simulated-differential.s1p"
OPENEMS_TWO_PORT = "openems-simulated-two-port.s2p"
PORTS = (1, 2)

# READINGS OF THE MEASUREMENT
# The measurement is THRU de-embedded, and its fixture does not say whether the reference plane sits at the
# pads or at the spiral, so the model is judged both with its two TopMetal1 leads (ref) and without (bare).
READINGS = {
    "ref": "model with its leads (benches/spiral_ref.sp)",
    "bare": "model without leads (benches/spiral_ref_bare.sp)",
}
OPENEMS_ROWS = "openems"  # the model with its leads against the openEMS two-port, no limit

PENDING = "signoff/pending"
MISS_PREFIX = "towpath:miss:spiral_model_"
PENDING_ID = re.compile(r"[a-z0-9_]+:[a-z0-9_]+:\S+")


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str  # key of two_port_figures
    freq_hz: float
    limit_pct: float


# LIMITS
LIMITS = (
    Limit("l_1g_err_pct", "l_nh", 1e9, 5.0),
    Limit("rs_0g1_err_pct", "rs_ohm", 0.1e9, 10.0),
    Limit("rs_10g_err_pct", "rs_ohm", 10e9, 20.0),
    Limit("q_2g_err_pct", "q", 2e9, 20.0),
    Limit("q_5g_err_pct", "q", 5e9, 20.0),
    Limit("q_10g_err_pct", "q", 10e9, 20.0),
    Limit("csh_10g_err_pct", "csh_ff", 10e9, 25.0),
)
DESIGN_FIGURES = ("design_l_nh", "design_rs_1g_ohm", "design_rs_10g_ohm", "design_q_10g", "design_csh_ff",
                  "design_cox_ff")

# A percentage computed for a value exactly at the limit can land a few ulps past it
LIMIT_ALLOWANCE_PCT = 1e-9

# wrdata prints 9 significant digits, so a sweep end asked for at 20 GHz can read back a few parts in 1e9 short
EDGE = 1e-8  # relative

TABLE_FREQUENCIES_HZ = (0.1e9, 1e9, 2e9, 5e9, 10e9, 15e9)
PLOT_RANGE_HZ = (0.1e9, 20e9)
PLOT_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
PLOT_SIZE = (6, 4)  # inches
PLOT_DPI = 100


@dataclass(frozen=True)
class Row:
    name: str
    errors: dict  # source ("x5y8 port 2") to signed error in percent
    error_pct: float  # signed, against the worst source
    source: str  # the worst source
    limit_pct: float  # None for a row that is printed only
    passed: bool  # None for a row that is printed only


# NETWORK PARAMETERS
def _y(s, z0):
    return s2y(s[None], z0)[0] if s.ndim == 2 else s2y(s, z0)


def at(network, freq_hz):
    """S at one frequency, real and imaginary parts interpolated linearly, (p, p)."""
    low, high = network.freq_hz[0], network.freq_hz[-1]
    if not low * (1 - EDGE) <= freq_hz <= high * (1 + EDGE):
        raise ValueError(
            f"{freq_hz / 1e9:g} GHz lies outside the data of {network.source or 'the network'} "
            f"({low / 1e9:g} to {high / 1e9:g} GHz)"
        )
    freq_hz = min(max(freq_hz, low), high)
    ports = network.ports
    columns = network.s.reshape(len(network.freq_hz), ports * ports)
    values = [
        complex(np.interp(freq_hz, network.freq_hz, column.real), np.interp(freq_hz, network.freq_hz, column.imag))
        for column in columns.T
    ]
    return np.array(values).reshape(ports, ports)


def _omega(freq_hz):
    if not np.all(np.asarray(freq_hz) > 0):
        raise ValueError("figures need a frequency above zero")
    return 2 * math.pi * np.asarray(freq_hz, dtype=float)


# FIGURES
def _single_ended(y, omega, port=1):
    if port not in PORTS:
        raise ValueError(f"port {port!r} is not one of {PORTS}")
    this, other = port - 1, 2 - port
    series = -1 / y[..., this, other]
    driven = 1 / y[..., this, this]
    return {
        "l_nh": series.imag / omega * 1e9,
        "rs_ohm": series.real,
        "q": driven.imag / driven.real,
        "csh_ff": (y[..., this, this] + y[..., this, other]).imag / omega * 1e15,
    }


def _differential(s, z0):
    z = s2z(s[None], z0)[0]
    if s.shape[-1] == 1:
        return z[0, 0]
    return z[0, 0] - z[0, 1] - z[1, 0] + z[1, 1]


def _need_two_port(network):
    if network.ports != 2:
        raise ValueError(f"{network.source or 'the network'} has {network.ports} ports, not 2")


def two_port_figures(network, freq_hz, port=1):
    """Series L and Rs from the transfer admittance, Q at `port` with the other port grounded and the
    shunt C at `port`."""
    _need_two_port(network)
    y = _y(at(network, freq_hz), network.z0)
    return {name: float(value) for name, value in _single_ended(y, _omega(freq_hz), port).items()}


def differential_figures(network, freq_hz):
    """L, R and Q of the impedance between the two leads."""
    z = complex(_differential(at(network, freq_hz), network.z0))
    return {"l_nh": z.imag / float(_omega(freq_hz)) * 1e9, "r_ohm": z.real, "q": z.imag / z.real}


# LIMITS
def _finite(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)


def error_pct(model, measured):
    """Signed error of the model in percent of the measured value."""
    if not _finite(measured) or measured == 0:
        raise ValueError(f"measured value {measured!r} cannot be compared against")
    if not _finite(model):
        raise ValueError(f"model value {model!r} is not a finite number")
    return 100.0 * (model - measured) / measured


def worst_error(errors):
    """The signed error with the largest magnitude, and its source."""
    if not errors:
        raise ValueError("no measured sources to compare against")
    for source, error in errors.items():
        if not _finite(error):
            raise ValueError(f"the error against {source} is not a finite number: {error!r}")

    # ties go to the first source by name, so the order of the sources never matters
    source = max(sorted(errors), key=lambda name: abs(errors[name]))
    return errors[source], source


def judge(name, limit_pct, errors):
    """A row from the errors against every source. A limit of None prints the row without a verdict."""
    error, source = worst_error(errors)
    passed = None if limit_pct is None else abs(error) <= limit_pct + LIMIT_ALLOWANCE_PCT
    return Row(name=name, errors=dict(errors), error_pct=error, source=source, limit_pct=limit_pct, passed=passed)


def compare(model_network, networks, prefix="ref", limited=True):
    """One row per limit: the model at each port against the same port of every network."""
    if not networks:
        raise ValueError("no measured networks to compare against")
    rows = []
    for limit in LIMITS:
        errors = {}
        for port in PORTS:
            model_value = two_port_figures(model_network, limit.freq_hz, port)[limit.figure]
            for source, network in networks.items():
                measured = two_port_figures(network, limit.freq_hz, port)[limit.figure]
                errors[f"{source} port {port}"] = error_pct(model_value, measured)
        rows.append(judge(f"{prefix}_{limit.name}", limit.limit_pct if limited else None, errors))
    return rows


def design_figures(network, geometry):
    low = two_port_figures(network, 1e9)
    high = two_port_figures(network, 10e9)
    return {
        "design_l_nh": low["l_nh"],
        "design_rs_1g_ohm": low["rs_ohm"],
        "design_rs_10g_ohm": high["rs_ohm"],
        "design_q_10g": high["q"],
        "design_csh_ff": high["csh_ff"],
        "design_cox_ff": geometry["cox_ff"],
    }


# LISTED MISSES
def read_listed_misses(path):
    """Row names listed as `towpath:miss:spiral_model_<row>` in the pending file."""
    listed = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not PENDING_ID.fullmatch(fields[0]):
            raise ValueError(f"{path} line {number} is not an id followed by its reason: {line!r}")
        if fields[0].startswith(MISS_PREFIX):
            listed.add(fields[0][len(MISS_PREFIX):])
    return listed


def verdict(rows, listed):
    """Misses that are not listed, and listed rows that pass or name no row."""
    gated = {row.name: row for row in rows if row.passed is not None}
    unlisted = [name for name, row in gated.items() if not row.passed and name not in listed]
    stale = sorted(name for name in listed if name not in gated or gated[name].passed)
    return unlisted, stale


def report(rows, printed_rows, design_figures, listed):
    """Lines `name = value` and the verdict, with the verdict as a bool."""
    if not rows:
        raise ValueError("no figures to report")
    if set(design_figures) != set(DESIGN_FIGURES):
        raise ValueError(f"design figures must be exactly {', '.join(DESIGN_FIGURES)}")
    for name in DESIGN_FIGURES:
        if not _finite(design_figures[name]):
            raise ValueError(f"{name} is not a finite number: {design_figures[name]!r}")

    lines = [f"{row.name} = {row.error_pct:+.2f}" for row in list(rows) + list(printed_rows)]
    lines += [f"{name} = {design_figures[name]:.4g}" for name in DESIGN_FIGURES]

    unlisted, stale = verdict(rows, listed)
    misses = [row.name for row in rows if row.passed is False]
    if unlisted or stale:
        parts = []
        if unlisted:
            parts.append("misses not listed in pending: " + " ".join(unlisted))
        if stale:
            parts.append("listed rows that do not miss: " + " ".join(stale))
        lines.append("spiral-check: fail, " + "; ".join(parts))
        return lines, False
    lines.append("spiral-check: pass, listed misses: " + " ".join(misses) if misses else "spiral-check: pass")
    return lines, True


# DOCUMENTATION
def read_dies(fixtures_dir):
    return {die: read_touchstone(Path(fixtures_dir) / name) for die, name in DIES.items()}


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _frequency_rows(sources, figures_at, columns):
    """One row per frequency and source, the frequency written on the first row of each group."""
    rows = []
    for freq_hz in TABLE_FREQUENCIES_HZ:
        for k, (source, network) in enumerate(sources.items()):
            figures = figures_at(network, freq_hz)
            rows.append([f"{freq_hz / 1e9:g}" if k == 0 else "", source]
                        + [format(figures[name], spec) for name, spec in columns])
    return rows


def _verdict_cell(row):
    if row.passed is None:
        return ""
    return "pass" if row.passed else "miss"


def limits_table(rows_by_prefix):
    """Each limit with the worst error of every reading, its source and its verdict."""
    header = ["figure", "limit"]
    for prefix in rows_by_prefix:
        header += [f"{prefix}: worst error", f"{prefix}: source", f"{prefix}: verdict"]
    table_rows = []
    for k, limit in enumerate(LIMITS):
        cells = [limit.name, f"{limit.limit_pct:g}%"]
        for rows in rows_by_prefix.values():
            row = rows[k]
            cells += [f"{row.error_pct:+.2f}%", row.source, _verdict_cell(row)]
        table_rows.append(cells)
    return _table(header, table_rows)


def comparison_table(models, fixtures_dir):
    """Markdown tables of the model readings, both dies and openEMS, differential and single-ended at each port."""
    dies = read_dies(fixtures_dir)
    openems = read_touchstone(Path(fixtures_dir) / OPENEMS_TWO_PORT)
    measured = {f"die {die}": network for die, network in dies.items()}
    two_ports = {READINGS[reading]: network for reading, network in models.items()} | measured
    two_ports["openEMS two-port"] = openems
    differential = two_ports | {"openEMS one-port": read_touchstone(Path(fixtures_dir) / OPENEMS)}

    tables = [_table(
        ["frequency (GHz)", "source", "differential L (nH)", "differential R (Ω)", "differential Q"],
        _frequency_rows(differential, differential_figures, (("l_nh", ".3f"), ("r_ohm", ".2f"), ("q", ".1f"))),
    )]
    for port in PORTS:
        other = 3 - port
        tables.append(_table(
            ["frequency (GHz)", "source", f"L, -1/Y{port}{other} (nH)", f"Rs, -1/Y{port}{other} (Ω)",
             f"Q{port}{port}, port {other} grounded", f"Csh at port {port} (fF)"],
            _frequency_rows(two_ports, lambda network, freq_hz, port=port: two_port_figures(network, freq_hz, port),
                            (("l_nh", ".3f"), ("rs_ohm", ".2f"), ("q", ".1f"), ("csh_ff", ".1f"))),
        ))
    return "\n\n".join(tables) + "\n"


def design_table(figures, geometry):
    rows = [[name, f"{figures[name]:.4g}"] for name in DESIGN_FIGURES]
    rows += [
        ["geometry", f"w {geometry['w_um']:g} µm, s {geometry['s_um']:g} µm, d {geometry['d_um']:g} µm, "
                     f"{geometry['turns']} turns, {geometry['outer_um']:g} µm outer"],
        ["DC resistance (Ω)", f"{geometry['r_dc_ohm']:.4g}"],
        ["Cox, area part (fF)", f"{geometry['cox_area_ff']:.1f}"],
        ["Cox, fringe on the band's inner and outer edges (fF)", f"{geometry['cox_fringe_ff']:.1f}"],
    ]
    first = _table(["figure", "value"], rows)
    second = _table(
        ["turns", "d (µm)", "outer (µm)", "single-ended Q at 10 GHz", "picked"],
        [[str(c["turns"]), f"{c['d_um']:g}", f"{c['outer_um']:g}", f"{c['q_10g']:.2f}", "yes" if c["picked"] else ""]
         for c in geometry["candidates"]],
    )
    return first + "\n\n" + second + "\n"


def comparison_document(rows_by_prefix, models, fixtures_dir, figures, geometry):
    """Every table that doc/spiral_model.md quotes, as one Markdown file."""
    return "\n".join([
        f"# Spiral model against the measured 2 nH octagon (written by {COMMAND})",
        "",
        "Errors are the model's, in percent of the measured or simulated value, the worst over both dies and "
        "both ports. The openEMS columns hold the model with its leads against the openEMS two-port and carry "
        "no limit.",
        "",
        "## Limits",
        "",
        limits_table(rows_by_prefix),
        "",
        "## Figures by frequency",
        "",
        comparison_table(models, fixtures_dir),
        "## Design spiral",
        "",
        design_table(figures, geometry),
    ])


def _sweep(network, port=1):
    _need_two_port(network)
    low, high = PLOT_RANGE_HZ
    inside = (network.freq_hz >= low * (1 - EDGE)) & (network.freq_hz <= high * (1 + EDGE))
    freq_hz = network.freq_hz[inside]
    return freq_hz, _single_ended(_y(network.s[inside], network.z0), _omega(freq_hz), port)


def plots(models, die_networks, openems, folder):
    """L, Rs and Q of the model readings, the dies and the openEMS two-port from 0.1 to 20 GHz, one PNG each.
    Q is drawn at both ports of the dies and of openEMS, and at port 1 of the symmetric model."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    others = {f"die {die}": network for die, network in die_networks.items()} | {"openEMS two-port": openems}
    panels = (
        ("spiral_l.png", "l_nh", "L, -1/Y12 (nH)", "Series inductance", (1,)),
        ("spiral_rs.png", "rs_ohm", "Rs, -1/Y12 (Ω)", "Series resistance", (1,)),
        ("spiral_q.png", "q", "Q, other port grounded", "Single-ended Q", PORTS),
    )
    paths = []
    for name, figure_name, label, title, ports in panels:
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        for reading, network in models.items():
            freq_hz, figures = _sweep(network)
            style = {"color": "black", "linewidth": 1.8, "linestyle": "-" if reading == "ref" else ":"}
            axes.plot(freq_hz / 1e9, figures[figure_name], label=READINGS[reading], **style)
        for source, network in others.items():
            for port in ports:
                freq_hz, figures = _sweep(network, port)
                suffix = f", port {port}" if len(ports) > 1 else ""
                axes.plot(freq_hz / 1e9, figures[figure_name], label=source + suffix, linewidth=1.0, linestyle="--")
        axes.set_xscale("log")
        axes.set_xlim(PLOT_RANGE_HZ[0] / 1e9, PLOT_RANGE_HZ[1] / 1e9)
        axes.set_xticks(PLOT_TICKS_GHZ, [f"{tick:g}" for tick in PLOT_TICKS_GHZ])
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_title(f"{title} of the 2 nH octagon ({COMMAND})", fontsize=9)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=7)
        figure.tight_layout()
        path = folder / name
        figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": f"generated by {COMMAND}"})
        plt.close(figure)
        paths.append(path)
    return paths


# COMMAND
def _model(network, what):
    if not isinstance(network, Network):
        raise ValueError(f"the {what} simulation returned {type(network).__name__}, not a Network")
    _need_two_port(network)
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the spiral model against the measured 2 nH octagon")
    parser.add_argument("--out", default="build/spiral-check", help="run folder (default build/spiral-check)")
    parser.add_argument(
        "--fixtures",
        default="tests/fixtures/sg13g2-octagon-2nh",
        help="measured S-parameters (default tests/fixtures/sg13g2-octagon-2nh)",
    )
    parser.add_argument("--pending", default=PENDING, help=f"list of pending rows (default {PENDING})")
    parser.add_argument("--figures", default="doc/figures", help="folder for the PNG files (default doc/figures)")
    parser.add_argument("--no-plots", action="store_true", help="skip the PNG files")
    args = parser.parse_args(argv)

    # Every failure to run ends with status 2 and a message, because a check that cannot run must never read as a pass.
    try:
        from towpath.studies.spiral_sim import simulate_design, simulate_references

        dies = read_dies(args.fixtures)
        openems = read_touchstone(Path(args.fixtures) / OPENEMS_TWO_PORT)
        listed = read_listed_misses(args.pending)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)

        models = simulate_references(out)
        if not isinstance(models, dict) or set(models) != set(READINGS):
            raise ValueError(f"the reference simulation must return the readings {', '.join(READINGS)}")
        models = {reading: _model(models[reading], reading) for reading in READINGS}
        design, geometry = simulate_design(out)
        design = _model(design, "design")

        rows_by_prefix = {reading: compare(models[reading], dies, reading) for reading in READINGS}
        rows_by_prefix[OPENEMS_ROWS] = compare(models["ref"], {"openEMS": openems}, OPENEMS_ROWS, limited=False)
        rows = [row for reading in READINGS for row in rows_by_prefix[reading]]
        figures = design_figures(design, geometry)
        lines, passed = report(rows, rows_by_prefix[OPENEMS_ROWS], figures, listed)

        (out / "comparison.md").write_text(
            comparison_document(rows_by_prefix, models, args.fixtures, figures, geometry))
        if not args.no_plots:
            plots(models, dies, openems, args.figures)
    except Exception as error:  # noqa: BLE001
        print(f"spiral-check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
