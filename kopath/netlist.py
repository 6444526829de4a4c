# Cell netlists and their stages

from dataclasses import dataclass, field
from pathlib import Path

DEVICE_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8": "p",
}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: tuple
    line: int

    @property
    def polarity(self):
        return DEVICE_MODELS[self.model]

    def param(self, key):
        return dict(self.params)[key]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    path: Path


@dataclass
class Stage:
    """One channel-connected component: devices joined through source and drain."""

    index: int
    devices: list
    gates: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    internal: list = field(default_factory=list)

    @property
    def name(self):
        return f"stage{self.index}"


def _parse_value(text, path, number):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"{path}:{number}: value '{text}' does not parse") from None


def _logical_lines(path):
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror})") from None

    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def read_subckt(path, name=None):
    """Read the one .subckt of a cell file; devices must be sky130_fd_pr MOSFETs."""
    path = Path(path)
    subckt = None
    subckt_line = None
    done = False
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{path}:{number}: second .subckt in one cell file")
            if len(words) < 3:
                raise NetlistError(f"{path}:{number}: .subckt line has no ports")
            subckt = Subckt(words[1], words[2:], [], path)
            subckt_line = number
        elif keyword == ".ends":
            if subckt is None:
                raise NetlistError(f"{path}:{number}: .ends before .subckt")
            done = True
        elif keyword.startswith("x"):
            if subckt is None or done:
                raise NetlistError(f"{path}:{number}: device outside the .subckt")
            subckt.devices.append(_parse_device(words, path, number))
        else:
            raise NetlistError(f"{path}:{number}: unexpected line '{text}'")

    if subckt is None:
        raise NetlistError(f"{path}: no .subckt found")
    if not done:
        raise NetlistError(f"{path}:{subckt_line}: .subckt {subckt.name} has no .ends")
    if name is not None and subckt.name != name:
        raise NetlistError(f"{path}:{subckt_line}: .subckt is {subckt.name}, expected {name}")
    if not subckt.devices:
        raise NetlistError(f"{path}:{subckt_line}: .subckt {subckt.name} has no devices")
    return subckt


def _parse_device(words, path, number):
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if len(positional) != 5:
        raise NetlistError(f"{path}:{number}: {words[0]} needs four nodes and a model")
    drain, gate, source, bulk, model = positional
    if model not in DEVICE_MODELS:
        raise NetlistError(f"{path}:{number}: unknown device model '{model}'")

    params = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        params[key.lower()] = _parse_value(value, path, number)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}:{number}: {words[0]} has no {key}=")
        if params[key] <= 0:
            raise NetlistError(f"{path}:{number}: {words[0]} has {key}={params[key]}")
    return Device(words[0], drain, gate, source, bulk, model, tuple(sorted(params.items())), number)


def find_stages(subckt, supplies):
    """Split a cell into channel-connected components, supplies excluded."""
    supplies = set(supplies)
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # join source and drain of every device
    for device in subckt.devices:
        ends = [node for node in (device.drain, device.source) if node not in supplies]
        for node in ends:
            find(node)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])

    groups = {}
    for device in subckt.devices:
        ends = [node for node in (device.drain, device.source) if node not in supplies]
        if not ends:
            raise NetlistError(f"{subckt.path}:{device.line}: {device.name} joins two supplies")
        groups.setdefault(find(ends[0]), []).append(device)

    gate_nodes = {device.gate for device in subckt.devices}
    ports = set(subckt.ports)
    stages = []
    for devices in groups.values():
        channel = []
        for device in devices:
            for node in (device.drain, device.source):
                if node not in supplies and node not in channel:
                    channel.append(node)
        gates = []
        for device in devices:
            if device.gate not in supplies and device.gate not in gates:
                gates.append(device.gate)
        outputs = [node for node in channel if node in ports or node in gate_nodes]
        internal = [node for node in channel if node not in outputs]
        if not outputs:
            raise NetlistError(f"{subckt.path}: stage of {devices[0].name} drives nothing")
        stages.append(Stage(0, devices, gates, outputs, internal))

    # order from the cell inputs forward
    stages.sort(key=lambda stage: (_depth(stage, stages, ports), stage.devices[0].line))
    for index, stage in enumerate(stages):
        stage.index = index
    return stages


def _depth(stage, stages, ports, seen=None):
    seen = set() if seen is None else seen
    if id(stage) in seen:
        return 0
    seen.add(id(stage))
    depth = 0
    for gate in stage.gates:
        for other in stages:
            if gate in other.outputs and other is not stage:
                depth = max(depth, 1 + _depth(other, stages, ports, seen))
    return depth


@dataclass
class Branch:
    """Devices of one stage with one gate net that join the same two channel nodes."""

    index: int
    stage: Stage
    devices: list
    gates: list
    channel: list
    polarity: str

    @property
    def name(self):
        return f"branch{self.index}"


def find_branches(stages, supplies):
    """Split every stage at its internal nodes, so each channel node is a state of its own."""
    supplies = set(supplies)
    branches = []
    for stage in stages:
        groups = {}
        for device in stage.devices:
            # a transmission gate splits in two, so no branch has two moving gates
            key = (frozenset((device.drain, device.source)), device.gate, device.polarity)
            groups.setdefault(key, []).append(device)
        for (ends, _, polarity), devices in groups.items():
            gates = []
            for device in devices:
                if device.gate not in supplies and device.gate not in gates:
                    gates.append(device.gate)
            channel = [node for node in stage.outputs + stage.internal if node in ends]
            branches.append(Branch(len(branches), stage, devices, gates, channel, polarity))
    return branches


def branch_subckt(branch, supplies):
    """SPICE text of one branch on its own rails: gates, channel nodes, then the supplies."""
    ports = branch.gates + [node for node in branch.channel if node not in branch.gates] + list(supplies)
    lines = [f".subckt {branch.name} " + " ".join(ports)]
    for device in branch.devices:
        params = " ".join(f"{key}={value:g}" for key, value in device.params)
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} {params}"
        )
    lines.append(".ends")
    return "\n".join(lines), ports
