import math
from dataclasses import dataclass

import numpy as np

# DESIGN EXAMPLE
LINE_L = 1.6e-9  # H
LINE_C = 0.636e-12  # F
GM = 0.05  # S per stage
STAGES = 4
Z_PORT = 50.0  # ohm
M_BISECTED_T = 1.7  # paper's convention, eq. 5
M_BISECTED_PI = 0.6  # usual convention


# EQUATIONS 1 TO 5
def available_gain(gm, zd, zg, n):
    """Eq. 1, as a power ratio."""
    return gm**2 * zd * zg * n**2 / 4


def cutoff_omega(inductance, capacitance):
    """Eq. 2, the line bandwidth in rad/s."""
    return 2 / math.sqrt(inductance * capacitance)


def cutoff_hz(inductance, capacitance):
    return cutoff_omega(inductance, capacitance) / (2 * math.pi)


def characteristic_impedance(inductance, capacitance):
    """Eq. 3."""
    return math.sqrt(inductance / capacitance)


def z_image_pi(inductance, capacitance, omega):
    """Eq. 4, image impedance of the constant-k pi section."""
    x = np.asarray(omega) / cutoff_omega(inductance, capacitance)
    return characteristic_impedance(inductance, capacitance) / np.sqrt(1 - x**2)


def z_image_t(inductance, capacitance, m_paper, omega):
    """Eq. 5, image impedance at the T end of the bisected-T section."""
    x = np.asarray(omega) / cutoff_omega(inductance, capacitance)
    z0 = characteristic_impedance(inductance, capacitance)
    return z0 * np.sqrt(1 - x**2) / (1 - (1 - 1 / m_paper**2) * x**2)


def z_image_t_constant_k(inductance, capacitance, omega):
    """Image impedance of the constant-k T section (textbook form)."""
    x = np.asarray(omega) / cutoff_omega(inductance, capacitance)
    return characteristic_impedance(inductance, capacitance) * np.sqrt(1 - x**2)


def z_image_pi_series_derived(inductance, capacitance, m, omega):
    """Image impedance at the pi end of the series-derived half section (textbook form, usual m)."""
    x = np.asarray(omega) / cutoff_omega(inductance, capacitance)
    z0 = characteristic_impedance(inductance, capacitance)
    return z0 * (1 - (1 - m**2) * x**2) / np.sqrt(1 - x**2)


def usual_m(m_paper):
    """Eq. 5 carries 1 - 1/m**2 where the shunt-derived section has 1 - m**2, so m = 1/m_paper."""
    return 1 / m_paper


def db(power_ratio):
    return 10 * math.log10(power_ratio)


# PARAMETER LIMITS
def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _line(inductance, capacitance):
    _positive("L", inductance)
    _positive("C", capacitance)


# M-DERIVED HALF SECTIONS
@dataclass(frozen=True)
class BisectedT:
    """Shunt-derived half section for pi lines: C2 across the line end, L parallel C1 in series."""

    l: float  # H, series
    c1: float  # F, across l
    c2: float  # F, shunt at the line end

    @classmethod
    def from_line(cls, inductance, capacitance, m_paper):
        _line(inductance, capacitance)
        _positive("m", m_paper)
        if m_paper < 1:
            raise ValueError(f"bisected-T needs m >= 1 in the paper's convention, got {m_paper}")
        m = usual_m(m_paper)
        return cls(
            l=m * inductance / 2,
            c1=(1 - m**2) * capacitance / (2 * m),
            c2=m * capacitance / 2,
        )


@dataclass(frozen=True)
class BisectedPi:
    """Series-derived half section for T lines: L1 in series, L2 with C in the shunt arm."""

    l1: float  # H, series
    l2: float  # H, shunt arm
    c: float  # F, shunt arm

    @classmethod
    def from_line(cls, inductance, capacitance, m):
        _line(inductance, capacitance)
        _positive("m", m)
        if m > 1:
            raise ValueError(f"bisected-pi needs 0 < m <= 1, got {m}")
        return cls(
            l1=m * inductance / 2,
            l2=(1 - m**2) * inductance / (2 * m),
            c=m * capacitance / 2,
        )


PAPER_BISECTED_T = BisectedT(l=0.47e-9, c1=0.35e-12, c2=0.18e-12)
PAPER_BISECTED_PI = BisectedPi(l1=0.48e-9, l2=0.53e-9, c=0.2e-12)


# ABCD MATRICES
def _omega(omega):
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    if np.any(omega <= 0):
        raise ValueError("ABCD image impedances need omega > 0, the quotient is 0/0 at DC")
    return omega


def series(z):
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = 1
    m[..., 0, 1] = z
    m[..., 1, 1] = 1
    return m


def shunt(y):
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = 1
    m[..., 1, 0] = y
    m[..., 1, 1] = 1
    return m


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


def abcd_constant_k_t(inductance, capacitance, omega):
    w = _omega(omega)
    half = series(1j * w * inductance / 2)
    return cascade(half, shunt(1j * w * capacitance), half)


def abcd_constant_k_pi(inductance, capacitance, omega):
    w = _omega(omega)
    half = shunt(1j * w * capacitance / 2)
    return cascade(half, series(1j * w * inductance), half)


def abcd_bisected_t(section, omega):
    """Port 1 at the line (pi image), port 2 at the load (eq. 5)."""
    w = _omega(omega)
    arm = 1j * w * section.l / (1 - w**2 * section.l * section.c1)
    return cascade(shunt(1j * w * section.c2), series(arm))


def abcd_bisected_pi(section, omega):
    """Port 1 at the line (T image), port 2 at the load."""
    w = _omega(omega)
    arm = 1j * w * section.l2 + 1 / (1j * w * section.c)
    return cascade(series(1j * w * section.l1), shunt(1 / arm))


def image_impedances(abcd):
    """Image impedances at port 1 and port 2, sqrt(AB/CD) and sqrt(DB/CA)."""
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    c, d = abcd[..., 1, 0], abcd[..., 1, 1]
    return np.sqrt(a * b / (c * d)), np.sqrt(d * b / (c * a))


# IMAGE IMPEDANCE AGREEMENT
def image_impedance_errors(inductance, capacitance, m_paper, x):
    """Largest relative difference between the ABCD image impedances and eqs. 4 and 5 over x = omega/omega_c."""
    omega = np.asarray(x, dtype=float) * cutoff_omega(inductance, capacitance)
    pi_1, pi_2 = image_impedances(abcd_constant_k_pi(inductance, capacitance, omega))
    section = BisectedT.from_line(inductance, capacitance, m_paper)
    bt_line, bt_load = image_impedances(abcd_bisected_t(section, omega))
    eq4 = z_image_pi(inductance, capacitance, omega)
    eq5 = z_image_t(inductance, capacitance, m_paper, omega)
    pairs = {
        "pi section port 1 against eq. 4": (pi_1, eq4),
        "pi section port 2 against eq. 4": (pi_2, eq4),
        "bisected-T line end against eq. 4": (bt_line, eq4),
        "bisected-T load end against eq. 5": (bt_load, eq5),
    }
    return {name: float(np.max(np.abs(z / ref - 1))) for name, (z, ref) in pairs.items()}


def section_image_errors(inductance, capacitance, bisected_t, bisected_pi, m_t, m_pi, x):
    """The same differences for given section values, with the textbook forms for the bisected-pi."""
    omega = np.asarray(x, dtype=float) * cutoff_omega(inductance, capacitance)
    bt_line, bt_load = image_impedances(abcd_bisected_t(bisected_t, omega))
    bp_line, bp_load = image_impedances(abcd_bisected_pi(bisected_pi, omega))
    pairs = {
        "bisected-T line end against eq. 4": (bt_line, z_image_pi(inductance, capacitance, omega)),
        "bisected-T load end against eq. 5": (bt_load, z_image_t(inductance, capacitance, m_t, omega)),
        "bisected-pi line end against the constant-k T": (bp_line, z_image_t_constant_k(inductance, capacitance, omega)),
        "bisected-pi load end against the series-derived pi": (
            bp_load,
            z_image_pi_series_derived(inductance, capacitance, m_pi, omega),
        ),
    }
    return {name: float(np.max(np.abs(z / ref - 1))) for name, (z, ref) in pairs.items()}


# M SWEEP
def z_image_t_deviation(inductance, capacitance, m_paper, x_max=0.9, points=901):
    """Largest |Z_iT/Z0 - 1| from the ABCD matrix of the bisected-T on 0 < omega/omega_c <= x_max."""
    x = np.linspace(x_max / (points - 1), x_max, points - 1)
    omega = x * cutoff_omega(inductance, capacitance)
    section = BisectedT.from_line(inductance, capacitance, m_paper)
    _, z_load = image_impedances(abcd_bisected_t(section, omega))
    z0 = characteristic_impedance(inductance, capacitance)
    return float(np.max(np.abs(z_load.real / z0 - 1)))


def m_sweep(inductance, capacitance, m_values, x_max=0.9):
    return [z_image_t_deviation(inductance, capacitance, m, x_max) for m in m_values]


# PAPER VALUES
@dataclass(frozen=True)
class ValueDifference:
    section: str
    element: str
    ours: float
    paper: float

    @property
    def relative(self):
        return self.paper / self.ours - 1


def element_differences(inductance=LINE_L, capacitance=LINE_C):
    """Our element values from (L, C, m) against the values stated in the design example."""
    bt = BisectedT.from_line(inductance, capacitance, M_BISECTED_T)
    bp = BisectedPi.from_line(inductance, capacitance, M_BISECTED_PI)
    cap_target = 1 / (math.pi * 10e9 * Z_PORT)
    return [
        ValueDifference("bisected-T", "L", bt.l, PAPER_BISECTED_T.l),
        ValueDifference("bisected-T", "C1", bt.c1, PAPER_BISECTED_T.c1),
        ValueDifference("bisected-T", "C2", bt.c2, PAPER_BISECTED_T.c2),
        ValueDifference("bisected-pi", "L1", bp.l1, PAPER_BISECTED_PI.l1),
        ValueDifference("bisected-pi", "L2", bp.l2, PAPER_BISECTED_PI.l2),
        ValueDifference("bisected-pi", "C", bp.c, PAPER_BISECTED_PI.c),
        ValueDifference("line, 50 ohm and 10 GHz", "L", Z_PORT**2 * cap_target, LINE_L),
        ValueDifference("line, 50 ohm and 10 GHz", "C", cap_target, LINE_C),
    ]
