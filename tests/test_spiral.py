import re
import time

import klayout.db as db
import pytest

from towpath import spiral
from towpath.cli import main
from towpath.primitives.spiral import reach, spiral_cell
from towpath.spiral_model import Spiral, SpiralError
from towpath.tech import load_tech

tech = load_tech()
GRID_DBU = round(tech.grid / 0.001)


def region(cell, name, purpose="drawing"):
    index = cell.layout.find_layer(*tech.layer(name, purpose))
    return db.Region(cell.top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


@pytest.fixture(scope="module", params=[1, 2, 3])
def drawn(request):
    return spiral_cell(Spiral(8.0, 2.5, 120.0, request.param), name=f"turns{request.param}")


def test_vertices_on_grid_and_slants_at_45_degrees(drawn):
    for layer in ("TopMetal2", "TopMetal1", "IND"):
        for polygon in region(drawn, layer).each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            assert all(p.x % GRID_DBU == 0 and p.y % GRID_DBU == 0 for p in points), layer
            for edge in polygon.each_edge():
                dx, dy = abs(edge.dx()), abs(edge.dy())
                assert dx == 0 or dy == 0 or dx == dy, (layer, edge)


def test_ring_count_equals_nr_r(drawn):
    inside = region(drawn, "TopMetal2") & region(drawn, "IND")
    assert inside.count() == drawn.info["spiral"].turns
    assert drawn.circuit.devices[0].params["nr_r"] == drawn.info["spiral"].turns


def test_inner_diameter_is_d(drawn):
    # the turns cut by the line y = 0; the innermost edges stand at x = -d/2 and +d/2
    axis = db.Region(db.Box(-10**6, -1, 10**6, 1))
    pieces = sorted((piece.bbox().left, piece.bbox().right) for piece in (region(drawn, "TopMetal2") & axis).each())
    inner_left = max(right for left, right in pieces if right <= 0)
    inner_right = min(left for left, right in pieces if left >= 0)
    assert (inner_right - inner_left) * 0.001 == pytest.approx(drawn.info["spiral"].d, abs=0.001)


def test_leads_run_out_of_the_ind_core(drawn):
    ind = region(drawn, "IND")
    for name in ("LA", "LB"):
        pin = drawn.pin(name)
        box = db.Region(db.Box(round(pin.box.left * 1000), round(pin.box.bottom * 1000),
                               round(pin.box.right * 1000), round(pin.box.top * 1000)))
        assert (box & ind).is_empty()
        assert not (box & region(drawn, "TopMetal2")).is_empty()
    assert drawn.pin("LA").box.center().x < 0 < drawn.pin("LB").box.center().x
    assert drawn.pin("LA").box.center().y == drawn.pin("LB").box.center().y


def test_markers_for_the_kit_deck(drawn):
    texts = {shape.text.string for shape in drawn.top.shapes(drawn.layout.layer(*tech.layer("IND", "text"))).each()}
    assert texts == {"LA", "LB"}
    marker = [shape.text.string for shape in drawn.top.shapes(drawn.layout.layer(*tech.layer("TEXT"))).each()]
    assert marker == ["inductor2"]
    assert region(drawn, "IND", "pin").count() == 2


def test_netlist_and_drawing_share_one_geometry(drawn):
    found = drawn.info["spiral"]
    device = drawn.circuit.devices[0]
    assert device.model == "inductor2" and device.nodes == ("LA", "LB", "VSS")
    assert device.params == {"w": "8u", "s": "2.5u", "d": f"{found.d:g}u", "nr_r": found.turns}
    assert drawn.info["geometry"].spiral is found


def test_call_and_command_agree(tmp_path):
    assert main(["spiral", "--L", "0.8n", "--metal", "TopMetal2", "--out", str(tmp_path / "cells" / "lg.gds")]) == 0
    cell = spiral(L="0.8n", metal="TopMetal2", name="lg")
    written = db.Layout()
    written.read(str(tmp_path / "cells" / "lg.gds"))
    assert written.top_cell().name == "lg"
    for layer in ("TopMetal2", "TopMetal1", "TopVia2"):
        read = db.Region(written.top_cell().begin_shapes_rec(written.layer(*tech.layer(layer))))
        assert (read ^ region(cell, layer)).is_empty(), layer
    assert (tmp_path / "cells" / "lg.spice").read_text() == cell.netlist()
    assert (tmp_path / "cells" / "lg_extracted.spice").read_text() == cell.info["extracted"](cell)


@pytest.mark.parametrize("options, message", [
    (["--L", "80n"], "outside .* nH"),
    (["--L", "0.8n", "--w", "1.99u"], "TM2.a"),
    (["--L", "0.8n", "--s", "1.99u"], "TM2.b"),
    (["--L", "0.8n", "--kit", "nokit"], "unknown kit"),
    (["--L", "0.8n", "--metal", "Metal5"], "TopMetal2"),
    (["--L", "fast"], "not a value"),
])
def test_bad_input_writes_nothing(tmp_path, capsys, options, message):
    out = tmp_path / "cells"
    assert main(["spiral", *options, "--out", str(out / "x.gds")]) == 2
    assert not out.exists()
    assert re.search(message, capsys.readouterr().err)


# SIZES AGAINST THE RANGE
LOW, HIGH = reach(8.0, 2.5)[0][0], reach(8.0, 2.5)[-1][1]


@pytest.mark.parametrize("options, message", [
    (["--w", "1.995u"], r"w 1\.995u is outside 2 to 30 um"),
    (["--w", "30.005u"], r"w 30\.005u is outside 2 to 30 um"),
    (["--w", "2"], r"w 2 m is outside 2 to 30 um"),
    (["--s", "1.995u"], r"s 1\.995u is outside 2 to 10 um"),
    (["--s", "10.005u"], r"s 10\.005u is outside 2 to 10 um"),
    (["--L", f"{LOW * 0.999e12:.6g}p"], rf"is outside {LOW * 1e9:.4g} to {HIGH * 1e9:.4g} nH"),
    (["--L", f"{HIGH * 1.001e12:.6g}p"], rf"is outside {LOW * 1e9:.4g} to {HIGH * 1e9:.4g} nH"),
    (["--L", "2"], r"L 2 H is outside"),
    *[(["--w", value], "not a length") for value in ("2x", "", "nan")],
    *[(["--s", value], "not a length") for value in ("2x", "", "nan")],
    *[(["--L", value], "not a value") for value in ("2x", "", "nan")],
    (["--L", "1e400"], "not a finite value"),
])
def test_size_out_of_range_fails_at_once(tmp_path, capsys, options, message):
    out = tmp_path / "cells"
    given = {"--L": "0.8n", **dict(zip(options[::2], options[1::2]))}
    start = time.monotonic()
    assert main(["spiral", *[word for option in given.items() for word in option], "--out", str(out / "x.gds")]) == 2
    assert time.monotonic() - start < 1.0
    assert not out.exists()
    assert re.search(message, capsys.readouterr().err)


def test_inductance_between_two_reaches_names_both():
    spans = reach(30.0, 10.0)
    assert len(spans) > 1 and all(high < low for (_, high), (low, _) in zip(spans, spans[1:]))
    between = (spans[0][1] + spans[1][0]) / 2
    with pytest.raises(SpiralError, match=f"{spans[0][1] * 1e9:.4g}, {spans[1][0] * 1e9:.4g} to "):
        spiral(L=between, w="30u", s="10u")


@pytest.mark.parametrize("inductance", [LOW, HIGH])
def test_inductance_at_the_ends_of_the_reach_is_drawn(inductance):
    cell = spiral(L=inductance)
    assert cell.info["spiral"].turns in (1, 6)


# CELL NAMES AND PINS
@pytest.mark.parametrize("name", ["a b", "", "2nd", "inductor2"])
def test_name_that_is_not_a_spice_name_is_refused(name):
    with pytest.raises(ValueError, match="name"):
        spiral(name=name)
    with pytest.raises(ValueError, match="name"):
        spiral_cell(Spiral(8.0, 2.5, 120.0, 1), name=name)


def test_pin_boxes_are_dboxes_on_the_grid(drawn):
    assert drawn.pins
    for pin in drawn.pins:
        assert type(pin.box) is db.DBox, pin.name
        for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top):
            assert value == round(round(value / tech.grid) * tech.grid, 6), (pin.name, value)


def test_spacing_at_the_rule_is_drawn(tmp_path):
    assert main(["spiral", "--L", "0.8n", "--s", "2u", "--out", str(tmp_path / "x.gds")]) == 0
    assert (tmp_path / "x.gds").is_file()


@pytest.mark.parametrize("geometry, message", [
    (Spiral(8.0, 2.5, 120.0, 2.5), "whole"),
    (Spiral(8.0, 2.5, 40.0, 2), "crossover"),
    (Spiral(8.0, 2.5, 120.005, 2), "grid"),
])
def test_bad_geometry_is_refused(geometry, message):
    with pytest.raises(SpiralError, match=message):
        spiral_cell(geometry)
