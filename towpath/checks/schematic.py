import argparse
import json
import sys
from collections import Counter
from pathlib import Path

from towpath.sizing.record import GENERATOR, KEYS, RECORD, ROOT, SchematicError, record

NETLIST = ROOT / "build/cells/da4.spice"


# THE COMPARISON
def differences(found, expected):
    """Every way in which a netlist's record departs from the sizing's, as sentences."""
    problems = []
    if found["cell_fingers"] != expected["cell_fingers"]:
        problems.append(f"the gain cells have {found['cell_fingers']} fingers, where the sizing has "
                        f"{expected['cell_fingers']}")
    for node in sorted(set(found["terminations"]) | set(expected["terminations"])):
        have, want = found["terminations"].get(node), expected["terminations"].get(node)
        if have != want:
            problems.append(f"the bisected-T at {node} has C1 {have and have['c1']} and C2 {have and have['c2']} "
                            f"(w, l, count), where the sizing has C1 {want and want['c1']} and C2 "
                            f"{want and want['c2']}")
    for key, sentence in GROUPS.items():
        for nodes in sorted(set(found[key]) | set(expected[key])):
            have, want = found[key].get(nodes), expected[key].get(nodes)
            if have != want:
                problems.append(sentence(_between(nodes), have, want))
    missing = sorted((Counter(expected["bias"]) - Counter(found["bias"])).elements())
    extra = sorted((Counter(found["bias"]) - Counter(expected["bias"])).elements())
    if missing or extra:
        problems.append("the bias generator lacks " + ("; ".join(missing) or "nothing") + " and adds "
                        + ("; ".join(extra) or "nothing"))
    return problems


# Each group of the record that is compared by its nodes, and the sentence for a difference
GROUPS = {
    "cell_finger_um": lambda nodes, have, want: (f"the gain cell on {nodes} has fingers of {_widths(have)}, where the "
                                                  f"sizing has {_widths(want)}"),
    "spirals": lambda nodes, have, want: (f"the spiral between {nodes} is {_spirals(have, 'missing')}, where the "
                                           f"sizing has {_spirals(want, 'none')}"),
    "resistors": lambda nodes, have, want: (f"the resistor group between {nodes} has {_bodies(have)}, where the "
                                             f"sizing has {_bodies(want)}"),
    "capacitors": lambda nodes, have, want: (f"the cap_rfcmim group between {nodes} has {_plates(have)}, where the "
                                              f"sizing has {_plates(want)}"),
    "decoupling": lambda nodes, have, want: (f"the decoupling's devices on gate and source {nodes} are "
                                              f"{_devices(have)}, where the sizing has {_devices(want)}"),
}


def _between(nodes):
    """'g3 g4' as 'g3 and g4', and 'VDD damped in da4_decap' as 'VDD and damped in da4_decap'."""
    a, b, *rest = nodes.split()
    return " ".join([f"{a} and {b}", *rest])


def _um(value):
    return f"{value:.10g}u"


def _widths(widths):
    return " and ".join(f"{width:.10g} um" for width in widths) if widths else "no width"


def _spirals(sizes, empty):
    if not sizes:
        return empty
    return " and ".join(f"w={_um(size['w'])} s={_um(size['s'])} d={_um(size['d'])} nr_r={size['nr_r']}"
                        for size in sizes)


def _bodies(bodies):
    if not bodies:
        return "no body"
    return " and ".join(f"{count} {model} bod{'y' if count == 1 else 'ies'} of w={_um(w)} l={_um(l)}"
                        for model, w, l, count in bodies)


def _plates(plates):
    if not plates:
        return "no plate"
    return " and ".join(f"{count} plate{'' if count == 1 else 's'} of {w:.10g} x {l:.10g} um" for w, l, count in plates)


def _devices(devices):
    if not devices:
        return "none"
    return " and ".join(f"{count} {model} of {fingers} fingers of {w:.10g} x {l:.10g} um"
                        for model, w, l, fingers, count in devices)


def read_record(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path} is missing: {GENERATOR} writes it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SchematicError(f"{path} can't be read: {error}") from None
    if not isinstance(data, dict):
        raise SchematicError(f"{path} can't be read: it holds no object")
    absent = [key for key in KEYS if key not in data]
    if absent:
        raise SchematicError(f"{path} can't be read: it lacks {', '.join(absent)}, so {GENERATOR} must write it "
                             "again")
    kinds = {"cell_fingers": list, "cell_finger_um": dict, "terminations": dict, "spirals": dict, "resistors": dict,
             "capacitors": dict, "decoupling": dict, "bias": list}
    wrong = [key for key in KEYS if not isinstance(data[key], kinds[key])]
    if wrong:
        raise SchematicError(f"{path} can't be read: {', '.join(wrong)} is not of its form")
    return {key: data[key] for key in KEYS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.checks.schematic",
                                     description="hold da4's schematic to the sizing's record of its cells, "
                                                 "bisected-T sections, spirals, resistors and bias generator")
    parser.add_argument("--netlist", default=str(NETLIST), help="da4's schematic (default build/cells/da4.spice)")
    parser.add_argument("--record", default=str(RECORD), help="the sizing's record (default views/da4_sizing.json)")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise SchematicError(f"{netlist} is missing: make cells")
        found, expected = record(netlist.read_text()), read_record(args.record)
    except SchematicError as error:
        print(f"check-schematic: can't run, {error}", file=sys.stderr)
        return 2
    problems = differences(found, expected)
    print(f"cells {found['cell_fingers']} fingers, {len(found['terminations'])} bisected-T sections, "
          f"{sum(map(len, found['spirals'].values()))} spirals, {len(found['resistors'])} resistor groups, "
          f"{len(found['bias'])} bias devices")
    for problem in problems:
        print(f"check-schematic: {problem}")
    print("check-schematic: " + ("fail" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
