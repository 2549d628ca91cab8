import re
from dataclasses import dataclass, field

KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rsil": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("1", "2"),
    "cap_rfcmim": ("1", "2", "bn"),
    "inductor2": ("la", "lb", "sub"),
}

PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rsil": "R", "rppd": "R", "cap_cmim": "C", "cap_rfcmim": "C", "inductor2": "L"}


CIRCUIT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NAME_LENGTH = 64  # characters, so that every file a cell writes stays well inside a file name's 255 bytes
NET_NAME = re.compile(r"[A-Za-z0-9_]+")


def check_name(name, what="cell name"):
    """A circuit name that SPICE and the GDS take as one word, or a ValueError."""
    if isinstance(name, str) and len(name) > NAME_LENGTH:
        raise ValueError(f"{what} of {len(name)} characters is too long: at most {NAME_LENGTH}")
    if not isinstance(name, str) or not CIRCUIT_NAME.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a SPICE name, which is a letter followed by letters, digits or _")
    if name.lower() in KIT_DEVICES:
        raise ValueError(f"{what} {name!r} is the name of a kit device")
    return name


def check_net(name, what="net"):
    if not isinstance(name, str) or not NET_NAME.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a SPICE node name, which is letters, digits or _")
    return name


def length_text(value):
    """A length in um as a SPICE value, such as 0.13u."""
    return f"{value:.6g}u"


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict

    def line(self):
        words = [f"X{self.name}", *self.nodes, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Instance:
    name: str
    circuit: "Circuit"
    nodes: tuple

    def line(self):
        return " ".join([f"X{self.name}", *self.nodes, self.circuit.name])


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def __post_init__(self):
        check_name(self.name, "circuit name")
        for port in self.ports:
            check_net(port, f"port of {self.name}")

    def add_device(self, model, nodes, **params):
        if model not in KIT_DEVICES:
            raise ValueError(f"{model} is not a kit device that the netlister knows")
        if len(nodes) != len(KIT_DEVICES[model]):
            raise ValueError(f"{model} takes {len(KIT_DEVICES[model])} nodes, not {len(nodes)}")
        if "m" in params:
            raise ValueError("devices are repeated, never given m=")
        for node in nodes:
            check_net(node, f"node of {model}")
        name = f"{PREFIX[model]}{len(self.devices) + 1}"
        device = Device(name, model, tuple(nodes), dict(params))
        self.devices.append(device)
        return device

    def add_instance(self, circuit, nodes, name=None):
        if len(nodes) != len(circuit.ports):
            raise ValueError(f"{circuit.name} takes {len(circuit.ports)} nodes, not {len(nodes)}")
        for node in nodes:
            check_net(node, f"node of {circuit.name}")
        name = name or f"{circuit.name}_{len(self.instances) + 1}"
        instance = Instance(name, circuit, tuple(nodes))
        self.instances.append(instance)
        return instance

    def nets(self):
        found = list(self.ports)
        for item in [*self.devices, *self.instances]:
            found += [node for node in item.nodes if node not in found]
        return found

    def subcircuits(self):
        """Every circuit below this one and then itself, each once."""
        order = []
        for instance in self.instances:
            for circuit in instance.circuit.subcircuits():
                if all(circuit is not seen for seen in order):
                    order.append(circuit)
        order.append(self)
        return order

    def body(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


def to_spice(top, title=None):
    circuits = top.subcircuits()
    names = [circuit.name for circuit in circuits]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"two different circuits are named {name}")
    header = f"* {title}\n" if title else ""
    return header + "\n\n".join(circuit.body() for circuit in circuits) + "\n"


def circuit_from_spice(text):
    """One .subckt of kit devices, as written by a generator that gives SPICE text, as a Circuit. Anything
    but a kit device (an ideal element, a model card, an instance of another subcircuit) is refused."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line comes first: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    if len(lines) < 2 or not lines[0].lower().startswith(".subckt ") or not lines[-1].lower().startswith(".ends"):
        raise ValueError("the text is not one .subckt ... .ends")
    words = lines[0].split()
    if len(words) < 3:
        raise ValueError(f"the subcircuit has no ports: {lines[0]!r}")
    circuit = Circuit(words[1], words[2:])
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise ValueError(f"{circuit.name} holds {line!r}, which is not an instance of a kit device")
        first = next((k for k, word in enumerate(words) if "=" in word), len(words))
        positional, assignments = words[1:first], words[first:]
        model = positional[-1] if positional else ""
        if model not in KIT_DEVICES:
            raise ValueError(f"{circuit.name} holds {line!r}, whose model {model!r} is not a kit device")
        if any("=" not in word for word in assignments):
            raise ValueError(f"{circuit.name}: can't read {line!r}")
        params = dict(word.split("=", 1) for word in assignments)
        circuit.add_device(model, tuple(positional[:-1]), **params)
    return circuit
