import klayout.db as db
import pytest

from towpath.cell import new_layout
from towpath.primitives.via import cut_array, cut_boxes
from towpath.tech import CUT_RULES, KIT_RULES, Cut, cut_line, cut_rule
from towpath.spiral_model import topvia2_per_side
from towpath.tech import load_tech

tech = load_tech()


@pytest.mark.parametrize("cut", sorted(KIT_RULES))
def test_cut_table_holds_the_kit_values(cut):
    assert CUT_RULES[cut] == cut_rule(tech, cut)


def test_unknown_cut_fails():
    with pytest.raises(ValueError, match="unknown cut"):
        cut_rule(tech, "Via9")


def test_cuts_are_centred_with_the_margin_kept():
    count, offset = cut_line(1.0, Cut(0.2, 0.2, 0.1))
    assert count == 2
    assert offset == pytest.approx(0.2)
    assert cut_line(1.0, Cut(0.2, 0.2, 0.1), most=1) == (1, pytest.approx(0.4))


def test_no_cut_fits_in_a_narrow_box():
    assert cut_boxes((0, 0, 0.2, 5), cut_rule(tech, "Cont"), tech.snap) == []
    layout = new_layout("via_test")
    with pytest.raises(ValueError, match="does not fit"):
        cut_array(layout.cell("via_test"), tech, "Via1", (0, 0, 0.2, 5))


@pytest.mark.parametrize("width", [2.0, 2.9, 2.96, 8.0, 30.0])
def test_model_counts_the_topvia2_cuts_drawn(width):
    drawn = cut_boxes((0, 0, width, width), cut_rule(tech, "TopVia2"), tech.snap)
    assert len(drawn) == topvia2_per_side(width) ** 2
    assert all(isinstance(box, tuple) and box[2] > box[0] for box in drawn)


def test_cut_array_draws_on_the_cut_layer():
    layout = new_layout("via_test")
    cell = layout.cell("via_test")
    assert cut_array(cell, tech, "Via1", (0, 0, 1.0, 1.0)) == 4
    layer = layout.layer(*tech.layer("Via1"))
    assert db.Region(cell.begin_shapes_rec(layer)).count() == 4
