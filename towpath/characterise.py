import math
import re
import subprocess

# Survey of sg13_lv_nmos at tt, 27 C, VDS = 0.6 V, L = 0.13 um, W = 10 um in 10 fingers
SURVEY_TT = {  # VGS: ID uA/um, gm mS/um, Cin fF/um
    0.50: (5.3, 0.084, 1.12),
    0.60: (18.0, 0.197, 1.24),
    0.70: (45.0, 0.346, 1.31),
}

GAIN_CELL_WIDTH = 180.0  # um, both halves
GM_TOLERANCE = 0.30  # the survey's 1 um fingers carry less current than the cell's 4.5 um ones

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def hand_gm_ms(width_um, vgs):
    """gm in mS of a device of width_um at a surveyed VGS."""
    if vgs not in SURVEY_TT:
        raise ValueError(f"VGS {vgs} V is not in the survey ({', '.join(f'{v:g}' for v in SURVEY_TT)})")
    if not width_um > 0:
        raise ValueError(f"width {width_um} um is not positive")
    return SURVEY_TT[vgs][1] * width_um


def parse_sim(text, bench, corner):
    """The figures of one `signoff sim` line, such as 'gain_cell_ac tt: gm_ms=43.9, cin_ff=237.8'."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise ValueError(f"expected one result line for {bench} at {corner}, found {len(lines)}")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(rf"\s*([A-Za-z_][A-Za-z0-9_]*)=({_NUMBER})\s*", item)
        if not match:
            raise ValueError(f"can't read the figure {item.strip()!r} of {bench}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"figure {match.group(1)} of {bench} is {value}")
        figures[match.group(1)] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def compare(measured, expected, tolerance):
    """The ratio measured/expected, or a ValueError where it lies outside 1 +- tolerance."""
    if not expected > 0:
        raise ValueError(f"the expected value {expected} is not positive")
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise ValueError(f"{measured:g} is {ratio:.3f} times the expected {expected:g}, outside {tolerance:.0%}")
    return ratio


def gain_cell_ac(config="signoff/da4.toml", corner="tt"):
    """Runs the gain_cell_ac bench on the extracted gain_cell and returns gm_ms, cin_ff and cout_ff."""
    run = subprocess.run(
        ["signoff", "sim", config, "gain_cell_ac", "--corner", corner],
        capture_output=True, text=True, timeout=300, check=False,
    )
    if run.returncode != 0:
        raise RuntimeError(f"signoff sim failed ({run.returncode}): {run.stderr.strip() or run.stdout.strip()}")
    return require(parse_sim(run.stdout, "gain_cell_ac", corner), ["gm_ms", "cin_ff", "cout_ff"])
