import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from towpath.checks.schematic import differences, main, read_record
from towpath.sizing.record import KEYS, SchematicError, record, subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CASE = CASES / "schematic_da4.spice"
WRITTEN = CASES / "schematic_da4_written.spice"
CHOICE = CASES / "schematic_da4_choice.json"
WRITE = ("import sys\n"
         "from towpath.sizing.amplifier import design_from_choice, netlist_text\n"
         "print(netlist_text(design_from_choice(sys.argv[1])), end='')\n")


@pytest.fixture(scope="module")
def found():
    return record(CASE.read_text())


def test_record_of_a_known_netlist(found):
    assert found["cell_fingers"] == [8, 8]
    assert found["cell_finger_um"] == {"d1 g1": [4.5], "d2 g2": [4.5]}
    assert found["terminations"] == {"RFIN": {"c1": [[10.81, 10.81, 1]], "c2": [[7.845, 7.845, 1]]},
                                     "gt": {"c1": [[10.81, 10.81, 1]], "c2": [[7.845, 7.845, 1]]}}
    assert found["spirals"]["g1 g2"] == [{"w": 8.0, "s": 2.5, "d": 101.1, "nr_r": 2}]
    assert sorted(found["spirals"]) == ["g1 RFIN", "g1 g2", "g2 gt"]
    assert found["resistors"] == {}
    assert found["bias"] == ["sg13_lv_nmos OUT OUT VSS VSS l=0.13u ng=4 w=18u",
                             "sg13_lv_pmos start VSS VDD VDD l=10u ng=1 w=0.15u"]


def test_a_netlist_that_matches_passes(found):
    assert differences(found, copy.deepcopy(found)) == []


def test_a_half_width_cell_fails_in_either_place(found):
    for cells in ([8, 4], [4, 8]):
        changed = copy.deepcopy(found)
        changed["cell_fingers"] = cells
        assert "fingers" in differences(changed, found)[0]


def test_swapped_c1_and_c2_fail(found):
    changed = copy.deepcopy(found)
    section = changed["terminations"]["RFIN"]
    section["c1"], section["c2"] = section["c2"], section["c1"]
    assert "bisected-T at RFIN" in differences(changed, found)[0]


def test_a_missing_or_added_bias_device_fails(found):
    changed = copy.deepcopy(found)
    removed = changed["bias"].pop()
    assert removed in differences(changed, found)[0]
    assert "adds " + removed in differences(found, changed)[0]


@pytest.mark.parametrize("text, message", [
    (".subckt da4 A B\nXM1 a b\n.ends\n", "can't read"),
    (".subckt da4 A B\n", "no .ends"),
    (".subckt other A B\n.ends\n", "no .subckt da4"),
    ("R1 a b 50\n", "can't read"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(SchematicError, match=message):
        subcircuits(text)


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(SchematicError, match="missing"):
        read_record(tmp_path / "none.json")
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"cell_fingers": [8, 8]}))
    with pytest.raises(SchematicError, match="can't be read"):
        read_record(path)


def test_command_passes_fails_and_cannot_run(tmp_path, found):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(found))
    assert main(["--netlist", str(CASE), "--record", str(path)]) == 0
    changed = copy.deepcopy(found)
    changed["cell_fingers"] = [8, 4]
    path.write_text(json.dumps(changed))
    assert main(["--netlist", str(CASE), "--record", str(path)]) == 1
    assert main(["--netlist", str(tmp_path / "none.spice"), "--record", str(path)]) == 2


# THE WRITTEN NETLIST OF DA4
@pytest.fixture(scope="module")
def written():
    return WRITTEN.read_text()


def _changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_record_of_the_written_netlist(written):
    found = record(written)
    assert found["cell_finger_um"] == {f"d{k} g{k}": [4.5] for k in range(1, 5)}
    assert found["spirals"]["g3 g4"] == [{"w": 8.0, "s": 2.5, "d": 101.1, "nr_r": 2}]
    assert len(found["spirals"]) == 10
    assert found["resistors"]["VDD dt"] == [["rppd", 3.0, 2.045, 4]]
    assert found["resistors"]["gt gc"] == [["rppd", 3.0, 2.045, 4]]
    assert found["resistors"]["bias gc"] == [["rppd", 1.0, 3.6, 1]]
    assert found["resistors"]["g3 g4"] == [["rppd", 2.0, 1.465, 1]]
    assert found["resistors"]["VDD damped in da4_decap"] == [["rsil", 4.0, 5.37, 4]]
    assert not any("rtop" in nodes for nodes in found["resistors"])


def test_the_written_netlist_passes_against_its_own_record(written):
    assert differences(record(written), record(written)) == []


def test_a_spiral_2_percent_off_in_d_fails_in_either_order(written):
    wider = record(_changed(written, "XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=101.1u",
                            "XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=103.122u"))
    expected = record(written)
    problems = differences(wider, expected)
    assert problems == ["the spiral between g3 and g4 is w=8u s=2.5u d=103.122u nr_r=2, where the sizing has "
                        "w=8u s=2.5u d=101.1u nr_r=2"]
    assert "d=101.1u nr_r=2, where the sizing has w=8u s=2.5u d=103.122u" in differences(expected, wider)[0]


def test_a_spiral_is_held_to_a_tenth_of_a_nanometre(written):
    expected = record(written)
    just_past = record(_changed(written, "d=101.1u nr_r=2\nXR9", "d=101.1001u nr_r=2\nXR9"))
    within = record(_changed(written, "d=101.1u nr_r=2\nXR9", "d=101.10004u nr_r=2\nXR9"))
    assert "between g3 and g4 is w=8u s=2.5u d=101.1001u nr_r=2" in differences(just_past, expected)[0]
    assert differences(within, expected) == []


def test_a_spiral_of_other_turns_or_a_missing_one_fails(written):
    expected = record(written)
    turns = record(_changed(written, "XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2",
                            "XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=3"))
    assert "nr_r=3, where the sizing has" in differences(turns, expected)[0]
    missing = record(_changed(written, "XL8 g3 g4 VSS inductor2 w=8u s=2.5u d=101.1u nr_r=2\n", ""))
    assert ("the spiral between g3 and g4 is missing, where the sizing has w=8u s=2.5u d=101.1u nr_r=2"
            in differences(missing, expected))


def test_a_resistor_group_one_body_short_fails_in_either_order(written):
    short = record(_changed(written, "XR34 VDD dt VSS rppd w=3u l=2.045u b=0\n", ""))
    expected = record(written)
    assert differences(short, expected) == ["the resistor group between VDD and dt has 3 rppd bodies of w=3u l=2.045u, "
                                            "where the sizing has 4 rppd bodies of w=3u l=2.045u"]
    assert "has 4 rppd bodies of w=3u l=2.045u, where the sizing has 3" in differences(expected, short)[0]


def test_a_changed_body_or_a_group_in_the_decoupling_fails(written):
    expected = record(written)
    longer = record(_changed(written, "XR34 VDD dt VSS rppd w=3u l=2.045u", "XR34 VDD dt VSS rppd w=3u l=2.0451u"))
    assert differences(longer, expected) == ["the resistor group between VDD and dt has 3 rppd bodies of w=3u "
                                             "l=2.045u and 1 rppd body of w=3u l=2.0451u, where the sizing has 4 rppd "
                                             "bodies of w=3u l=2.045u"]
    rsil = record(_changed(written, "XR52 VDD damped VSS rsil w=4u l=5.37u b=0\n", ""))
    assert "between VDD and damped in da4_decap has 3 rsil bodies" in differences(rsil, expected)[0]
    removed = written
    for k in range(13, 17):
        removed = _changed(removed, f"XR{k} gt gc VSS rppd w=3u l=2.045u b=0\n", "")
    assert differences(record(removed), expected) == ["the resistor group between gt and gc has no body, where the "
                                                      "sizing has 4 rppd bodies of w=3u l=2.045u"]


NARROW = """.subckt gain_cell_nf32_narrow D G VSS
XM1 D G VSS VSS sg13_lv_nmos w={first}u l=0.13u ng=16
XM2 D G VSS VSS sg13_lv_nmos w={second}u l=0.13u ng=16
XM3 VSS VSS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM4 VSS VSS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2
.ends gain_cell_nf32_narrow

"""


def _narrow(text, first, second):
    text = _changed(text, ".subckt da4 ", NARROW.format(first=first, second=second) + ".subckt da4 ")
    return _changed(text, "Xcell2 d2 g2 VSS gain_cell_nf32", "Xcell2 d2 g2 VSS gain_cell_nf32_narrow")


def test_a_cell_at_half_finger_width_fails_in_either_order(written):
    narrow = record(_narrow(written, 36, 36))
    expected = record(written)
    assert narrow["cell_fingers"] == expected["cell_fingers"]
    assert differences(narrow, expected) == ["the gain cell on d2 and g2 has fingers of 2.25 um, where the sizing has "
                                             "4.5 um"]
    assert differences(expected, narrow) == ["the gain cell on d2 and g2 has fingers of 4.5 um, where the sizing has "
                                             "2.25 um"]


def test_a_cell_with_one_narrow_half_fails(written):
    assert differences(record(_narrow(written, 72, 71.99)), record(written)) == [
        "the gain cell on d2 and g2 has fingers of 4.4994 um and 4.5 um, where the sizing has 4.5 um"]


@pytest.mark.parametrize("old, new, message", [
    ("d=101.1u nr_r=2\nXR9", "d=101.1u nr_r\nXR9", "can't read"),
    ("d=101.1u nr_r=2\nXR9", "nr_r=2\nXR9", "inductor2 on g3 g4 VSS has no d"),
    ("d=101.1u nr_r=2\nXR9", "d=1o1.1u nr_r=2\nXR9", "d=1o1.1u, which can't be read"),
    ("d=101.1u nr_r=2\nXR9", "d=101.1u nr_r=2.5\nXR9", "nr_r=2.5, which can't be read"),
    ("XR34 VDD dt VSS rppd w=3u l=2.045u", "XR34 VDD dt VSS rppd w=3u", "rppd on VDD dt VSS has no l"),
    ("XR34 VDD dt VSS rppd w=3u l=2.045u b=0", "R34 VDD dt 50", "can't read"),
    ("XM1 D G VSS VSS sg13_lv_nmos w=72u l=0.13u ng=16", "XM1 D G VSS VSS sg13_lv_nmos w=72u l=0.13u ng=x",
     "ng=x, which can't be read"),
])
def test_a_garbled_line_of_the_written_netlist_fails(written, old, new, message):
    with pytest.raises(SchematicError, match=message):
        record(_changed(written, old, new))


@pytest.mark.parametrize("key", ["cell_finger_um", "spirals", "resistors"])
def test_a_record_without_a_new_key_fails(tmp_path, written, key):
    data = record(written)
    del data[key]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SchematicError, match=f"lacks {key}, so make sizing"):
        read_record(path)
    assert main(["--netlist", str(WRITTEN), "--record", str(path)]) == 2


def test_a_record_of_the_wrong_form_fails(tmp_path, written):
    data = record(written)
    data["spirals"] = list(data["spirals"])
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SchematicError, match="spirals is not of its form"):
        read_record(path)
    path.write_text("[]")
    with pytest.raises(SchematicError, match="holds no object"):
        read_record(path)


def test_the_record_holds_every_key(written):
    assert set(record(written)) == set(KEYS)


def test_the_command_on_the_written_netlist(tmp_path, written):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record(written)))
    assert main(["--netlist", str(WRITTEN), "--record", str(path)]) == 0
    short = tmp_path / "short.spice"
    short.write_text(_changed(written, "XR34 VDD dt VSS rppd w=3u l=2.045u b=0\n", ""))
    assert main(["--netlist", str(short), "--record", str(path)]) == 1


# THE FAULT PATCHES ON A COPY OF THE PROJECT
# What each patched record must hold is read against the unchanged copy's record rather than written out, so
# the cases follow the spiral model and the sizing as they change.
FAULTS = {
    "gate_spiral_d_raised": ("the spiral between g3 and g4 is ",
                             lambda found, expected: abs(found["spirals"]["g3 g4"][0]["d"]
                                                         / expected["spirals"]["g3 g4"][0]["d"] - 1.02) < 1e-5),
    "rd_body_missing": ("the resistor group between VDD and dt has ",
                        lambda found, expected: found["resistors"]["VDD dt"][0][3]
                        == expected["resistors"]["VDD dt"][0][3] - 1),
    "narrow_finger_cell": ("the gain cell on d2 and g2 has fingers of ",
                           lambda found, expected: found["cell_finger_um"]["d2 g2"]
                           == [expected["cell_finger_um"]["d2 g2"][0] / 2]),
}


def _netlist_of_copy(folder, patch=None):
    """da4's schematic for the recorded choice, as a copy of the project writes it with the patch applied."""
    for part in ("towpath", "models"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, timeout=60)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([sys.executable, "-c", WRITE, str(CHOICE)], cwd=folder,
                         env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


@pytest.fixture(scope="module")
def unchanged(tmp_path_factory):
    return _netlist_of_copy(tmp_path_factory.mktemp("unchanged"))


@pytest.mark.parametrize("name", FAULTS)
def test_each_fault_patch_applies_and_fails_the_check(tmp_path, unchanged, name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    found, expected = record(_netlist_of_copy(tmp_path, patch)), record(unchanged)
    problems = differences(found, expected)
    sentence, holds = FAULTS[name]
    assert len(problems) == 1 and problems[0].startswith(sentence), problems
    assert holds(found, expected)


# MIM GROUPS AND THE DECOUPLING
@pytest.fixture(scope="module")
def written_record():
    return record(WRITTEN.read_text())


def test_every_mim_group_and_decoupling_device_is_recorded(written_record):
    assert written_record["capacitors"]["gc VSS"] == [[74.315, 74.315, 13]]
    assert written_record["decoupling"]["VDD VSS"][0][:4] == ["sg13_lv_nmos", 5.0, 1.0, 50]


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_a_cg_plate_one_percent_off_fails(written_record, scale):
    changed = copy.deepcopy(written_record)
    w, l, count = changed["capacitors"]["gc VSS"][0]
    changed["capacitors"]["gc VSS"] = [[round(w * scale, 4), l, count]]
    problems = differences(changed, written_record)
    assert len(problems) == 1 and "cap_rfcmim group between gc and VSS" in problems[0]


def test_a_plate_short_in_cg_fails(written_record):
    changed = copy.deepcopy(written_record)
    changed["capacitors"]["gc VSS"][0][2] -= 1
    assert "12 plates" in differences(changed, written_record)[0]


@pytest.mark.parametrize("field, change", [(3, -1), (4, -1), (1, 0.5)], ids=["finger", "device", "width"])
def test_a_decoupling_device_changed_fails(written_record, field, change):
    changed = copy.deepcopy(written_record)
    changed["decoupling"]["damped VSS"][0][field] += change
    problems = differences(changed, written_record)
    assert len(problems) == 1 and "decoupling's devices on gate and source damped and VSS" in problems[0]
