import json
import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from towpath.checks.passives import capacitance_between, card_value, read_card
from towpath.netlist import Circuit
from towpath.primitives import mim
from towpath.primitives.mim import BUS, PORTS, grid, mim_array, mim_plate
from towpath.sizing.da import _add_mim
from towpath.sizing.passives import MIM_AREA, MIM_EDGE, MIM_SIDE_UM, Mim
from towpath.spice.numbers import spice_number
from towpath.tech import load_tech

ROOT = Path(__file__).resolve().parents[1]
tech = load_tech()
MODELS = tech.root / "libs.tech/ngspice/models"
TOLERANCE = 0.02  # of the model card's value


def within(value, reference):
    return abs(value / reference - 1) <= TOLERANCE


def test_model_card_terms_and_range_are_the_projects():
    assert read_card() == pytest.approx((MIM_AREA, MIM_EDGE), rel=1e-9)
    text = (MODELS / "capacitors_mod.lib").read_text()
    note = re.search(r"valid parameter range for w and l: (\S+)um to (\S+)um\s*\n(?:\*.*\n){0,4}\.subckt cap_rfcmim ",
                     text)
    assert note, "the model card states no w and l range above cap_rfcmim"
    assert (float(note[1]), float(note[2])) == MIM_SIDE_UM
    assert tech.length(tech.rule("rfcmim_minLW")) == MIM_SIDE_UM[0]
    assert tech.rule("Mim_g") == pytest.approx(MIM_SIDE_UM[1] ** 2)


@pytest.mark.parametrize("missing", ["cornerCAP.lib", "capacitors_mod.lib"])
def test_card_reader_refuses_a_missing_file(tmp_path, missing):
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if name != missing:
            (tmp_path / name).write_text((MODELS / name).read_text())
    with pytest.raises(FileNotFoundError):
        read_card(tmp_path)


@pytest.mark.parametrize("name, old, new, message", [
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_nominal\n", "cap_typ"),
    ("capacitors_mod.lib", ".model cmim_core C", ".model cmim_base C", "cmim_core"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CPERIM=40E-18", "CJSW"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=forty", "SPICE number"),
])
def test_card_reader_refuses_a_garbled_card(tmp_path, name, old, new, message):
    for each in ("cornerCAP.lib", "capacitors_mod.lib"):
        text = (MODELS / each).read_text()
        if each == name:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / each).write_text(text)
    with pytest.raises(ValueError, match=message):
        read_card(tmp_path)


EXTRACTED = """* mim, extracted by Magic
.subckt mim PLUS MINUS VSS
X0 PLUS MINUS VSS cap_rfcmim l={l}u w={w}u wfeed=5u
Cw0 MINUS PLUS 1.07e-15
Cw1 MINUS VSS 3.01e-15
.ends mim
"""


def test_capacitance_counts_the_device_and_the_wiring_between():
    card = (1.5e-15, 40e-18)
    text = EXTRACTED.format(w=10, l=20)
    assert capacitance_between(text, card) == pytest.approx(300e-15 + 2.4e-15 + 1.07e-15)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.format(w=10, l=20).replace("Cw0 MINUS PLUS 1.07e-15", "Cw0 MINUS PLUS"), "can't read"),
    (EXTRACTED.format(w=10, l=20).replace("X0 PLUS MINUS VSS", "X0 PLUS VSS MINUS"), "not between"),
    (EXTRACTED.format(w=10, l=20).replace("l=20u", "l=twenty"), "SPICE number"),
    (EXTRACTED.format(w=10, l=20).replace(" l=20u", ""), "no w or l"),
    (".subckt mim PLUS MINUS VSS\nCw0 MINUS PLUS 1e-15\n.ends mim\n", "no cap_rfcmim"),
])
def test_capacitance_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        capacitance_between(text, (1.5e-15, 40e-18))


@pytest.mark.parametrize("factor, inside", [(1 + TOLERANCE - 1e-4, True), (1 + TOLERANCE + 1e-4, False),
                                            (1 - TOLERANCE + 1e-4, True), (1 - TOLERANCE - 1e-4, False)])
def test_tolerance_edges(factor, inside):
    assert within(100e-15 * factor, 100e-15) is inside


def test_tolerance_catches_a_doubled_plate_and_the_ring():
    card = read_card()
    drawn = card_value(10.81, 10.81, card)
    doubled = EXTRACTED.format(w=2 * 10.81, l=10.81)
    ring = EXTRACTED.format(w=10.81 + 2 * mim.RING_OUTER, l=10.81 + 2 * mim.RING_OUTER)
    assert not within(capacitance_between(doubled, card), drawn)
    assert not within(capacitance_between(ring, card), drawn)


# LIMITS
def refuse_to_draw(name):
    raise AssertionError(f"{name} was drawn before its parameters were checked")


@pytest.mark.parametrize("value, drawn", [("6.995u", False), ("7.005u", True), ("74.995u", True), ("75.005u", False)])
@pytest.mark.parametrize("side", ["w", "l"])
def test_plate_side_limits(monkeypatch, side, value, drawn):
    sizes = {"w": "10u", "l": "10u", side: value}
    if drawn:
        cell = mim_plate(**sizes)
        assert cell.circuit.devices[0].params[side] == value
        return
    monkeypatch.setattr(mim, "new_layout", refuse_to_draw)
    for make in (lambda: mim_plate(**sizes), lambda: mim_array(**sizes, count=2)):
        with pytest.raises(ValueError, match=rf"^{side} {re.escape(value)} is outside 7 to 75 um"):
            make()


@pytest.mark.parametrize("value", ["7um", "ten", "", "-10u", "10.001u", None, True, math.nan, [10e-6]])
def test_garbled_size_is_refused(monkeypatch, value):
    monkeypatch.setattr(mim, "new_layout", refuse_to_draw)
    with pytest.raises(ValueError):
        mim_plate(value, "10u")
    with pytest.raises(ValueError):
        mim_array("10u", value, 2)


@pytest.mark.parametrize("count", [0, -1, "two", 2.5, True, "", None])
def test_bad_count_is_refused(monkeypatch, count):
    monkeypatch.setattr(mim, "new_layout", refuse_to_draw)
    with pytest.raises(ValueError, match="count"):
        mim_array("10u", "10u", count)


# DRAWN PLATE
def read_back(cell, folder):
    layout = db.Layout()
    layout.read(str(cell.write_gds(folder / f"{cell.name}.gds")))
    return layout


def region(layout, name, purpose="drawing"):
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def texts(layout, name, purpose):
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return {}
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos
    return found


def test_plate_read_back(tmp_path):
    layout = read_back(mim_plate("10u", "20u", name="plate"), tmp_path)
    dbu = layout.dbu
    plate = region(layout, "MIM")
    assert plate.count() == 1
    assert plate.area() * dbu ** 2 == pytest.approx(200.0)
    box = plate.bbox()
    assert (box.width() * dbu, box.height() * dbu) == pytest.approx((20.0, 10.0))  # l along the feeds

    # PLATES, VIAS AND BLOCK
    vias = region(layout, "Vmim")
    assert vias.count() > 1 and (vias - plate.sized(round(-0.78 / dbu))).is_empty()
    assert (plate.sized(round(0.6 / dbu)) - region(layout, "Metal5")).is_empty()
    assert (vias - region(layout, "TopMetal1")).is_empty()
    block = region(layout, "PWell", "block")
    assert block.bbox() == plate.bbox().enlarged(round(3 / dbu), round(3 / dbu))
    assert region(layout, "TopVia1").is_empty()

    # RING
    tap = region(layout, "Activ")
    assert tap.count() == 1 and tap.interacting(block).is_empty()
    assert tap.bbox() == plate.bbox().enlarged(round(5.6 / dbu), round(5.6 / dbu))
    implant = region(layout, "pSD")
    assert implant.count() == 1 and implant[0].holes() == 1 and (tap - implant).is_empty()
    assert (region(layout, "Cont") - tap).is_empty() and not region(layout, "Cont").is_empty()

    # PINS
    pins = {name: texts(layout, metal, "pin") for name, metal in (("PLUS", "TopMetal1"), ("MINUS", "Metal5"),
                                                                   ("VSS", "Metal1"))}
    assert all(name in found for name, found in pins.items())
    minus = region(layout, "Metal5", "pin")
    assert minus.bbox().height() * dbu == pytest.approx(5.0)  # wfeed
    assert (minus & tap).is_empty()  # the ring stays open under the Metal5 feed
    mark = texts(layout, "TEXT", "drawing")
    assert "rfcmim" in mark and block.bbox().contains(mark["rfcmim"])


def test_plate_netlist():
    cell = mim_plate("10.81u", "10.81u")
    assert cell.name == "mim_w10p81_l10p81"
    assert cell.netlist().splitlines()[1:] == [
        ".subckt mim_w10p81_l10p81 PLUS MINUS VSS",
        "XC1 PLUS MINUS VSS cap_rfcmim w=10.81u l=10.81u wfeed=5u",
        ".ends mim_w10p81_l10p81",
    ]


# ARRAY
@pytest.mark.parametrize("count, shape", [(1, (1, 1)), (2, (2, 1)), (4, (2, 2)), (5, (3, 2)), (13, (4, 4))])
def test_grid(count, shape):
    assert grid(count) == shape


def test_array_netlist_is_the_schematic_writers():
    cell = mim_array("74.315u", "74.315u", 13)
    written = Circuit("written", list(PORTS))
    _add_mim(written, Mim(74.315, 74.315, 13), "PLUS", "MINUS")
    assert [device.line() for device in cell.circuit.devices] == [device.line() for device in written.devices]
    assert len(cell.circuit.devices) == 13 and "m=" not in cell.netlist()


def test_array_read_back(tmp_path):
    cell = mim_array("7u", "7u", 5, name="array")
    layout = read_back(cell, tmp_path)
    dbu = layout.dbu
    plates = region(layout, "MIM")
    assert plates.count() == 5
    assert all(round(shape.area() * dbu ** 2, 6) == 49.0 for shape in plates.each())

    # ONE TOP AND ONE BOTTOM NET
    top, bottom = region(layout, "TopMetal1"), region(layout, "Metal5")
    plus, minus = region(layout, "TopMetal1", "pin"), region(layout, "Metal5", "pin")
    assert top.count() == 1 and bottom.count() == 1
    assert plates.interacting(top.interacting(plus)).count() == 5
    assert plates.inside(bottom.interacting(minus)).count() == 5
    assert region(layout, "TopVia1").is_empty()

    # COMPACT
    pitch_x, pitch_y = cell.info["pitch"]
    box = layout.top_cell().dbbox()
    assert (cell.info["columns"], cell.info["rows"]) == (3, 2)
    assert box.width() <= 3 * pitch_x + BUS + 1e-6 and box.height() <= 2 * pitch_y + BUS + 1e-6


# EXTRACTION
def test_extracted_plate_matches_the_model_card(tmp_path):
    cell = mim_plate("10.81u", "10.81u", name="mim_extract_check")
    cell.write(tmp_path)
    config = tmp_path / "mim.toml"
    config.write_text(f'include = "signoff/da4.limits.toml"\n\n[library]\ncells = [{json.dumps(cell.name)}]\n'
                      f'layout = {json.dumps(str(tmp_path / "{cell}.gds"))}\n'
                      f'schematic = {json.dumps(str(tmp_path / "{cell}.spice"))}\n\n'
                      f'[[cell]]\nname = {json.dumps(cell.name)}\n')
    run = subprocess.run(["signoff", "extract", str(config), cell.name, "-j", "1", "--out", str(tmp_path / "logs"),
                          "--to", str(tmp_path / "extracted")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    card = read_card()
    extracted = capacitance_between((tmp_path / "extracted" / f"{cell.name}.spice").read_text(), card)
    assert within(extracted, card_value(10.81, 10.81, card))
