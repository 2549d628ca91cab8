import re
import time

import klayout.db as db
import pytest

from towpath import pair
from towpath.cells import gain_cell
from towpath.cli import main
from towpath.primitives.pair import check_pair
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
    cell = pair(dev="sg13_lv_nmos", w="2u", l="0.13u", nf=8, dummies=2, ring="p+", name="example")
    out = tmp_path / "cells" / "example.gds"
    assert main(["pair", "--dev", "sg13_lv_nmos", "--w", "2u", "--l", "0.13u", "--nf", "8", "--dummies", "2",
                 "--ring", "p+", "--out", str(out)]) == 0
    written = db.Layout()
    written.read(str(out))
    assert written.top_cell().name == "example"
    drawn = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(1, 0)))
    read = db.Region(written.top_cell().begin_shapes_rec(written.layer(1, 0)))
    assert (drawn ^ read).is_empty()
    assert (out.parent / "example.spice").read_text() == cell.netlist()


def test_gain_cell_is_two_equal_halves():
    cell = gain_cell()
    active = [device for device in cell.circuit.devices if device.nodes[1] == "G"]
    assert [device.nodes for device in active] == [("D", "G", "VSS", "VSS")] * 2
    assert {device.params["w"] for device in active} == {"90u"}
    assert sorted(pin.name for pin in cell.pins) == ["D", "G", "VSS"]


def test_gain_cell_source_drops_onto_the_ring_pin():
    cell = gain_cell()
    pin = [pin for pin in cell.pins if pin.name == "VSS"][0]
    side = db.Region(pin.box.to_itype(cell.layout.dbu))
    strip = (region(cell, "Activ") - region(cell, "pSD")).bbox()
    plates = [shape for shape in region(cell, "Metal2").each() if shape.bbox().overlaps(side.bbox())]
    assert plates and all(shape.bbox().top > strip.bottom for shape in plates)
    assert (region(cell, "Via1") & side).count() > 40  # a row of cuts along most of the side


@pytest.mark.parametrize("nets, bulk", [({}, "B"), ({"S": "VSS", "B": "VSS"}, "VSS")],
                         ids=["own bulk", "source between drains"])
def test_pair_without_a_way_down_keeps_the_ring_apart(nets, bulk):
    cell = pair(nets=nets, name="apart")
    pin = [pin for pin in cell.pins if pin.name == bulk][0]
    side = db.Region(pin.box.to_itype(cell.layout.dbu))
    assert (region(cell, "Metal2") & side).is_empty()


@pytest.mark.parametrize("options, message", [
    (["--w", "0.1u"], "outside 0.15 to 10 um"),
    (["--nf", "0"], "nf"),
    (["--nf", "6"], "multiple of 4"),
    (["--dev", "nokit_nmos"], "unknown device"),
    (["--ring", "x"], "unknown ring"),
    (["--ring", "n+"], "takes a p\\+ ring"),
    (["--kit", "nokit"], "unknown kit"),
    (["--w", "2.001u"], "off the 5 nm grid"),
    (["--l", "0.1u"], "outside 0.13 to 10 um"),
    (["--w", "two"], "not a length"),
    (["--w", "1u"], "too narrow for 3 straps"),
])
def test_bad_input_writes_nothing(tmp_path, capsys, options, message):
    out = tmp_path / "out"
    assert main(["pair", *options, "--out", str(out / "cell.gds")]) == 2
    assert not out.exists()
    assert re.search(message, capsys.readouterr().err)


# SIZES AGAINST THE KIT'S RANGE
@pytest.mark.parametrize("option, value, message", [
    ("--w", "0.145u", r"w 0\.145u is outside 0\.15 to 10 um"),
    ("--w", "10.005u", r"w 10\.005u is outside 0\.15 to 10 um"),
    ("--w", "500u", r"w 500u is outside 0\.15 to 10 um"),
    ("--w", "2", r"w 2 m is outside 0\.15 to 10 um"),
    ("--l", "0.125u", r"l 0\.125u is outside 0\.13 to 10 um"),
    ("--l", "10.005u", r"l 10\.005u is outside 0\.13 to 10 um"),
    ("--nf", "0", r"nf 0 is outside 1 to 100 gates"),
    ("--nf", "101", r"nf 101 is outside 1 to 100 gates"),
    ("--dummies", "-1", r"dummies -1 is outside 0 to 100 gates"),
    ("--dummies", "101", r"dummies 101 is outside 0 to 100 gates"),
    *[(option, value, "not a length") for option in ("--w", "--l") for value in ("2x", "", "nan")],
    *[(option, value, "not a whole number") for option in ("--nf", "--dummies") for value in ("2x", "", "nan")],
    ("--w", "1e400u", "not a finite length"),
])
def test_size_out_of_range_fails_at_once(tmp_path, capsys, option, value, message):
    out = tmp_path / "out"
    start = time.monotonic()
    assert main(["pair", option, value, "--out", str(out / "cell.gds")]) == 2
    assert time.monotonic() - start < 1.0
    assert not out.exists()
    assert re.search(message, capsys.readouterr().err)


@pytest.mark.parametrize("sizes", [
    {"w": "10u"},
    {"l": "10u"},
    {"l": "0.13u"},
    {"nf": 100},
    {"nf": 4},
    {"dummies": 0},
    {"dummies": 100},
])
def test_size_at_the_ends_of_the_range_is_taken(sizes):
    given = {"dev": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "nf": 8, "dummies": 2, "ring": "p+", **sizes}
    check_pair(tech, **given)


@pytest.mark.parametrize("sizes, message", [
    ({"w": 2}, "w 2 m is outside"),
    ({"w": float("nan")}, "not a finite length"),
    ({"nf": 8.0}, "not a whole number"),
    ({"dummies": True}, "not a whole number"),
])
def test_call_refuses_sizes_at_once(sizes, message):
    start = time.monotonic()
    with pytest.raises(ValueError, match=message):
        pair(**sizes)
    assert time.monotonic() - start < 1.0


# CELL NAMES AND PINS
@pytest.mark.parametrize("name", ["my pair", "", "1pair", "pair-a", "sg13_lv_nmos"])
def test_name_that_is_not_a_spice_name_is_refused(name):
    with pytest.raises(ValueError, match="name"):
        pair(name=name)


def test_net_that_is_not_a_spice_name_is_refused():
    with pytest.raises(ValueError, match="net of DA"):
        pair(nets={"DA": "D A"})


@pytest.mark.parametrize("make", [lambda: pair(), gain_cell], ids=["pair", "gain_cell"])
def test_pin_boxes_are_dboxes_on_the_grid(make):
    cell = make()
    assert cell.pins
    for pin in cell.pins:
        assert type(pin.box) is db.DBox, pin.name
        for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top):
            assert value == round(round(value / tech.grid) * tech.grid, 6), (pin.name, value)


def test_unset_pdk_root_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    out = tmp_path / "out"
    assert main(["pair", "--out", str(out / "cell.gds")]) == 2
    assert not out.exists()
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_kit_files_are_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="missing under PDK_ROOT"):
        load_tech("ihp-sg13g2")
