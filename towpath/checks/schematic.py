import argparse
import json
import sys
from collections import Counter
from pathlib import Path

from towpath.spice.numbers import spice_number

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/cells/da4.spice"
RECORD = ROOT / "views/da4_sizing.json"
GENERATOR = "make sizing (python -m towpath.sizing size)"
CELL = "da4"
BIAS = "da4_bias"
GROUND = "VSS"


class SchematicError(RuntimeError):
    pass


# READING THE NETLIST
def subcircuits(text):
    """{name: (ports, [(model, nodes, params)])} of every .subckt in a netlist written by towpath."""
    found, current = {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise SchematicError(f"line {number}: {line!r} opens a subcircuit where none can start")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"line {number}: .ends with no .subckt")
            current = None
        elif keyword.startswith("x") and current is not None:
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            if first < 4 or any("=" not in word for word in words[first:]):
                raise SchematicError(f"line {number}: can't read {line!r}")
            params = dict(word.split("=", 1) for word in words[first:])
            found[current][1].append((words[first - 1], tuple(words[1:first - 1]), params))
        else:
            raise SchematicError(f"line {number}: can't read {line!r}")
    if current is not None:
        raise SchematicError(f"the subcircuit {current} has no .ends")
    if CELL not in found:
        raise SchematicError(f"the netlist holds no .subckt {CELL}")
    return found


def _um(text):
    return round(spice_number(text, "m", -6), 4)


def cell_fingers(circuits):
    """The fingers that drive the drain of each gain cell of da4, in the order of its cells."""
    fingers = []
    for model, nodes, _ in circuits[CELL][1]:
        if model not in circuits or model == BIAS or len(nodes) != 3:
            continue
        ports, devices = circuits[model]
        gate = ports[1]
        fingers.append(sum(int(params.get("ng", 1)) for kind, pins, params in devices
                           if kind.startswith("sg13_") and pins[1] == gate and pins[0] != pins[2]))
    return fingers


def terminations(circuits):
    """Each bisected-T's C1 (the MIM across its spiral) and C2 (a MIM from its line-side node to ground), as
    {outer node: {"c1": [w, l, count], "c2": [[w, l, count], ...]}}. The line side is the node that another
    spiral also reaches."""
    devices = circuits[CELL][1]
    spirals = [nodes[:2] for model, nodes, _ in devices if model == "inductor2"]
    reach = Counter(node for pair in spirals for node in pair)
    mims = [(nodes[:2], params) for model, nodes, params in devices if model == "cap_rfcmim"]
    found = {}
    for a, b in spirals:
        if reach[a] > 1 and reach[b] > 1:
            continue
        inner, outer = (a, b) if reach[a] > 1 else (b, a)
        across = Counter((_um(p["w"]), _um(p["l"])) for pins, p in mims if set(pins) == {inner, outer})
        shunt = Counter((_um(p["w"]), _um(p["l"])) for pins, p in mims if set(pins) == {inner, GROUND})
        found[outer] = {"c1": sorted([*size, count] for size, count in across.items()),
                        "c2": sorted([*size, count] for size, count in shunt.items())}
    return found


def bias_devices(circuits):
    """The bias generator's devices as sorted lines of model, nodes and sizes."""
    if BIAS not in circuits:
        raise SchematicError(f"the netlist holds no .subckt {BIAS}")
    return sorted(" ".join([model, *nodes, *(f"{k}={v}" for k, v in sorted(params.items()))])
                  for model, nodes, params in circuits[BIAS][1])


def record(text):
    """What the check holds: the cells' fingers, the bisected-T MIMs and the bias generator's devices."""
    circuits = subcircuits(text)
    return {"cell_fingers": cell_fingers(circuits), "terminations": terminations(circuits),
            "bias": bias_devices(circuits)}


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
    missing = sorted((Counter(expected["bias"]) - Counter(found["bias"])).elements())
    extra = sorted((Counter(found["bias"]) - Counter(expected["bias"])).elements())
    if missing or extra:
        problems.append("the bias generator lacks " + ("; ".join(missing) or "nothing") + " and adds "
                        + ("; ".join(extra) or "nothing"))
    return problems


def read_record(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path} is missing: {GENERATOR} writes it")
    try:
        data = json.loads(path.read_text())
        return {key: data[key] for key in ("cell_fingers", "terminations", "bias")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SchematicError(f"{path} can't be read: {error}") from None


def write_record(text, path=RECORD):
    data = {"generated_by": f"{GENERATOR}, from the schematic it writes; edit towpath/sizing/, not this file",
            **record(text)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.checks.schematic",
                                     description="hold da4's schematic to the sizing's record of its cells, "
                                                 "bisected-T sections and bias generator")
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
          f"{len(found['bias'])} bias devices")
    for problem in problems:
        print(f"check-schematic: {problem}")
    print("check-schematic: " + ("fail" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
