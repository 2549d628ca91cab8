import math
import re
from dataclasses import dataclass

from towpath.spice.figures import FigureError

# LIMITS
GAIN_LIMIT_DB = 0.2
CUTOFF_LIMIT = 0.10  # relative to eq. 2
IMAGE_LIMIT = 0.005  # relative, ABCD against eqs. 4 and 5 and the ngspice point
M_TARGET = 1.7
M_NEAR = 0.1  # paper's m


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.name}: {self.detail}"


@dataclass(frozen=True)
class Claim:
    name: str
    holds: bool
    detail: str

    def line(self):
        return f"{'holds' if self.holds else 'does not hold':>13}  {self.name}: {self.detail}"


# NGSPICE OUTPUT
def _finite(name, value):
    if not isinstance(value, (int, float, complex)) or not math.isfinite(abs(value)):
        raise FigureError(f"{name} is not a finite number: {value!r}")


# CHECKS
def check_gain(form, s21_lf_db, reference_db, limit_db=GAIN_LIMIT_DB):
    _finite("low-frequency S21", s21_lf_db)
    error = s21_lf_db - reference_db
    return Check(
        f"{form} low-frequency gain against eq. 1",
        abs(error) <= limit_db,
        f"{s21_lf_db:.3f} dB against {reference_db:.3f} dB, off by {error:+.3f} dB, limit {limit_db} dB",
    )


def check_cutoff(form, f3db_hz, reference_hz, limit=CUTOFF_LIMIT):
    _finite("-3 dB cutoff", f3db_hz)
    error = f3db_hz / reference_hz - 1
    return Check(
        f"{form} -3 dB cutoff against eq. 2",
        abs(error) <= limit,
        f"{f3db_hz / 1e9:.3f} GHz against {reference_hz / 1e9:.3f} GHz, off by {error:+.1%}, limit {limit:.0%}",
    )


def worst(errors):
    """The entry with the error of greatest magnitude, the first one on a tie."""
    if not errors:
        raise FigureError("no image impedance errors to check")
    for name, value in errors.items():
        _finite(name, value)
    return max(errors.items(), key=lambda item: abs(item[1]))


def check_image_impedances(errors, limit=IMAGE_LIMIT):
    name, error = worst(errors)
    return Check(
        "ABCD image impedances against eqs. 4 and 5",
        abs(error) <= limit,
        f"worst {error:.2e} relative ({name}), limit {limit}",
    )


def check_image_point(name, z_simulated, z_reference, limit=IMAGE_LIMIT):
    _finite(name, z_simulated)
    error = abs(z_simulated / z_reference - 1)
    return Check(
        f"ngspice {name}",
        error <= limit,
        f"{z_simulated.real:.3f}{z_simulated.imag:+.3f}j ohm against {z_reference:.3f} ohm, "
        f"off by {error:.2e} relative, limit {limit}",
    )


def best_m(m_values, deviations):
    """The m with the least deviation, the first one on a tie."""
    if len(m_values) != len(deviations) or not m_values:
        raise FigureError("m sweep is empty or its lists differ in length")
    for m, deviation in zip(m_values, deviations):
        _finite(f"deviation at m = {m}", deviation)
    index = min(range(len(deviations)), key=lambda i: deviations[i])
    return m_values[index], deviations[index]


def check_m_sweep(m_values, deviations, target=M_TARGET, near=M_NEAR):
    # 1.8 - 1.7 exceeds 0.1 by rounding, so the limit carries a small allowance
    m, deviation = best_m(m_values, deviations)
    at_target = [d for value, d in zip(m_values, deviations) if abs(value - target) < 1e-9]
    beside = f", {at_target[0]:.2%} at m = {target:g}" if at_target else ""
    return Check(
        "least Z_iT deviation near the paper's m",
        abs(m - target) <= near + 1e-12,
        f"least at m = {m:g} ({deviation:.2%} worst on 0 to 0.9 omega_c{beside}), target {target} within {near}",
    )


# CLAIMS OF THE PAPER
def better(pi_value, t_value):
    """The form with the lower figure, or None on a tie."""
    _finite("pi form figure", pi_value)
    _finite("T form figure", t_value)
    if pi_value < t_value:
        return "pi"
    if t_value < pi_value:
        return "T"
    return None


def claims(pi, t):
    rows = [
        ("flatter S21 to 0.9 fc with the pi form", "flatness_09fc_db"),
        ("flatter S21 to 8 GHz with the pi form", "flatness_8g_db"),
        ("better S11 to 8 GHz with the pi form", "s11_worst_db"),
        ("better S22 to 8 GHz with the pi form", "s22_worst_db"),
    ]
    result = []
    for name, figure in rows:
        winner = better(pi[figure], t[figure])
        result.append(Claim(name, winner == "pi", f"pi {pi[figure]:.2f} dB, T {t[figure]:.2f} dB"))
    return result
