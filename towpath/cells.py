from towpath.primitives.pair import pair
from towpath.primitives.spiral import spiral

GAIN_CELL = {"dev": "sg13_lv_nmos", "w": "4.5u", "l": "0.13u", "nf": 20, "dummies": 2, "ring": "p+"}
PAIR_EXAMPLE = {"dev": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "nf": 8, "dummies": 2, "ring": "p+"}


def gain_cell(kit="ihp-sg13g2"):
    """The common-source gain cell of da4, two joined halves of 90 um."""
    nets = {"DA": "D", "DB": "D", "GA": "G", "GB": "G", "S": "VSS", "B": "VSS"}
    return pair(**GAIN_CELL, name="gain_cell", nets=nets, kit=kit)


def pair_example(kit="ihp-sg13g2"):
    return pair(**PAIR_EXAMPLE, name="pair_example", kit=kit)


def lg(kit="ihp-sg13g2"):
    """The 0.80 nH spiral of da4's lines."""
    return spiral(L="0.8n", metal="TopMetal2", w="8u", s="2.5u", name="lg", kit=kit)


CELLS = {"gain_cell": gain_cell, "pair_example": pair_example, "lg": lg}
