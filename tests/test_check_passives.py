import pytest

from towpath.checks import passives
from towpath.checks.passives import PassiveCheckError, check
from towpath.primitives.mim import mim_array, mim_plate
from towpath.primitives.resistor import resistor

RECORD = {"capacitors": {"d1 dt": [[10.81, 10.81, 1]], "gc VSS": [[7.0, 7.0, 3]]},
          "resistors": {"VDD dt": [["rppd", 3.0, 2.045, 4]], "g1 g2": [["rsil", 2.0, 1.5, 1]]},
          "decoupling": {}}


def _draw(cell, folder):
    cell.write_gds(folder / f"{cell.name}.gds")


def test_cells_as_sized_pass(tmp_path):
    _draw(mim_plate("10.81u", "10.81u", name="c1"), tmp_path)
    _draw(mim_array("7u", "7u", 3, name="cg"), tmp_path)
    _draw(resistor("rppd", "3u", "2.045u", 4, name="rd"), tmp_path)
    _draw(resistor("rsil", "2u", "1.5u", 1, name="stab"), tmp_path)
    cells = [("c1", "plates", "d1 dt"), ("cg", "plates", "gc VSS"), ("rd", "resistor", "VDD dt"),
             ("stab", "resistor", "g1 g2")]
    assert check(cells, RECORD, tmp_path) == {"c1": [], "cg": [], "rd": [], "stab": []}


@pytest.mark.parametrize("side", ["10.92u", "10.7u"], ids=["1% wide", "1% narrow"])
def test_a_plate_one_percent_off_is_found(tmp_path, side):
    _draw(mim_plate(side, "10.81u", name="c1"), tmp_path)
    problems = check([("c1", "plates", "d1 dt")], RECORD, tmp_path)["c1"]
    assert len(problems) == 2 and any("where the sizing has 1" in problem for problem in problems)


def test_an_array_one_plate_short_is_found(tmp_path):
    _draw(mim_array("7u", "7u", 2, name="cg"), tmp_path)
    assert check([("cg", "plates", "gc VSS")], RECORD, tmp_path)["cg"] == [
        "cg has 2 plates of 7 um x 7 um, where the sizing has 3"]


@pytest.mark.parametrize("count", [3, 5], ids=["one short", "one more"])
def test_a_resistor_group_one_body_off_is_found(tmp_path, count):
    _draw(resistor("rppd", "3u", "2.045u", count, name="rd"), tmp_path)
    assert check([("rd", "resistor", "VDD dt")], RECORD, tmp_path)["rd"] == [
        f"rd has {count} resistors of rppd x 3 um x 2.045 um, where the sizing has 4"]


def test_w_and_l_swapped_and_the_wrong_model_are_found(tmp_path):
    _draw(resistor("rppd", "2.045u", "3u", 4, name="rd"), tmp_path)
    _draw(resistor("rppd", "2u", "1.5u", 1, name="stab"), tmp_path)
    found = check([("rd", "resistor", "VDD dt"), ("stab", "resistor", "g1 g2")], RECORD, tmp_path)
    assert len(found["rd"]) == 2 and len(found["stab"]) == 2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PassiveCheckError, match="missing"):
        check([("c1", "plates", "d1 dt")], RECORD, tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "c1.gds").write_bytes(b"not a GDS file")
    with pytest.raises(PassiveCheckError, match="can't be read"):
        check([("c1", "plates", "d1 dt")], RECORD, tmp_path)


@pytest.mark.parametrize("record", [{}, {"capacitors": {}}, {"capacitors": {"d1 dt": "garbled"}}],
                         ids=["no key", "no group", "garbled group"])
def test_a_record_without_the_group_fails(tmp_path, record):
    _draw(mim_plate("10.81u", "10.81u", name="c1"), tmp_path)
    with pytest.raises((PassiveCheckError, ValueError)):
        check([("c1", "plates", "d1 dt")], record, tmp_path)


def test_an_unknown_kind_fails():
    with pytest.raises(PassiveCheckError, match="no kind"):
        passives.expected(RECORD, "inductor", "g1 g2")


def test_one_cell_for_groups_that_differ_fails():
    record = {"capacitors": {"d1 VSS": [[7.09, 7.09, 1]], "d4 VSS": [[7.1, 7.1, 1]]}}
    with pytest.raises(PassiveCheckError, match="differ"):
        passives.expected(record, "plates", ("d1 VSS", "d4 VSS"))
    with pytest.raises(PassiveCheckError, match="differ"):
        passives.expected(record, "plates", ("d4 VSS", "d1 VSS"))


def test_resistance_of_an_extracted_group_against_hand_calculation():
    # four rppd bodies of 3 x 2.045 um: 260·2.045/3.012 + 2·35e-6/3e-6 = 199.86 ohm each, 49.965 ohm in all
    text = "\n".join([".subckt rd PLUS MINUS VSS", *(f"X{k} MINUS PLUS VSS rppd l=2.045u w=3u" for k in range(4)),
                      "Cw0 MINUS PLUS 1.8e-16", "Rfloat net_0_0 VSS 1e15", ".ends"])
    assert passives.resistance_between(text) == pytest.approx((260 * 2.045 / 3.012 + 70 / 3) / 4, rel=1e-6)


@pytest.mark.parametrize("text", ["", ".subckt rd A B\nX0 A B VSS rppd w=3u\n.ends", ".subckt rd A B\nQ1 a b c\n.ends"],
                         ids=["empty", "no l", "garbled"])
def test_resistance_of_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        passives.resistance_between(text)


# THE DECOUPLING'S IMPEDANCE
def _impedance(**zmax):
    return {corner: {"zmax_extracted_ohm": value, "fpeak_extracted_ghz": 1.0} for corner, value in zmax.items()}


def test_impedance_just_under_the_limit_passes_and_just_over_fails():
    assert passives.impedance_misses(_impedance(tt=4.999, slow_hot=4.0)) == ([], "tt")
    assert passives.impedance_misses(_impedance(tt=3.9, slow_hot=5.001)) == (["slow_hot"], "slow_hot")
    assert passives.impedance_misses(_impedance(tt=5.0)) == (["tt"], "tt")


@pytest.mark.parametrize("order", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_impedance_worst_corner_in_both_orders(order):
    values = dict(zip(order, (3.2, 4.4)))
    assert passives.impedance_misses(_impedance(**values))[1] == order[1]


def test_impedance_without_the_extracted_cell_fails(tmp_path):
    with pytest.raises(PassiveCheckError, match="missing"):
        passives.decoupling_impedance(tmp_path / "decoupling.spice", tmp_path / "runs")
