import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_review_cases", Path(__file__).parent / "run_review_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)


def _figures(**changes):
    values = {"s21_1g_db": 8.0, "bw3db_ghz": 12.0, "s11_worst_db": -12.0, "s22_worst_db": -12.0,
              "flatness_db": 1.0, "mu_min": 1.1, "idd_ma": 14.0}
    values.update(changes)
    return values


def test_missed_reads_both_senses_just_past_each_limit():
    figures = {"tt": _figures(s21_1g_db=6.99), "slow_hot": _figures(s22_worst_db=-9.99)}
    assert cases.missed(figures, "s21_1g_db") == ["tt"]
    assert cases.missed(figures, "s22_worst_db") == ["slow_hot"]
    assert cases.missed({"tt": _figures(s21_1g_db=7.0, s22_worst_db=-10.0)}, "s21_1g_db") == []


def test_a_case_is_caught_only_when_every_row_it_must_fail_misses():
    partly = {"tt": _figures(s22_worst_db=-8.0), "slow_hot": _figures()}
    whole = {"tt": _figures(s22_worst_db=-8.0), "slow_hot": _figures(bw3db_ghz=9.0)}
    found, problems = cases.verdicts({"decoupling_deleted": partly}, set())
    assert found["decoupling_deleted"] == "survived" and problems
    found, problems = cases.verdicts({"decoupling_deleted": whole}, set())
    assert found["decoupling_deleted"] == "caught" and not problems


def test_a_listed_survivor_passes_and_a_listed_catch_is_stale():
    survivor = {"tt": _figures()}
    caught = {"tt": _figures(mu_min=0.5)}
    assert cases.verdicts({"stabiliser_removed": survivor}, {"stabiliser_removed"})[1] == []
    assert "must go" in cases.verdicts({"stabiliser_removed": caught}, {"stabiliser_removed"})[1][0]


def test_a_listed_name_that_is_no_case_is_a_problem():
    assert "no case" in cases.verdicts({}, {"nokit_case"})[1][0]


def test_a_missing_pending_file_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="missing"):
        cases.listed_misses(tmp_path / "pending")


def test_an_unknown_case_fails():
    assert cases.main(["nokit_case"]) == 2
