import re

import klayout.db as db
import pytest

from towpath import pair
from towpath.cells import gain_cell
from towpath.cli import main
from towpath.tech import TechError, load_tech

tech = load_tech()


def region(cell, name, purpose="drawing"):
    index = cell.layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.top.begin_shapes_rec(index)).merged()


def channels(cell):
    """Each gate's channel centre x and the top of its poly, in um, left to right."""
    poly = region(cell, "GatPoly")
    found = []
    for channel in (poly & region(cell, "Activ")).each():
        box = channel.bbox()
        finger = [shape for shape in poly.each() if shape.bbox().contains(box.center())][0]
        found.append((box.center().x * cell.layout.dbu, finger.bbox().top * cell.layout.dbu))
    return sorted(found)


@pytest.fixture(scope="module")
def example():
    return pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+")


def test_centroids_coincide(example):
    gates = channels(example)
    assert len(gates) == 2 * 8 + 2 * 2
    inner = gates[2:-2]
    level_a = min(top for _, top in inner)
    a = [x for x, top in inner if top == level_a]
    b = [x for x, top in inner if top != level_a]
    assert len(a) == len(b) == 8
    assert abs(sum(a) / len(a) - sum(b) / len(b)) < tech.grid / 2


def test_ring_is_one_closed_loop(example):
    tap = region(example, "Activ") & region(example, "pSD")
    loops = [shape for shape in tap.each() if shape.holes() == 1]
    assert tap.count() == 1 and len(loops) == 1
    strip = (region(example, "Activ") - tap).bbox()
    assert loops[0].bbox().contains(strip.p1) and loops[0].bbox().contains(strip.p2)
    metal = region(example, "Metal1")
    assert any(shape.holes() >= 1 and shape.bbox() == loops[0].bbox() for shape in metal.each())
    assert "B" in [pin.name for pin in example.pins if pin.layer == "Metal1"]


def test_dummies_are_tied_off(example):
    dummies = [device for device in example.circuit.devices if device.nodes[:3] == ("S", "S", "S")]
    assert len(dummies) == 2
    assert all(device.nodes[3] == "B" for device in dummies)

    # DUMMY HEADS ON THE OUTER SOURCE COLUMN
    gates = channels(example)
    contacts = region(example, "Cont") & region(example, "GatPoly")
    metal = region(example, "Metal1")
    strip = (region(example, "Activ") - (region(example, "Activ") & region(example, "pSD"))).bbox()
    for outer_x, dummy_xs in ((strip.left, gates[:2]), (strip.right, gates[-2:])):
        column = [shape for shape in metal.each() if shape.bbox().left <= outer_x + 100 <= shape.bbox().right
                  or shape.bbox().left <= outer_x - 100 <= shape.bbox().right]
        joined = db.Region()
        for shape in column:
            joined.insert(shape)
        heads = [c for c in contacts.each() if any(abs(c.bbox().center().x * example.layout.dbu - x) < 0.01 for x, _ in dummy_xs)]
        assert len(heads) == 4
        assert all(not (joined & db.Region(head)).is_empty() for head in heads)


def test_pair_call_and_command_agree(tmp_path):
    assert main(["pair", "--dev", "sg13_lv_nmos", "--w", "2u", "--l", "0.13u", "--nf", "8", "--dummies", "2",
                 "--ring", "p+", "--out", str(tmp_path)]) == 0
    cell = pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+")
    written = db.Layout()
    written.read(str(tmp_path / f"{cell.name}.gds"))
    drawn = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(1, 0)))
    read = db.Region(written.top_cell().begin_shapes_rec(written.layer(1, 0)))
    assert (drawn ^ read).is_empty()
    assert (tmp_path / f"{cell.name}.spice").read_text() == cell.netlist()


def test_gain_cell_is_two_equal_halves():
    cell = gain_cell()
    active = [device for device in cell.circuit.devices if device.nodes[1] == "G"]
    assert [device.nodes for device in active] == [("D", "G", "VSS", "VSS")] * 2
    assert {device.params["w"] for device in active} == {"90u"}
    assert sorted(pin.name for pin in cell.pins) == ["D", "G", "VSS"]


@pytest.mark.parametrize("options, message", [
    (["--w", "0.1u"], "below the kit's minimum"),
    (["--nf", "0"], "nf"),
    (["--nf", "6"], "multiple of 4"),
    (["--dev", "nokit_nmos"], "unknown device"),
    (["--ring", "x"], "unknown ring"),
    (["--ring", "n+"], "takes a p\\+ ring"),
    (["--kit", "nokit"], "unknown kit"),
    (["--w", "2.001u"], "off the 5 nm grid"),
    (["--l", "0.1u"], "below the kit's minimum"),
    (["--w", "two"], "not a length"),
])
def test_bad_input_writes_nothing(tmp_path, capsys, options, message):
    out = tmp_path / "out"
    assert main(["pair", *options, "--out", str(out)]) == 2
    assert not out.exists()
    assert re.search(message, capsys.readouterr().err)


def test_unset_pdk_root_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    out = tmp_path / "out"
    assert main(["pair", "--out", str(out)]) == 2
    assert not out.exists()
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_kit_files_are_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="missing under PDK_ROOT"):
        load_tech("ihp-sg13g2")
