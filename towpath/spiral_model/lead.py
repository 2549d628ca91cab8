from dataclasses import dataclass

from towpath.spiral_model.capacitance import area_per_um2, fringe_per_um, strip_spreading, substrate
from towpath.spiral_model.inductance import GMD_FACTOR, filament_mutual
from towpath.spiral_model.stack import STACK, T0_C


@dataclass(frozen=True)
class Lead:
    """A straight TopMetal1 lead beside its partner, which carries the return current."""

    length_um: float
    width_um: float
    pitch_um: float

    def elements(self, stack, temperature_c=T0_C):
        thickness = stack.thickness_um["TopMetal1"]
        height = STACK["height_um"]["TopMetal1"]
        resistance = stack.sheet_at("TopMetal1", temperature_c) * self.length_um / self.width_um
        l_self = filament_mutual(self.length_um, GMD_FACTOR * (self.width_um + thickness))
        l_loop = l_self - filament_mutual(self.length_um, self.pitch_um)
        c_ox = (area_per_um2(height) * self.length_um * self.width_um
                + 2 * fringe_per_um(thickness, height) * self.length_um)
        network = substrate(c_ox, self.length_um * self.width_um, strip_spreading(self.length_um, self.width_um))
        return resistance, l_loop, network
