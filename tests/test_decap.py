import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from towpath.netlist import to_spice
from towpath.primitives import decap as decap_module
from towpath.primitives.decap import (BUS, BUS_GAP, LATCHUP_MARGIN, RING_GAP, band_rows, check_decap, decap,
                                      row_pitch, split, squarest)
from towpath.primitives.mos import check_finger
from towpath.sizing.amplifier import decap_sizes
from towpath.sizing.corners import load_corners, simulation_root
from towpath.sizing.decoupling import decap_circuit
from towpath.sizing.survey import spiceinit
from towpath.spice.figures import parse_figures
from towpath.spice.runner import run_ngspice
from towpath.tech import TechError, load_tech

ROOT = Path(__file__).resolve().parents[1]
tech = load_tech()
SIZES = decap_sizes()
NAME = "decoupling"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decap") / "build/cells"
    cell = decap(SIZES, name=NAME)
    cell.write(folder)
    return cell, folder


def region(layout, name):
    index = layout.find_layer(*tech.layer(name))
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged() if index is not None else db.Region()


# PARAMETERS
BAD = [
    ({"fingers": 0}, "ng 0 gates is outside 1 to 100"),
    ({"fingers": 101}, "ng 101 gates is outside 1 to 100"),
    ({"fingers": "50x"}, "not a whole number"),
    ({"finger_um": 10.005}, "w 10.005u is outside 0.15 to 10 um"),
    ({"finger_um": 5.0025}, "off the 5 nm grid"),
    ({"finger_um": math.nan}, "finger width nan is not a finite length"),
    ({"length_um": 0.125}, "l 0.125u is outside 0.13 to 10 um"),
    ({"length_um": 10.005}, "l 10.005u is outside 0.13 to 10 um"),
    ({"undamped": 0}, "undamped devices 0 is under 1"),
    ({"damped": 0}, "damped devices 0 is under 1"),
    ({"rsil_width_um": 0.495}, "w 0.495u is outside 0.5 to 1000 um"),
    ({"rsil_length_um": 0.495}, "l 0.495u is outside 0.5 to 1000 um"),
    ({"rsil_bodies": 0}, "count 0 is not a body count"),
    ({"dev": "sg13_lv_pmos"}, "holds nmos capacitors"),
    ({"rsil_bodies": 64}, "the rsil group is .* um long"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[str(change) for change, _ in BAD])
def test_a_bad_size_is_refused_before_drawing(monkeypatch, change, message):
    def drawing(name):
        raise AssertionError(f"{name} was drawn")

    monkeypatch.setattr(decap_module, "new_layout", drawing)
    with pytest.raises(ValueError, match=message):
        decap(replace(SIZES, **change))


@pytest.mark.parametrize("change", [{"fingers": 100}, {"fingers": 1}, {"finger_um": 10.0}, {"length_um": 0.13},
                                    {"length_um": 10.0}, {"undamped": 1, "damped": 1}, {"rsil_width_um": 0.5},
                                    {"rsil_length_um": 0.5}, {"rsil_bodies": 1}], ids=str)
def test_sizes_at_a_limit_pass(change):
    check_decap(tech, replace(SIZES, **change))


def test_a_missing_size_or_kit_is_refused(monkeypatch):
    monkeypatch.setattr(decap_module, "new_layout", lambda name: pytest.fail("drawn"))
    with pytest.raises(ValueError, match="not the sizing's DecapSizes"):
        decap({"dev": "sg13_lv_nmos"})
    with pytest.raises(TechError, match="unknown kit 'nokit'"):
        decap(SIZES, kit="nokit")


# FLOORPLAN
def test_a_band_keeps_every_gate_inside_lu_b_of_a_tap():
    finger = check_finger(tech, SIZES.dev, "5u", "1u")
    rows = band_rows(tech, finger)

    def farthest(count):
        return RING_GAP + BUS_GAP + BUS + ((count - 1) * row_pitch(finger) + finger.width) / 2

    assert rows == 6
    assert farthest(rows) <= tech.rule("LU_b") - LATCHUP_MARGIN < farthest(rows + 1)


@pytest.mark.parametrize("count, most, bands", [(19, 6, [5, 5, 5, 4]), (6, 6, [6]), (7, 6, [4, 3]), (1, 6, [1])])
def test_rows_split_into_the_fewest_bands(count, most, bands):
    assert split(count, most) == bands


@pytest.mark.parametrize("order", [1, -1])
def test_the_squarest_footprint_is_chosen_in_either_order(order):
    footprints = dict(list({1: (80.0, 300.0), 2: (153.0, 150.0), 3: (230.0, 100.0)}.items())[::order])
    assert squarest(footprints) == 2
    ties = dict(list({1: (100.0, 200.0), 2: (200.0, 100.0)}.items())[::order])
    assert squarest(ties) == 1
    with pytest.raises(ValueError):
        squarest({})


# LAYOUT
def test_devices_read_back_from_the_gds(drawn):
    cell, folder = drawn
    layout = db.Layout()
    layout.read(str(folder / f"{NAME}.gds"))
    assert layout.top_cell().name == NAME

    # MOS CAPACITORS
    # Every tap lies under pSD, so the active strips left are the devices' own.
    strips = region(layout, "Activ") - region(layout, "pSD")
    poly = region(layout, "GatPoly")
    dbu = layout.dbu
    assert strips.count() == SIZES.devices
    for strip in strips.each():
        gates = (poly & db.Region(strip)).each()
        boxes = [gate.bbox() for gate in gates]
        assert len(boxes) == SIZES.fingers
        assert all(box.width() * dbu == pytest.approx(SIZES.length_um) for box in boxes)
        assert all(box.height() * dbu == pytest.approx(SIZES.finger_um) for box in boxes)
        assert strip.bbox().height() * dbu == pytest.approx(SIZES.finger_um)

    # RSIL BODIES
    bodies = list(region(layout, "PolyRes").each())
    assert len(bodies) == SIZES.rsil_bodies
    for body in bodies:
        heads = (poly.interacting(db.Region(body)) + db.Region(body)).bbox()
        along_x = heads.width() > body.bbox().width()
        length, width = (body.bbox().width(), body.bbox().height())[:: 1 if along_x else -1]
        assert (width * dbu, length * dbu) == (pytest.approx(SIZES.rsil_width_um), pytest.approx(SIZES.rsil_length_um))

    assert sorted(pin.name for pin in cell.pins) == ["VDD", "VSS"]


def test_netlist_is_the_sizings_decoupling(drawn):
    cell, folder = drawn
    expected = decap_circuit(SIZES, NAME)
    assert cell.circuit.body() == expected.body()
    assert (folder / f"{NAME}.spice").read_text() == to_spice(expected, title=f"{NAME}, written by towpath")
    models = [device.model for device in cell.circuit.devices]
    assert models.count(SIZES.dev) == SIZES.devices and models.count("rsil") == SIZES.rsil_bodies


# EXTRACTED
@pytest.fixture(scope="module")
def extracted(drawn):
    """The cell extracted with wire resistance by signoff, in a project root of its own."""
    _, folder = drawn
    root = folder.parents[1]
    (root / "signoff").mkdir(exist_ok=True)
    shutil.copyfile(ROOT / "signoff/da4.limits.toml", root / "signoff/da4.limits.toml")
    (root / "signoff/decap.toml").write_text(
        'include = "signoff/da4.limits.toml"\nname = "decap"\n\n[library]\n'
        f'cells = ["{NAME}"]\nlayout = "build/cells/{{cell}}.gds"\nschematic = "build/cells/{{cell}}.spice"\n\n'
        f'[[cell]]\nname = "{NAME}"\nparasitics = "rc"\n')
    result = subprocess.run(["signoff", "extract", "signoff/decap.toml", NAME], cwd=root, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return (root / f"build/extracted/{NAME}.spice").read_text()


def test_extracted_capacitance_against_the_sizes(tmp_path, extracted):
    # 48 devices of 50 fingers of 5 um x 1 um hold 12000 um2 of gate, and 12.6 fF/um2 gives 151.2 pF. The
    # wiring adds about 5 pF between the gate nets and VSS, and at 10 MHz the damping resistor hides none
    # of the damped part.
    hand = SIZES.devices * SIZES.fingers * SIZES.finger_um * SIZES.length_um * 12.6e-3
    assert hand == pytest.approx(151.2)
    tt = {corner.name: corner for corner in load_corners()}["tt"]
    kit_root = simulation_root()
    (tmp_path / ".spiceinit").write_text(spiceinit(kit_root))
    deck = "\n".join([
        "decoupling extracted, C at 10 MHz", tt.header(kit_root), "", extracted.rstrip(), "",
        "Vsupply vdd 0 dc {vdd} ac 1", f"Xdecap vdd 0 {NAME}",
        ".control", "set num_threads=1", "ac lin 1 10meg 10meg",
        "let c_pf = imag(-i(vsupply)) / (2 * pi * 10e6) * 1e12", 'echo "c_pf = $&c_pf"', ".endc", ".end", ""])
    capacitance = parse_figures(run_ngspice(deck, tmp_path, 300), ("c_pf",))["c_pf"]
    assert capacitance == pytest.approx(hand, rel=0.10)
