import pytest

from towpath import lvs_study
from towpath.lvs_study import LvsError, deck_form, extracted_inductors, judge, run_deck
from towpath.primitives.spiral import spiral_cell
from towpath.spiral_model import Spiral

LG = {"w": 8.0, "s": 2.5, "d": 101.56, "nr_r": 2}


def netlist(*lines):
    return "\n".join(["* Extracted by KLayout", "", ".SUBCKT lg VSS LA LB", *lines, ".ENDS lg"]) + "\n"


# EXTRACTED NETLIST
def test_reads_the_deck_line():
    found = extracted_inductors(netlist("1$1 LA|label2x LB|label3x label5x inductor w=8u s=2.5u d=101.56u nr_r=2"))
    assert len(found) == 1
    assert found[0]["nodes"] == ["LA|label2x", "LB|label3x", "label5x"]
    assert found[0]["w"] == pytest.approx(8.0)
    assert found[0]["s"] == pytest.approx(2.5)
    assert found[0]["d"] == pytest.approx(101.56)
    assert found[0]["nr_r"] == 2 and isinstance(found[0]["nr_r"], int)


def test_reads_two_inductors_and_skips_other_devices():
    found = extracted_inductors(netlist(
        "1$1 LA LB$1 VSS inductor w=8u s=2.5u d=101.56u nr_r=2",
        "R$3 VSS VSS ptap1 A=1p P=4u",
        "2$2 LA$1 LB VSS inductor w=2u s=2u",
        "+ d=30u nr_r=3",
    ))
    assert [(device["w"], device["d"], device["nr_r"]) for device in found] == [
        pytest.approx((8.0, 101.56, 2)), pytest.approx((2.0, 30.0, 3))]


@pytest.mark.parametrize("text", [
    "",
    "garbled \x00 text\n",
    "1$1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=2\n",
    netlist("1$1 LA LB VSS inductor w=8u s=2.5u d=101.56u"),
    netlist("1$1 LA LB VSS inductor w=8u s=2.5u d=abc nr_r=2"),
    netlist("1$1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=2.5"),
    netlist("1$1 LA LB VSS inductor w= s=2.5u d=101.56u nr_r=2"),
    netlist("1$1 LA w=8u LB VSS inductor s=2.5u d=101.56u nr_r=2"),
    ".SUBCKT lg VSS LA LB\n1$1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=2\n",
])
def test_unreadable_netlists_raise(text):
    with pytest.raises(LvsError):
        extracted_inductors(text)


# JUDGEMENT
@pytest.mark.parametrize("key", ["w", "s", "d"])
def test_half_percent_on_each_length(key):
    for factor, recognised in ((1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)):
        device = {**LG, key: LG[key] * factor}
        assert judge(LG, [device])[0] is recognised, (key, factor)


def test_turns_and_count_must_be_exact():
    assert judge(LG, [LG]) == (True, [])
    assert not judge(LG, [{**LG, "nr_r": 3}])[0]
    assert not judge(LG, [LG, LG])[0]
    assert not judge(LG, [])[0]
    assert judge(LG, [LG, LG], count=2)[0]


def test_schematic_in_the_deck_form():
    text = "* lg\n.subckt lg LA LB VSS\nXL1 LA LB VSS inductor2 w=8u s=2.5u d=101.56u nr_r=2\n.ends lg\n"
    assert "LL1 LA LB VSS inductor w=8u s=2.5u d=101.56u nr_r=2\n" in deck_form(text)


# DECK RUNS
FAKES = {  # script body and the error it must give
    "crash": ("kill -SEGV $$\n", "signal 11"),
    "exit": ("echo broken >&2\nexit 3\n", "exited with 3"),
    "silent": ("exit 0\n", "no layout.cir"),
    "slow": ("exec sleep 30\n", "timed out"),
}


@pytest.mark.parametrize("fake", FAKES)
def test_failed_deck_runs_raise(tmp_path, monkeypatch, fake):
    body, message = FAKES[fake]
    script = tmp_path / "klayout"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(lvs_study, "KLAYOUT", str(script))
    monkeypatch.setattr(lvs_study, "TIMEOUT", 1)
    with pytest.raises(LvsError, match=message):
        run_deck(tmp_path / "x.gds", "x", tmp_path / "run")


def test_missing_klayout_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(lvs_study, "KLAYOUT", str(tmp_path / "absent"))
    with pytest.raises(LvsError, match="did not start"):
        run_deck(tmp_path / "x.gds", "x", tmp_path / "run")


def test_unreadable_verdict_raises(tmp_path, monkeypatch):
    script = tmp_path / "klayout"
    script.write_text('#!/bin/sh\nfor word in "$@"; do case "$word" in log=*) echo done > "${word#log=}";; esac; done\n')
    script.chmod(0o755)
    monkeypatch.setattr(lvs_study, "KLAYOUT", str(script))
    schematic = tmp_path / "lg.spice"
    schematic.write_text(".subckt lg LA LB VSS\n.ends lg\n")
    with pytest.raises(LvsError, match="neither"):
        lvs_study.compare_with_schematic(tmp_path / "x.gds", schematic, "lg", tmp_path / "run")


def test_deck_reads_a_one_turn_spiral(tmp_path):
    cell = spiral_cell(Spiral(8.0, 2.5, 120.0, 1), name="one_turn")
    gds = cell.write_gds(tmp_path / "one_turn.gds")
    found = extracted_inductors(run_deck(gds, "one_turn", tmp_path / "run"))
    assert judge({"w": 8.0, "s": 2.5, "d": 120.0, "nr_r": 1}, found) == (True, [])
