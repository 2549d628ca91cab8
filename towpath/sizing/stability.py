import numpy as np


def mu(s11, s12, s21, s22):
    """The stability factor mu = (1 - |S11|²) / (|S22 - Δ·conj(S11)| + |S12·S21|), Δ = S11·S22 - S12·S21, of
    complex S-parameters, as arrays or scalars. A two-port is unconditionally stable where mu exceeds 1. A
    unilateral two-port matched at its output gives inf."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        result = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return result[()] if result.ndim == 0 else result
