from pathlib import Path

from towpath.netlist import length_text
from towpath.primitives.mim import mim_array, mim_plate
from towpath.primitives.pair import pair
from towpath.primitives.resistor import resistor
from towpath.primitives.spiral import spiral

ROOT = Path(__file__).resolve().parents[1]
CHOICE = ROOT / "views/da4_choice.json"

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


# DA4'S PASSIVES, AT THE VALUES OF THE COMMITTED RECORD OF THE SIZING'S CHOICE
def _design():
    from towpath.sizing.amplifier import design_from_choice

    return design_from_choice(CHOICE)


def _mim(part, name, kit):
    if part is None:
        raise ValueError(f"{name}: the sizing draws no MIM there")
    if part.count == 1:
        return mim_plate(length_text(part.w), length_text(part.l), name=name, kit=kit)
    return mim_array(length_text(part.w), length_text(part.l), part.count, name=name, kit=kit)


def _resistor(part, name, kit):
    return resistor(part.model, length_text(part.w), length_text(part.l), part.count, name=name, kit=kit)


def c1(kit="ihp-sg13g2"):
    """The drain line's bisected-T C1. The gate line's is under the smallest plate and is not drawn."""
    return _mim(_design().drain.c1, "c1", kit)


def c2(kit="ihp-sg13g2"):
    """The drain line's bisected-T C2. The gate line's end node takes the place of its C2."""
    return _mim(_design().drain.nodes[0].c2, "c2", kit)


def padding(kit="ihp-sg13g2"):
    """The MIM that brings an inner drain node to the section's C."""
    return _mim(_design().drain.nodes[1].padding, "padding", kit)


def cg(kit="ihp-sg13g2"):
    return _mim(_design().cg, "cg", kit)


def rg(kit="ihp-sg13g2"):
    return _resistor(_design().rg, "rg", kit)


def rd(kit="ihp-sg13g2"):
    return _resistor(_design().rd, "rd", kit)


def stabiliser(kit="ihp-sg13g2"):
    """The rppd across each gate-line spiral."""
    return _resistor(_design().line_loss, "stabiliser", kit)


def feed(kit="ihp-sg13g2"):
    """The rppd that feeds the gate bias to the Rg-Cg junction."""
    return _resistor(_design().feed, "feed", kit)


def _section(line, name, kit):
    from towpath.primitives.termination import termination

    return termination(line.term_spiral, line.c1, line.nodes[0].c2, name, kit)


def tg(kit="ihp-sg13g2"):
    """The gate line's bisected-T section, at both ends of the line."""
    return _section(_design().gate, "tg", kit)


def td(kit="ihp-sg13g2"):
    """The drain line's bisected-T section, at both ends of the line."""
    return _section(_design().drain, "td", kit)


def decoupling(kit="ihp-sg13g2"):
    """The damped MOS decoupling of VDD, at the sizing's devices and damping."""
    from towpath.primitives.decap import decap
    from towpath.sizing.amplifier import decap_sizes

    return decap(decap_sizes(kit), name="decoupling", kit=kit)


CELLS = {"gain_cell": gain_cell, "pair_example": pair_example, "lg": lg, "c1": c1, "c2": c2, "padding": padding,
         "cg": cg, "rg": rg, "rd": rd, "stabiliser": stabiliser, "feed": feed, "decoupling": decoupling, "tg": tg,
         "td": td}

# Each passive cell's kind and the groups of the sizing's record that it stands for, for make check-passives
PASSIVES = {"c1": ("plates", ("d1 dt", "d4 RFOUT")), "c2": ("plates", ("d1 VSS", "d4 VSS")),
            "padding": ("plates", ("d2 VSS", "d3 VSS")), "cg": ("plates", ("gc VSS",)),
            "rg": ("resistor", ("gt gc",)), "rd": ("resistor", ("VDD dt",)),
            "stabiliser": ("resistor", ("g1 g2", "g2 g3", "g3 g4")), "feed": ("resistor", ("bias gc",)),
            "decoupling": ("decoupling", ("da4_decap",))}

# Each termination section and the outer nodes of the sizing's record that it stands for, for make
# check-terminations
SECTIONS = {"tg": ("RFIN", "gt"), "td": ("dt", "RFOUT")}
