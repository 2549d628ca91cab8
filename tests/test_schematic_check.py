import copy
import json
from pathlib import Path

import pytest

from towpath.checks.schematic import SchematicError, differences, main, read_record, record, subcircuits

CASE = Path(__file__).parent / "cases" / "schematic_da4.spice"


@pytest.fixture(scope="module")
def found():
    return record(CASE.read_text())


def test_record_of_a_known_netlist(found):
    assert found["cell_fingers"] == [8, 8]
    assert found["terminations"] == {"RFIN": {"c1": [[10.81, 10.81, 1]], "c2": [[7.845, 7.845, 1]]},
                                     "gt": {"c1": [[10.81, 10.81, 1]], "c2": [[7.845, 7.845, 1]]}}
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
