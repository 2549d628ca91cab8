import math
from dataclasses import dataclass

import numpy as np

from towpath.spiral_model.capacitance import (Substrate, area_per_um2, coupling_per_um, oxide_capacitance,
                                              ring_spreading, substrate)
from towpath.spiral_model.geometry import OCTAGON, Spiral, crossover_length
from towpath.spiral_model.inductance import closed_inductance
from towpath.spiral_model.resistance import (ladder_elements, ladder_impedance, ladder_internal_inductance,
                                             topvia2_count)
from towpath.spiral_model.stack import STACK, T0_C, temperature_factor


@dataclass(frozen=True)
class Model:
    spiral: Spiral
    l_series: float  # partial inductance less the ladder's own internal inductance
    ladder_r: tuple
    ladder_l: tuple
    r_extra: float  # crossovers and their vias
    c_turns: float  # between LA and LB
    half: Substrate  # at each of LA and LB

    @property
    def r_dc(self):
        return 1 / sum(1 / r for r in self.ladder_r) + self.r_extra

    def series_impedance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return ladder_impedance(self.ladder_r, self.ladder_l, frequency) + self.r_extra + 1j * omega * self.l_series

    def y_matrix(self, frequency):
        """The two-port admittance between LA and LB with the substrate node grounded."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2 * math.pi * frequency
        through = 1 / self.series_impedance(frequency) + 1j * omega * self.c_turns
        shunt = self.half.admittance(frequency)
        y = np.empty((len(frequency), 2, 2), complex)
        y[:, 0, 0] = y[:, 1, 1] = through + shunt
        y[:, 0, 1] = y[:, 1, 0] = -through
        return y


def model(spiral, stack, factors, temperature_c=T0_C, rser=1.0, rscale=1.0, lext=0.0):
    """The lumped spiral at a temperature. rser scales the metals' resistivity (the skin ladder's resistors
    and the crossovers), so its raise falls with frequency. rscale scales the whole series impedance of the
    ladder and the crossovers, a raise that holds at every frequency, with the DC inductance kept. lext (H)
    is the series inductance of the leads and traces outside the IND outline."""
    thickness = stack.thickness_um["TopMetal2"]
    height = STACK["height_um"]["TopMetal2"]
    length = spiral.track_um

    # SERIES BRANCH
    resistance = rser * stack.sheet_at("TopMetal2", temperature_c) * length / spiral.w
    ladder_r, ladder_l = ladder_elements(resistance, length, spiral.w, thickness)
    ladder_r = [rscale * r for r in ladder_r]
    ladder_l = [rscale * inductor for inductor in ladder_l]
    l_series = (closed_inductance(spiral, thickness, factors) - ladder_internal_inductance(ladder_r, ladder_l)
                + lext)
    crossings = spiral.turns - 1
    bridge = crossover_length(spiral)
    r_extra = rscale * rser * crossings * (
        (stack.sheet_at("TopMetal1", temperature_c) - stack.sheet_at("TopMetal2", temperature_c)) * bridge / spiral.w
        + 2 * stack.topvia2_ohm * temperature_factor("TopMetal1", temperature_c) / topvia2_count(spiral.w))

    # TURN TO TURN AND CROSSOVER
    # Neighbouring turns, and the tracks at a crossover, differ by about one turn's share of the voltage.
    share = 1 / spiral.turns
    gaps = sum(OCTAGON * (spiral.d + 2 * (k + 1) * spiral.w + (2 * k + 1) * spiral.s) for k in range(crossings))
    c_side = coupling_per_um(spiral.w, thickness, height, spiral.s) * gaps
    gap_tm1 = height - STACK["height_um"]["TopMetal1"] - stack.thickness_um["TopMetal1"]
    c_cross = crossings * area_per_um2(gap_tm1) * math.sqrt(2) * spiral.w**2
    c_turns = (c_side + c_cross) * share**2

    # OXIDE AND SUBSTRATE, HALF AT EACH LEAD
    c_ox = sum(oxide_capacitance(spiral, thickness))
    band = (spiral.outer - spiral.d) / 2
    geometric = ring_spreading((spiral.outer + spiral.d) / 2, band, spiral.outer)
    half = substrate(c_ox / 2, length * spiral.w / 2, geometric / 2)
    return Model(spiral, l_series, tuple(ladder_r), tuple(ladder_l), r_extra, c_turns, half)


def single_ended_q(lumped, frequency):
    z11 = 1 / lumped.y_matrix(frequency)[0, 0, 0]
    return float(z11.imag / z11.real)
