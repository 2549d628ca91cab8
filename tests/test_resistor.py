import json
from pathlib import Path

import klayout.db as db
import pytest

from towpath.netlist import Circuit, length_text
from towpath.primitives.resistor import resistor
from towpath.sizing.corners import simulation_root
from towpath.sizing.da import _add_resistor
from towpath.sizing.passives import Resistor
from towpath.sizing.survey import spiceinit
from towpath.spice.figures import parse_figures
from towpath.spice.runner import run_ngspice
from towpath.tech import DBU, TechError, load_tech

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "views/da4_sizing.json"

# KIT VALUES AT TT
# Sheet from res_typ of cornerRES.lib, widening and rzspec from resistors_mod.lib. The subcircuit passes
# weff = w + lwd to its r3_cmc card, and the card's xw adds lwd once more.
KIT = {"rppd": {"sheet": 260.0, "widen_um": 0.006 + 0.006, "rzspec": 35e-6},
       "rsil": {"sheet": 7.0, "widen_um": 0.01 + 0.01, "rzspec": 4.5e-6}}

tech = load_tech()


def kit_ohm(model, w, l, count):
    """The kit's R = sheet·l/(w + widening) + 2·rzspec/w of one body, over count bodies in parallel."""
    kit = KIT[model]
    return (kit["sheet"] * l / (w + kit["widen_um"]) + 2 * kit["rzspec"] / (w * 1e-6)) / count


def groups():
    """Every resistor group of da4's schematic as (where, model, w, l, count)."""
    found = []
    for where, parts in json.loads(SIZING.read_text())["resistors"].items():
        for model, w, l, count in parts:
            found.append((where, model, w, l, count))
    if not found:
        raise ValueError(f"{SIZING} lists no resistors")
    return found


def shapes(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# LIMITS
@pytest.mark.parametrize("model", ["rppd", "rsil"])
@pytest.mark.parametrize("change, message", [
    ({"w": "0.495u"}, "w 0.495u is outside 0.5 to 1000 um"),
    ({"w": "1000.005u"}, "outside 0.5 to 1000 um"),
    ({"l": "0.495u"}, "l 0.495u is outside 0.5 to 1000 um"),
    ({"l": "1000.005u"}, "outside 0.5 to 1000 um"),
    ({"count": 0}, "count 0 is not a body count"),
])
def test_group_past_a_limit_is_refused(model, change, message):
    with pytest.raises(ValueError, match=message):
        resistor(**{"model": model, "w": "1u", "l": "1u", "count": 1, **change})


@pytest.mark.parametrize("model", ["rppd", "rsil"])
@pytest.mark.parametrize("change", [{"w": "0.5u"}, {"w": "1000u"}, {"l": "0.5u"}, {"l": "1000u"}, {"count": 1}])
def test_group_at_a_limit_is_drawn(model, change):
    cell = resistor(**{"model": model, "w": "1u", "l": "1u", "count": 1, **change})
    assert len(cell.info["bodies"]) == len(cell.circuit.devices) == change.get("count", 1)


@pytest.mark.parametrize("change, message", [
    ({"w": "3q"}, "w '3q' is not a length"),
    ({"l": ""}, "l '' is not a length"),
    ({"w": "3.0025u"}, "off the 5 nm grid"),
    ({"count": "two"}, "count 'two' is not a whole number"),
    ({"count": 1.5}, "count 1.5 is not a whole number"),
    ({"model": "rhigh"}, "unknown resistor 'rhigh'"),
])
def test_garbled_group_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        resistor(**{"model": "rppd", "w": "3u", "l": "2.045u", "count": 4, **change})


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="nokit"):
        resistor("rppd", "3u", "2.045u", 4, kit="nokit")


# DRAWN BODIES
@pytest.mark.parametrize("model, w, l, count", [("rppd", 3.0, 2.045, 4), ("rsil", 4.0, 5.37, 1)])
def test_bodies_read_back_from_the_gds(model, w, l, count, tmp_path):
    cell = resistor(model, length_text(w), length_text(l), count)
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    bodies = shapes(path, "PolyRes")
    heads = shapes(path, "GatPoly")
    assert bodies.count() == count
    for body in bodies.each():
        box = body.bbox()
        assert (box.width() * DBU, box.height() * DBU) == pytest.approx((w, l))

        # w is the edge that a head shares, as the kit's LVS deck measures it
        shared = db.Edges(body).merged() & heads.edges()
        assert shared.length() * DBU == pytest.approx(2 * w)

    # EXTBlock over bodies and heads, SalBlock on rppd alone, RES on rsil alone
    assert ((bodies + heads) - shapes(path, "EXTBlock")).is_empty()
    assert (bodies - shapes(path, "SalBlock")).is_empty() == (model == "rppd")
    assert (bodies - shapes(path, "RES")).is_empty() == (model == "rsil")


def test_netlist_is_written_as_the_schematic_writes_it():
    cell = resistor("rppd", "3u", "2.045u", 4)
    schematic = Circuit("schematic", ["PLUS", "MINUS", "VSS"])
    _add_resistor(schematic, Resistor("rppd", 3.0, 2.045, 4), "PLUS", "MINUS")
    assert cell.circuit.ports == ["PLUS", "MINUS", "VSS"]
    assert [device.line() for device in cell.circuit.devices] == [device.line() for device in schematic.devices]
    assert " m=" not in cell.netlist()


# RESISTANCE AT TT
def test_groups_against_the_kit_sizing_and_ngspice(tmp_path):
    root = simulation_root()
    parts = groups()
    cells = [resistor(model, length_text(w), length_text(l), count) for _, model, w, l, count in parts]
    lines = ["da4 resistor groups at tt", f".lib {root / 'libs.tech/ngspice/models/cornerRES.lib'} res_typ",
             ".temp 27", ""]
    lines += [cell.netlist() for cell in {cell.name: cell for cell in cells}.values()]
    for k, cell in enumerate(cells):
        lines += [f"V{k} plus{k} 0 dc 10m", f"X{k} plus{k} 0 0 {cell.name}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for k in range(len(cells)):
        lines += [f"let r{k} = 0.01 / (-i(v{k}))", f"echo r{k} = $&r{k}"]
    lines += [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(spiceinit(root))
    output = run_ngspice("\n".join(lines) + "\n", tmp_path, timeout=120)
    simulated = parse_figures(output, [f"r{k}" for k in range(len(cells))])

    for k, (where, model, w, l, count) in enumerate(parts):
        expected = kit_ohm(model, w, l, count)
        assert simulated[f"r{k}"] == pytest.approx(expected, rel=1e-3), where
        assert Resistor(model, w, l, count).ohm == pytest.approx(expected, rel=1e-2), where
