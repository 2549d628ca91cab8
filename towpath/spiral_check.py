import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from towpath.touchstone import Network, read_touchstone

COMMAND = "make spiral-check"
DIES = {"x2y7": "measured-die-x2y7.s2p", "x5y8": "measured-die-x5y8.s2p"}
OPENEMS = "openems-simulated-differential.s1p"


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str  # key of two_port_figures
    freq_hz: float
    limit_pct: float


# LIMITS
LIMITS = (
    Limit("ref_l_1g_err_pct", "l_nh", 1e9, 5.0),
    Limit("ref_rs_0g1_err_pct", "rs_ohm", 0.1e9, 10.0),
    Limit("ref_rs_10g_err_pct", "rs_ohm", 10e9, 20.0),
    Limit("ref_q11_2g_err_pct", "q11", 2e9, 20.0),
    Limit("ref_q11_5g_err_pct", "q11", 5e9, 20.0),
    Limit("ref_q11_10g_err_pct", "q11", 10e9, 20.0),
    Limit("ref_csh_10g_err_pct", "csh_ff", 10e9, 25.0),
)
DESIGN_FIGURES = ("design_l_nh", "design_rs_1g_ohm", "design_rs_10g_ohm", "design_q11_10g", "design_csh_ff")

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
    model: float
    dies: dict  # die name to measured value
    error_pct: float  # signed, against the worst die
    die: str  # the worst die
    limit_pct: float
    passed: bool


# NETWORK PARAMETERS
def _y(s, z0):
    identity = np.eye(s.shape[-1])
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def y_params(network):
    """Y from S with the network's reference impedance, (N, p, p)."""
    return _y(network.s, network.z0)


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
def _single_ended(y, omega):
    series = -1 / y[..., 0, 1]
    port = 1 / y[..., 0, 0]
    return {
        "l_nh": series.imag / omega * 1e9,
        "rs_ohm": series.real,
        "q11": port.imag / port.real,
        "csh_ff": (y[..., 0, 0] + y[..., 0, 1]).imag / omega * 1e15,
    }


def _differential(s, z0):
    if s.shape[-1] == 1:
        return z0 * (1 + s[..., 0, 0]) / (1 - s[..., 0, 0])
    z = np.linalg.inv(_y(s, z0))
    return z[..., 0, 0] - z[..., 0, 1] - z[..., 1, 0] + z[..., 1, 1]


def _need_two_port(network):
    if network.ports != 2:
        raise ValueError(f"{network.source or 'the network'} has {network.ports} ports, not 2")


def two_port_figures(network, freq_hz):
    """Series L and Rs (-1/Y12), Q11 with port 2 grounded and shunt C at port 1."""
    _need_two_port(network)
    y = _y(at(network, freq_hz), network.z0)
    return {name: float(value) for name, value in _single_ended(y, _omega(freq_hz)).items()}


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


def worst_error(model_value, die_values):
    """The signed error against the die with the largest |error|, and that die."""
    if not die_values:
        raise ValueError("no measured dies to compare against")
    errors = {die: error_pct(model_value, value) for die, value in die_values.items()}

    # ties go to the first die by name, so the order of the dies never matters
    die = max(sorted(errors), key=lambda name: abs(errors[name]))
    return errors[die], die


def judge(limit, model_value, die_values):
    error, die = worst_error(model_value, die_values)
    return Row(
        name=limit.name,
        model=model_value,
        dies=dict(die_values),
        error_pct=error,
        die=die,
        limit_pct=limit.limit_pct,
        passed=abs(error) <= limit.limit_pct + LIMIT_ALLOWANCE_PCT,
    )


def compare(model_network, die_networks):
    """One row per limit, the model against every die."""
    if not die_networks:
        raise ValueError("no measured dies to compare against")
    rows = []
    for limit in LIMITS:
        model_value = two_port_figures(model_network, limit.freq_hz)[limit.figure]
        die_values = {die: two_port_figures(network, limit.freq_hz)[limit.figure] for die, network in die_networks.items()}
        rows.append(judge(limit, model_value, die_values))
    return rows


def design_figures(network):
    low = two_port_figures(network, 1e9)
    high = two_port_figures(network, 10e9)
    return {
        "design_l_nh": low["l_nh"],
        "design_rs_1g_ohm": low["rs_ohm"],
        "design_rs_10g_ohm": high["rs_ohm"],
        "design_q11_10g": high["q11"],
        "design_csh_ff": high["csh_ff"],
    }


def report(rows, design_figures):
    """Lines `name = value` and the verdict, with the verdict as a bool."""
    if not rows:
        raise ValueError("no figures to report")
    if set(design_figures) != set(DESIGN_FIGURES):
        raise ValueError(f"design figures must be exactly {', '.join(DESIGN_FIGURES)}")
    for name in DESIGN_FIGURES:
        if not _finite(design_figures[name]):
            raise ValueError(f"{name} is not a finite number: {design_figures[name]!r}")

    lines = [f"{row.name} = {row.error_pct:+.2f}" for row in rows]
    lines += [f"{name} = {design_figures[name]:.4g}" for name in DESIGN_FIGURES]
    misses = [row.name for row in rows if not row.passed]
    lines.append("spiral-check: fail " + " ".join(misses) if misses else "spiral-check: pass")
    return lines, not misses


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


def comparison_table(model_network, fixtures_dir):
    """Markdown tables of the model, both dies and openEMS, differential and single-ended."""
    dies = read_dies(fixtures_dir)
    two_ports = {"model": model_network} | {f"die {die}": network for die, network in dies.items()}
    differential = two_ports | {"openEMS": read_touchstone(Path(fixtures_dir) / OPENEMS)}

    first = _table(["frequency (GHz)", "source", "differential L (nH)", "differential R (Ω)", "differential Q"],
                   _frequency_rows(differential, differential_figures, (("l_nh", ".3f"), ("r_ohm", ".2f"), ("q", ".1f"))))
    second = _table(
        ["frequency (GHz)", "source", "L, -1/Y12 (nH)", "Rs, -1/Y12 (Ω)", "Q11, port 2 grounded", "Csh at port 1 (fF)"],
        _frequency_rows(two_ports, two_port_figures,
                        (("l_nh", ".3f"), ("rs_ohm", ".2f"), ("q11", ".1f"), ("csh_ff", ".1f"))),
    )
    return first + "\n\n" + second + "\n"


def _sweep(network):
    _need_two_port(network)
    low, high = PLOT_RANGE_HZ
    inside = (network.freq_hz >= low * (1 - EDGE)) & (network.freq_hz <= high * (1 + EDGE))
    freq_hz = network.freq_hz[inside]
    return freq_hz, _single_ended(_y(network.s[inside], network.z0), _omega(freq_hz))


def plots(model_network, die_networks, folder):
    """L, Rs and Q11 of the model and the dies from 0.1 to 20 GHz, one PNG each."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweeps = {"model": _sweep(model_network)} | {f"die {die}": _sweep(network) for die, network in die_networks.items()}
    panels = (
        ("spiral_l.png", "l_nh", "L, -1/Y12 (nH)", "Series inductance"),
        ("spiral_rs.png", "rs_ohm", "Rs, -1/Y12 (Ω)", "Series resistance"),
        ("spiral_q11.png", "q11", "Q11, port 2 grounded", "Single-ended Q"),
    )
    paths = []
    for name, figure_name, label, title in panels:
        figure, axes = plt.subplots(figsize=PLOT_SIZE)
        for source, (freq_hz, figures) in sweeps.items():
            style = {"color": "black", "linewidth": 1.8} if source == "model" else {"linewidth": 1.0, "linestyle": "--"}
            axes.plot(freq_hz / 1e9, figures[figure_name], label=source, **style)
        axes.set_xscale("log")
        axes.set_xlim(PLOT_RANGE_HZ[0] / 1e9, PLOT_RANGE_HZ[1] / 1e9)
        axes.set_xticks(PLOT_TICKS_GHZ, [f"{tick:g}" for tick in PLOT_TICKS_GHZ])
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_title(f"{title} of the 2 nH octagon, model and measured dies ({COMMAND})", fontsize=9)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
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
    parser.add_argument("--figures", default="doc/figures", help="folder for the PNG files (default doc/figures)")
    parser.add_argument("--no-plots", action="store_true", help="skip the PNG files")
    args = parser.parse_args(argv)

    # Every failure ends the run with status 2 and a message, because a check that cannot run must never read as a pass.
    try:
        from towpath.spiral_sim import simulate_design, simulate_reference

        dies = read_dies(args.fixtures)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        reference = _model(simulate_reference(out), "reference")
        design, _ = simulate_design(out)
        design = _model(design, "design")

        lines, _ = report(compare(reference, dies), design_figures(design))
        if not args.no_plots:
            plots(reference, dies, args.figures)
    except Exception as error:  # noqa: BLE001
        print(f"spiral-check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
