from towpath.cell import Cell, Pin
from towpath.primitives.pair import pair
from towpath.primitives.spiral import spiral
from towpath.sizing.amplifier import da
from towpath.tech import TechError, load_tech

__all__ = ["Cell", "Pin", "TechError", "da", "load_tech", "pair", "spiral"]
