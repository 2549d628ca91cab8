from towpath.cell import Cell, Pin
from towpath.primitives.pair import pair
from towpath.primitives.spiral import spiral
from towpath.tech import TechError, load_tech

__all__ = ["Cell", "Pin", "TechError", "load_tech", "pair", "spiral"]
