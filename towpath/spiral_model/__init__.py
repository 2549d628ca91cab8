from towpath.spiral_model.capacitance import (Substrate, area_per_um2, coupling_per_um, fringe_per_um,
                                              oxide_capacitance, ring_spreading, strip_spreading, substrate)
from towpath.spiral_model.extracted import extracted_spice
from towpath.spiral_model.geometry import (D_UM, OCTAGON, S_UM, TURNS, W_UM, Spiral, SpiralError, check_spiral,
                                           crossover_length)
from towpath.spiral_model.inductance import (AGM_STEPS, GMD_FACTOR, MAX_TURNS, circle_terms, closed_inductance,
                                             elliptic_ke, filament_inductance, filament_mutual, fit_factors, fit_grid,
                                             loop_mutual, loop_self, mutual, octagon, ring_radius)
from towpath.spiral_model.lead import Lead
from towpath.spiral_model.library import GENERATOR, LIB, ROOT, lib_factors, lib_text, write_lib
from towpath.spiral_model.lumped import Model, model, single_ended_q
from towpath.spiral_model.resistance import (LADDER_LAYERS, LADDER_RATIO, TOPVIA2, TV2_INSIDE, TV2_SIZE, TV2_SPACE,
                                             ladder_elements, ladder_fractions, ladder_impedance,
                                             ladder_internal_inductance, slab_impedance, topvia2_count,
                                             topvia2_per_side)
from towpath.spiral_model.stack import EPS0, ITF, METALS, MU0, STACK, Stack, load_stack, read_itf
from towpath.spiral_model.synthesis import D_STEP, candidates, synthesise

__all__ = [
    "AGM_STEPS", "D_STEP", "D_UM", "EPS0", "GENERATOR", "GMD_FACTOR", "ITF", "LADDER_LAYERS", "LADDER_RATIO", "LIB",
    "MAX_TURNS", "METALS", "MU0", "OCTAGON", "ROOT", "STACK", "S_UM", "TOPVIA2", "TURNS", "TV2_INSIDE", "TV2_SIZE",
    "TV2_SPACE", "W_UM", "Lead",
    "Model", "Spiral", "SpiralError", "Stack", "Substrate", "area_per_um2", "candidates", "check_spiral",
    "circle_terms", "closed_inductance", "coupling_per_um", "crossover_length", "elliptic_ke", "extracted_spice",
    "filament_inductance", "filament_mutual", "fit_factors", "fit_grid", "fringe_per_um", "ladder_elements",
    "ladder_fractions", "ladder_impedance", "ladder_internal_inductance", "lib_factors", "lib_text", "load_stack",
    "loop_mutual", "loop_self", "model", "mutual", "octagon", "oxide_capacitance", "read_itf", "ring_radius",
    "ring_spreading", "single_ended_q", "slab_impedance", "strip_spreading", "substrate", "synthesise",
    "topvia2_count", "topvia2_per_side", "write_lib",
]
