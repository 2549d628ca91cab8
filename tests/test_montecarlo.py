import math

import pytest

from towpath.sizing.montecarlo import MonteCarloError, read_samples, statistics

HEADER = "row,where,value,unit,netlist\n"


def _write(path, values, spread=0.1, extra=""):
    rows = [f"s21_1g,tt,8.47,dB,schematic"]
    rows += [f"s21_1g_mc,tt sample {k},{v},dB,schematic" for k, v in enumerate(values, 1)]
    rows.append(f's21_1g_spread,"tt, sigma of {len(values)} samples",{spread},dB,schematic')
    path.write_text(HEADER + "\n".join(rows) + "\n" + extra)
    return path


def test_statistics_against_hand_values():
    # 8, 9 and 10 dB: mean 9, sample sigma sqrt((1 + 0 + 1)/2) = 1, least 8 at sample 1
    stats = statistics([8.0, 9.0, 10.0])
    assert stats["mean"] == pytest.approx(9.0) and stats["sigma"] == pytest.approx(1.0)
    assert (stats["least"], stats["least_sample"]) == (8.0, 1)


def test_least_in_both_orders():
    assert statistics([7.5, 7.2])["least_sample"] == 2
    assert statistics([7.2, 7.5])["least_sample"] == 1


def test_samples_are_read(tmp_path):
    values, spread = read_samples(_write(tmp_path / "values.csv", [8.1, 8.3, 8.2], 0.1), 3)
    assert values == [8.1, 8.3, 8.2] and spread == pytest.approx(0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="missing"):
        read_samples(tmp_path / "values.csv", 3)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="holds 2 samples"):
        read_samples(_write(tmp_path / "values.csv", [8.1, 8.3]), 3)


def test_garbled_value_fails(tmp_path):
    path = _write(tmp_path / "values.csv", [8.1, 8.3])
    path.write_text(path.read_text().replace("8.3", "8.3x"))
    with pytest.raises(MonteCarloError, match="can't read"):
        read_samples(path, 2)


def test_missing_spread_fails(tmp_path):
    path = _write(tmp_path / "values.csv", [8.1, 8.3])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "spread" not in line) + "\n")
    with pytest.raises(MonteCarloError, match="spread"):
        read_samples(path, 2)


def test_one_sample_gives_no_spread():
    with pytest.raises(MonteCarloError):
        statistics([8.0])
    assert math.isfinite(statistics([8.0, 8.0])["sigma"])
