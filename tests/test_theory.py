import math

import numpy as np
import pytest

from towpath import theory
from towpath.studies.paper import IMAGE_GRID, M_SWEEP
from towpath.spice.figures import FigureError
from towpath.studies.paper_checks import best_m, check_image_impedances, check_m_sweep

L, C = theory.LINE_L, theory.LINE_C


# EQUATIONS
def test_design_example_equations():
    assert theory.db(theory.available_gain(0.05, 50, 50, 4)) == pytest.approx(13.979, abs=1e-3)
    assert theory.cutoff_hz(L, C) == pytest.approx(9.978e9, rel=1e-4)
    assert theory.characteristic_impedance(L, C) == pytest.approx(50.157, abs=1e-3)


def test_eq5_in_the_usual_m():
    omega = 0.7 * theory.cutoff_omega(L, C)
    m = theory.usual_m(1.7)
    usual = theory.characteristic_impedance(L, C) * math.sqrt(1 - 0.49) / (1 - (1 - m**2) * 0.49)
    assert m == pytest.approx(0.5882, abs=1e-4)
    assert float(theory.z_image_t(L, C, 1.7, omega)) == pytest.approx(usual, rel=1e-12)


# SECTION VALUES
def test_section_values_from_line_and_m():
    t = theory.BisectedT.from_line(L, C, 1.7)
    assert (t.l, t.c1, t.c2) == pytest.approx((0.4706e-9, 0.3535e-12, 0.1871e-12), rel=1e-3)
    p = theory.BisectedPi.from_line(L, C, 0.6)
    assert (p.l1, p.l2, p.c) == pytest.approx((0.48e-9, 0.8533e-9, 0.1908e-12), rel=1e-3)


@pytest.mark.parametrize(
    "build",
    [
        lambda: theory.BisectedT.from_line(L, C, 0.9),
        lambda: theory.BisectedPi.from_line(L, C, 1.1),
        lambda: theory.BisectedT.from_line(-L, C, 1.7),
        lambda: theory.BisectedPi.from_line(L, math.nan, 0.6),
        lambda: theory.abcd_constant_k_pi(L, C, [0.0, 1e9]),
    ],
)
def test_bad_parameters_are_refused(build):
    with pytest.raises(ValueError):
        build()


def test_sections_are_reciprocal():
    omega = np.linspace(1e9, 60e9, 7)
    for abcd in (
        theory.abcd_constant_k_t(L, C, omega),
        theory.abcd_constant_k_pi(L, C, omega),
        theory.abcd_bisected_t(theory.PAPER_BISECTED_T, omega),
        theory.abcd_bisected_pi(theory.PAPER_BISECTED_PI, omega),
    ):
        assert np.allclose(np.linalg.det(abcd), 1)


# IMAGE IMPEDANCES
def test_abcd_image_impedances_equal_eqs_4_and_5():
    errors = theory.image_impedance_errors(L, C, theory.M_BISECTED_T, IMAGE_GRID)
    assert len(errors) == 4
    assert check_image_impedances(errors).passed


def test_image_check_limit():
    assert check_image_impedances({"a": 0.0049}).passed
    assert not check_image_impedances({"a": 0.0051}).passed


def test_image_check_takes_the_worst_in_both_orders():
    for errors in ({"low": 0.001, "high": 0.006}, {"high": 0.006, "low": 0.001}):
        check = check_image_impedances(errors)
        assert not check.passed and "high" in check.detail


@pytest.mark.parametrize("errors", [{}, {"a": math.nan}, {"a": 0.001, "b": math.inf}])
def test_image_check_refuses_missing_or_bad_errors(errors):
    with pytest.raises(FigureError):
        check_image_impedances(errors)


def test_paper_bisected_t_values_miss_eq5():
    errors = theory.section_image_errors(
        L, C, theory.PAPER_BISECTED_T, theory.PAPER_BISECTED_PI, 1.7, 0.6, IMAGE_GRID
    )
    assert errors["bisected-T load end against eq. 5"] > 0.05


# M SWEEP
def test_least_deviation_near_paper_m():
    check = check_m_sweep(M_SWEEP, theory.m_sweep(L, C, M_SWEEP))
    assert check.passed, check.detail


def test_m_sweep_limit():
    assert check_m_sweep([1.5, 1.79, 2.0], [0.2, 0.1, 0.3]).passed
    assert not check_m_sweep([1.5, 1.81, 2.0], [0.2, 0.1, 0.3]).passed
    assert not check_m_sweep([1.59, 1.7], [0.1, 0.2]).passed


def test_best_m_in_both_orders():
    assert best_m([1.7, 2.0], [0.1, 0.2]) == (1.7, 0.1)
    assert best_m([2.0, 1.7], [0.2, 0.1]) == (1.7, 0.1)
    assert best_m([1.7, 2.0], [0.2, 0.1]) == (2.0, 0.1)


@pytest.mark.parametrize("m_values, deviations", [([], []), ([1.7, 2.0], [0.1]), ([1.7], [math.nan])])
def test_m_sweep_refuses_bad_input(m_values, deviations):
    with pytest.raises(FigureError):
        check_m_sweep(m_values, deviations)
