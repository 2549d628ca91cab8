from towpath.spiral_model.library import lib_factors
from towpath.spiral_model.lumped import model
from towpath.spiral_model.stack import load_stack


def extracted_spice(cell, kit="ihp-sg13g2"):
    """The netlist that sign-off simulates for a spiral cell: the model with its own substrate network
    switched off, and that network written out as elements at each lead."""
    spiral = cell.info["spiral"]
    half = model(spiral, load_stack(kit), lib_factors()).half
    device = cell.circuit.devices[0]
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    lines = [
        f"* {cell.name} extracted, written by towpath from models/inductor2.lib",
        "* Coupling between the spiral and its neighbours is not in this netlist.",
        f".subckt {cell.name} {' '.join(cell.circuit.ports)}",
        f"X{device.name} {' '.join(device.nodes)} inductor2 {params} csub=0",
    ]
    ground = device.nodes[2]
    for node in device.nodes[:2]:
        lines += [
            f"Cox_{node} {node} ox_{node} {half.c_ox:.6g}",
            f"Repi_{node} ox_{node} epi_{node} {half.r_epi:.6g}",
            f"Cepi_{node} ox_{node} epi_{node} {half.c_epi:.6g}",
            f"Rbulk_{node} epi_{node} {ground} {half.r_bulk:.6g}",
            f"Cbulk_{node} epi_{node} {ground} {half.c_bulk:.6g}",
        ]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
