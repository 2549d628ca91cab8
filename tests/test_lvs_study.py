import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parent / "helpers"))
from edge_trace import ROUTES, edge_trace  # noqa: E402
from run_spiral_lvs import wrong_geometries  # noqa: E402

import klayout.db as db  # noqa: E402

from towpath.studies import lvs_study  # noqa: E402
from towpath.studies.lvs_study import LvsError, deck_form, extracted_inductors, judge, run_deck  # noqa: E402
from towpath.primitives.spiral import IND_MARGIN, spiral_cell  # noqa: E402
from towpath.spiral_model import Spiral  # noqa: E402
from towpath.tech import load_tech  # noqa: E402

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


# CASES OF THE LINE
TECH = load_tech()


def flat(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*TECH.layer(layer)))).merged()


def own_metal(cell, layer, x=0.0):
    """The spiral's own metal of a case, moved by x um."""
    region = getattr(cell.info["geometry"], {"TopMetal2": "tm2", "TopMetal1": "tm1"}[layer])
    return region.moved(round(x * 1000), 0)


def line_spirals():
    return lvs_study.line_spirals()


def test_line_spirals_are_the_sizing():
    gate, term = line_spirals()
    assert (gate.w, gate.s) == (8.0, 2.5) and gate.turns >= 2
    assert (term.w, term.s, term.turns) == (8.0, 2.5, 1)


def test_missing_choice_fails_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lvs_study, "CHOICE", tmp_path / "absent.json")
    assert lvs_study.main(["--out", str(tmp_path / "out")], wrong=wrong_geometries) == 2
    assert "absent.json" in capsys.readouterr().err


def test_garbled_choice_fails_the_study(tmp_path, monkeypatch, capsys):
    choice = tmp_path / "choice.json"
    choice.write_text("{garbled")
    monkeypatch.setattr(lvs_study, "CHOICE", choice)
    assert lvs_study.main(["--out", str(tmp_path / "out")], wrong=wrong_geometries) == 2
    assert "can't be read" in capsys.readouterr().err


@pytest.fixture(scope="module")
def gate_pair():
    return lvs_study.joined_pair(line_spirals()[0], "gate_pair", "ihp-sg13g2")


def test_pair_holds_only_its_own_metal_inside_each_ind(gate_pair):
    outlines = list(flat(gate_pair, "IND").each())
    assert len(outlines) == 2
    for layer in ("TopMetal2", "TopMetal1"):
        metal = flat(gate_pair, layer)
        for k, x in enumerate(sorted(outline.bbox().center().x for outline in outlines)):
            outline = db.Region([polygon for polygon in outlines if polygon.bbox().center().x == x])
            own = own_metal(gate_pair, layer, k * gate_pair.info["pitch"]) & outline
            assert ((metal & outline) ^ own).is_empty(), (layer, k)


def test_pair_trace_joins_east_lead_to_west_lead(gate_pair):
    pins = gate_pair.info["geometry"].pins
    pitch = gate_pair.info["pitch"]
    east = db.DBox(*pins["LB"]).to_itype(0.001)
    west = db.DBox(*pins["LA"]).moved(pitch, 0).to_itype(0.001)
    joined = [polygon for polygon in flat(gate_pair, "TopMetal2").each()
              if polygon.touches(east) and polygon.touches(west)]
    assert len(joined) == 1


def test_pair_trace_leaves_its_pins_square_to_the_ind_edge(gate_pair):
    w = gate_pair.info["spiral"].w
    outlines = flat(gate_pair, "IND")
    band = outlines.sized(round(w * 1000)) - outlines
    pins = gate_pair.info["geometry"].pins
    leads = db.Region()
    for x in (0.0, gate_pair.info["pitch"]):
        for name in ("LA", "LB"):
            x1, _, x2, _ = pins[name]
            leads.insert(db.DBox(x1 + x, -1e4, x2 + x, 1e4).to_itype(0.001))
    assert ((flat(gate_pair, "TopMetal2") & band) - leads).is_empty()


def least_space_is(region, space):
    nanometres = round(space * 1000)
    return region.space_check(nanometres).is_empty() and not region.space_check(nanometres + 1).is_empty()


def test_single_turn_leads_are_s_apart():
    term = line_spirals()[1]
    cell = spiral_cell(term, name="drain_term")
    assert least_space_is(flat(cell, "TopMetal2") & flat(cell, "IND"), term.s)


def test_single_turn_leads_wider_apart_are_caught():
    term = line_spirals()[1]
    cell = spiral_cell(term, name="drain_term")
    lead_top = -cell.info["geometry"].ind.bbox().top + IND_MARGIN + term.w
    inside = flat(cell, "TopMetal2") & flat(cell, "IND")
    wider = inside - db.Region(db.DBox(term.s / 2, -1e4, term.s / 2 + 0.01, lead_top).to_itype(0.001))
    assert not least_space_is(wider, term.s)
    assert least_space_is(wider, term.s + 0.01)


@pytest.mark.parametrize("route", ROUTES)
def test_edge_trace_puts_metal_inside_ind(route):
    gate = line_spirals()[0]
    cell = edge_trace(gate, route=route)
    outline = flat(cell, "IND")
    extra = (flat(cell, "TopMetal2") & outline) - (cell.info["geometry"].tm2 & outline)
    assert not extra.is_empty()
    assert not extra.width_check(round(gate.w * 1000), metrics=db.Metrics.Projection).is_empty()
    assert cell.info["misread"] is (route == "bottom")


def test_edge_trace_refuses_an_unknown_route():
    with pytest.raises(ValueError, match="route"):
        edge_trace(line_spirals()[0], route="north")


# STUDY AND COMMAND
VERDICTS = {"as_written": False, "l_inductor2": False, "own": True, "nr_r_3": False, "d_plus_4pct": True,
            "d_plus_6pct": False}


MISREAD = {"edge_trace_bottom": {"w": 4.0, "d": 117.1}}


def fake_runs(monkeypatch, read=None, verdicts=None):
    """Deck runs replaced by netlists and verdicts as the kit's deck gives them, with planted changes."""
    read = {**MISREAD, **(read or {})}
    verdicts = {**VERDICTS, **(verdicts or {})}
    cases = {case.name: case for case in lvs_study.study_cases(wrong_geometries)[0]}

    def run_deck(gds, topcell, folder, kit="ihp-sg13g2"):
        case = cases[topcell]
        device = {**case.drawn, "nr_r": int(case.drawn["nr_r"]), **read.get(topcell, {})}
        line = "inductor w={w}u s={s}u d={d}u nr_r={nr_r}".format(**device)
        lines = [f"{k}$1 LA$1{k} LB$1{k} VSS {line}" for k in range(case.count)]
        return netlist(*lines).replace("lg", topcell, 1)

    def compare(gds, schematic, topcell, folder, model=lvs_study.DECK_CLASS, kit="ihp-sg13g2"):
        text = schematic.read_text()
        (folder / "schematic.cir").write_text(text if model is None else deck_form(text, model))
        return verdicts[folder.name.removeprefix("lg_vs_")], "faked"

    monkeypatch.setattr(lvs_study, "run_deck", run_deck)
    monkeypatch.setattr(lvs_study, "compare_with_schematic", compare)


def test_study_holds_its_controls():
    _, checks = lvs_study.study_cases(wrong_geometries)
    expected = {check.name: check.expected for check in checks}
    assert expected["own"] is True
    assert expected["nr_r_3"] is False and expected["d_plus_6pct"] is False


def test_study_passes_when_all_is_as_expected(tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    failed = lvs_study.study(tmp_path, wrong_geometries, jobs=1)[-1]
    assert failed == []


@pytest.mark.parametrize("read, verdicts, failure", [
    ({"lg": {"nr_r": 3}}, {}, "lg not recognised"),
    ({"turns2": {"d": 120.0 * 1.006}}, {}, "turns2 not recognised"),
    ({"lg_pair": {"w": 8.0 * 0.994}}, {}, "lg_pair not recognised"),
    ({"gate_pair": {"w": 4.0}}, {}, "gate_pair not recognised"),
    ({"drain_term": {"s": 7.0}}, {}, "drain_term not recognised"),
    ({"drain_term": {"s": 2.5 * 1.006}}, {}, "drain_term not recognised"),
    ({"edge_trace_bottom": {"w": 8.0 * 0.996, "d": 101.1}}, {}, "edge_trace_bottom read as drawn"),
    ({"edge_trace_bottom": {"d": 101.1 * 1.004}}, {}, "edge_trace_bottom read as drawn"),
    ({}, {"own": False}, "lg_vs_own did not match"),
    ({}, {"nr_r_3": True}, "lg_vs_nr_r_3 matched"),
    ({}, {"d_plus_6pct": True}, "lg_vs_d_plus_6pct matched"),
])
def test_study_fails_on_each_planted_fault(tmp_path, monkeypatch, read, verdicts, failure):
    fake_runs(monkeypatch, read, verdicts)
    assert lvs_study.study(tmp_path, wrong_geometries, jobs=1)[-1] == [failure]


def test_study_only_reports_the_trace_apart_from_the_spiral(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"edge_trace_side": {"w": 4.0, "nr_r": 3, "d": 80.1}})
    assert lvs_study.study(tmp_path, wrong_geometries, jobs=1)[-1] == []


def test_study_reports_but_does_not_judge_the_other_schematics(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"continuous_topmetal1": {"d": 100.0, "nr_r": 2}},
              {"as_written": True, "l_inductor2": True, "d_plus_4pct": False})
    assert lvs_study.study(tmp_path, wrong_geometries, jobs=1)[-1] == []


def test_command_passes(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch)
    assert lvs_study.main(["--out", str(tmp_path), "--jobs", "1"], wrong=wrong_geometries) == 0
    assert capsys.readouterr().out.rstrip().endswith("spiral-lvs: recognised")


@pytest.mark.parametrize("read, verdicts", [({"lg": {"d": 101.56 * 1.01}}, {}), ({}, {"nr_r_3": True})])
def test_command_fails_on_a_failed_verdict(tmp_path, monkeypatch, capsys, read, verdicts):
    fake_runs(monkeypatch, read, verdicts)
    assert lvs_study.main(["--out", str(tmp_path), "--jobs", "1"], wrong=wrong_geometries) == 1
    output = capsys.readouterr().out
    assert "spiral-lvs: FAIL" in output and "recognised\n" not in output.splitlines()[-1]


def test_command_fails_without_the_wrong_geometry(tmp_path, capsys):
    assert lvs_study.main(["--out", str(tmp_path / "out")]) == 2
    assert "deliberately wrong geometry" in capsys.readouterr().err


@pytest.mark.parametrize("fake", ["exit", "silent"])
def test_command_fails_on_a_failed_deck_run(tmp_path, monkeypatch, capsys, fake):
    script = tmp_path / "klayout"
    script.write_text("#!/bin/sh\n" + FAKES[fake][0])
    script.chmod(0o755)
    monkeypatch.setattr(lvs_study, "KLAYOUT", str(script))
    assert lvs_study.main(["--out", str(tmp_path / "out"), "--jobs", "2"], wrong=wrong_geometries) == 2
    captured = capsys.readouterr()
    assert "LvsError" in captured.err and "spiral-lvs" not in captured.out


def test_command_fails_without_klayout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lvs_study, "KLAYOUT", str(tmp_path / "absent"))
    assert lvs_study.main(["--out", str(tmp_path / "out")], wrong=wrong_geometries) == 2
    assert "did not start" in capsys.readouterr().err


def test_deck_matches_a_schematic_that_lost_its_changes(tmp_path, monkeypatch, capsys):
    writer = lvs_study.schematic_of
    monkeypatch.setattr(lvs_study, "schematic_of", lambda cell, **changes: writer(cell))
    cases = lvs_study.study_cases

    def lg_only(wrong, kit="ihp-sg13g2"):
        found, checks = cases(wrong, kit)
        return found[:1], [check for check in checks if check.expected is not None]

    monkeypatch.setattr(lvs_study, "study_cases", lg_only)
    assert lvs_study.main(["--out", str(tmp_path)], wrong=wrong_geometries) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "spiral-lvs: FAIL, lg_vs_nr_r_3 matched, lg_vs_d_plus_6pct matched")
