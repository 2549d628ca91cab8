import json
from collections import Counter
from pathlib import Path

from towpath.spice.numbers import spice_number

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "views/da4_sizing.json"
GENERATOR = "make sizing (python -m towpath.sizing size)"
CELL = "da4"
BIAS = "da4_bias"
GROUND = "VSS"
KEYS = ("cell_fingers", "cell_finger_um", "terminations", "spirals", "resistors", "capacitors", "decoupling", "bias")
DECOUPLING = "da4_decap"
RESISTORS = ("rppd", "rsil")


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


def _length(text):
    return spice_number(text, "m", -6)


def _um(text):
    return round(_length(text), 4)


def _value(model, nodes, params, key, read=_um):
    """One parameter of a device, or a SchematicError that names the device."""
    if key not in params:
        raise SchematicError(f"the {model} on {' '.join(nodes)} has no {key}")
    try:
        return read(params[key])
    except ValueError:
        raise SchematicError(f"the {model} on {' '.join(nodes)} has {key}={params[key]}, which can't be read") from None


def _count(text):
    value = spice_number(text)
    if value != int(value) or value < 1:
        raise ValueError(text)
    return int(value)


def _fingers(kind, pins, params):
    return _value(kind, pins, params, "ng", _count) if "ng" in params else 1


def _reached(circuits):
    """da4 and every subcircuit below it but the bias generator, which the record holds whole."""
    order, waiting = [], [CELL]
    while waiting:
        name = waiting.pop(0)
        if name in order or name == BIAS:
            continue
        order.append(name)
        waiting += [model for model, _, _ in circuits[name][1] if model in circuits]
    return order


def _key(circuit, a, b):
    """A two-terminal device's place: its nodes, and the subcircuit when that is not da4."""
    return f"{a} {b}" if circuit == CELL else f"{a} {b} in {circuit}"


def _cells(circuits):
    """Each gain cell of da4 as its drain and gate nodes and the devices that drive its drain."""
    found = []
    for model, nodes, _ in circuits[CELL][1]:
        if model not in circuits or model == BIAS or len(nodes) != 3:
            continue
        ports, devices = circuits[model]
        gate = ports[1]
        driving = [(kind, pins, params) for kind, pins, params in devices
                   if kind.startswith("sg13_") and pins[1] == gate and pins[0] != pins[2]]
        found.append((f"{nodes[0]} {nodes[1]}", driving))
    return found


def cell_fingers(circuits):
    """The fingers that drive the drain of each gain cell of da4, in the order of its cells."""
    return [sum(_fingers(*device) for device in driving) for _, driving in _cells(circuits)]


def cell_finger_widths(circuits):
    """Each gain cell's finger widths in um (w/ng of the sg13_lv_nmos devices that drive its drain), by its
    drain and gate nodes."""
    found = {}
    for nodes, driving in _cells(circuits):
        widths = set(found.get(nodes, []))
        for kind, pins, params in driving:
            if kind == "sg13_lv_nmos":
                widths.add(round(_value(kind, pins, params, "w", _length) / _fingers(kind, pins, params), 4))
        found[nodes] = sorted(widths)
    return found


def terminations(circuits):
    """Each bisected-T's C1 (the MIM across its spiral) and C2 (a MIM from its line-side node to ground), as
    {outer node: {"c1": [w, l, count], "c2": [[w, l, count], ...]}}. The line side is the node that another
    spiral also reaches."""
    devices = circuits[CELL][1]
    spirals = [nodes[:2] for model, nodes, _ in devices if model == "inductor2"]
    reach = Counter(node for pair in spirals for node in pair)
    mims = [(nodes[:2], tuple(_value(model, nodes, params, key) for key in ("w", "l")))
            for model, nodes, params in devices if model == "cap_rfcmim"]
    found = {}
    for a, b in spirals:
        if reach[a] > 1 and reach[b] > 1:
            continue
        inner, outer = (a, b) if reach[a] > 1 else (b, a)
        across = Counter(size for pins, size in mims if set(pins) == {inner, outer})
        shunt = Counter(size for pins, size in mims if set(pins) == {inner, GROUND})
        found[outer] = {"c1": sorted([*size, count] for size, count in across.items()),
                        "c2": sorted([*size, count] for size, count in shunt.items())}
    return found


def spirals(circuits):
    """Every inductor2's w, s and d in um and its turns, by its two nodes as written."""
    found = {}
    for circuit in _reached(circuits):
        for model, nodes, params in circuits[circuit][1]:
            if model != "inductor2":
                continue
            size = {key: _value(model, nodes, params, key) for key in ("w", "s", "d")}
            size["nr_r"] = _value(model, nodes, params, "nr_r", _count)
            found.setdefault(_key(circuit, *nodes[:2]), []).append(size)
    return {key: sorted(sizes, key=lambda size: list(size.values())) for key, sizes in found.items()}


def _groups(circuits, models, size):
    """Every group of two-terminal devices of `models` that share their two nodes, as [*size, count] of each
    size of device."""
    found = {}
    for circuit in _reached(circuits):
        for model, nodes, params in circuits[circuit][1]:
            if model in models:
                found.setdefault(_key(circuit, *nodes[:2]), Counter())[size(model, nodes, params)] += 1
    return {key: sorted([*each, count] for each, count in sizes.items()) for key, sizes in found.items()}


def resistors(circuits):
    """Every group of rppd and rsil bodies that share their two nodes, as [model, w, l, count] of each kind
    of body in um."""
    return _groups(circuits, RESISTORS, lambda model, nodes, params: (
        model, _value(model, nodes, params, "w"), _value(model, nodes, params, "l")))


def capacitors(circuits):
    """Every group of cap_rfcmim plates that share their two nodes, as [w, l, count] of each size in um."""
    return _groups(circuits, ("cap_rfcmim",), lambda model, nodes, params: (
        _value(model, nodes, params, "w"), _value(model, nodes, params, "l")))


def decoupling_devices(circuits):
    """The decoupling's MOS devices as [model, finger w, l, fingers, count] in um, by their gate and source
    nodes."""
    if DECOUPLING not in circuits:
        raise SchematicError(f"the netlist holds no .subckt {DECOUPLING}")
    found = {}
    for model, nodes, params in circuits[DECOUPLING][1]:
        if not model.startswith("sg13_"):
            continue
        fingers = _fingers(model, nodes, params)
        size = (model, round(_value(model, nodes, params, "w", _length) / fingers, 4),
                _value(model, nodes, params, "l"), fingers)
        found.setdefault(f"{nodes[1]} {nodes[2]}", Counter())[size] += 1
    return {key: sorted([*size, count] for size, count in sizes.items()) for key, sizes in found.items()}


def bias_devices(circuits):
    """The bias generator's devices as sorted lines of model, nodes and sizes."""
    if BIAS not in circuits:
        raise SchematicError(f"the netlist holds no .subckt {BIAS}")
    return sorted(" ".join([model, *nodes, *(f"{k}={v}" for k, v in sorted(params.items()))])
                  for model, nodes, params in circuits[BIAS][1])


def record(text):
    """What the check holds: the cells' fingers and finger widths, the bisected-T MIMs, every spiral, every
    resistor group, every MIM group, the decoupling's devices and the bias generator's devices."""
    circuits = subcircuits(text)
    return {"cell_fingers": cell_fingers(circuits), "cell_finger_um": cell_finger_widths(circuits),
            "terminations": terminations(circuits), "spirals": spirals(circuits), "resistors": resistors(circuits),
            "capacitors": capacitors(circuits), "decoupling": decoupling_devices(circuits),
            "bias": bias_devices(circuits)}


def write_record(text, path=RECORD):
    data = {"generated_by": f"{GENERATOR}, from the schematic it writes; edit towpath/sizing/, not this file",
            **record(text)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
