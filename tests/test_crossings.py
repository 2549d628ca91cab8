import pytest

from towpath.sizing.crossings import CrossingError, crossings, judge, rows, values_at

LIMITS = {"s21_1g": ("sparam", "min", 7.0, "dB"), "s22_worst": ("sparam", "max", -10.0, "dB")}


def test_rows_of_the_sparam_and_dc_benches():
    found = rows()
    assert found["s21_1g"] == ("sparam", "min", 7.0, "dB")
    assert found["idd"][:3] == ("dc", "max", 30.0)
    assert "s21_1g_mc" not in found and "nf_2g" not in found


def test_crossings_leave_the_locked_corners_out():
    names = set(crossings())
    assert names == {"ss_cold", "ff_hot", "ss_bcs", "ff_wcs", "tt_hot", "tt_hot_bcs", "ff_hot_typ", "ff_hot_1v2"}


def test_judge_just_past_each_limit_in_both_senses():
    figures = {"a": {"s21_1g": 6.99, "s22_worst": -10.0}, "b": {"s21_1g": 7.0, "s22_worst": -9.99}}
    misses, problems = judge(figures, LIMITS, set())
    assert misses == {"a": ["s21_1g"], "b": ["s22_worst"]}
    assert len(problems) == 2


def test_listed_miss_passes_and_listed_meeting_crossing_is_stale():
    figures = {"a": {"s21_1g": 6.0, "s22_worst": -12.0}, "b": {"s21_1g": 8.0, "s22_worst": -12.0}}
    misses, problems = judge(figures, LIMITS, {"a", "b"})
    assert misses["a"] == ["s21_1g"] and problems == [
        "b meets every row, so towpath:miss:crossing_b must go from signoff/pending"]


def test_values_are_read_at_one_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_1g,tt,8.4,dB,schematic\ns21_1g,ff_hot,5.7,dB,schematic\n")
    assert values_at(path, "ff_hot", ["s21_1g"]) == {"s21_1g": 5.7}
    with pytest.raises(CrossingError, match="lacks"):
        values_at(path, "ss_cold", ["s21_1g"])


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        values_at(tmp_path / "values.csv", "ff_hot", ["s21_1g"])
    path = tmp_path / "garbled.csv"
    path.write_text("row,where,value\ns21_1g,ff_hot,5.7dB\n")
    with pytest.raises(CrossingError, match="can't read"):
        values_at(path, "ff_hot", ["s21_1g"])
