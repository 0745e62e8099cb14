import re
from dataclasses import dataclass
from pathlib import Path

import networkx

from slat.tech import load_template

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
BODIES = {"n": "VSS", "p": "VDD"}
SUPPLIES = ("VDD", "VSS")
PARAMETERS = ("w", "l", "ng", "m")
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([un]?)", re.IGNORECASE)
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}  # to um
TOLERANCE = 1e-9


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    line: int


@dataclass
class Circuit:
    name: str
    ports: list[str]
    directions: dict[str, str]
    devices: list[Device]
    graph: networkx.MultiGraph
    path: str

    def nets(self) -> list[str]:
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        return sorted(names)


def _fail(path, line, message):
    raise NetlistError(f"{path}:{line}: {message}")


def _statements(path, text):
    """Statement lines as (first line number, fields), continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split()
        if not fields:
            continue
        if fields[0].startswith("+"):
            if not statements:
                _fail(path, number, "continuation line with no statement before it")
            statements[-1][1].extend(raw.strip()[1:].split())
            continue
        if fields[0].startswith("*") and fields[0].upper() != "*.PININFO":
            continue
        statements.append((number, fields))
    return statements


def _length(path, line, device, key, text):
    match = VALUE.fullmatch(text)
    if not match:
        _fail(path, line, f"{device}: {key}={text} is not a length")
    value = round(float(match[1]) * SCALE[match[2].lower()], 6)
    if value <= 0:
        _fail(path, line, f"{device}: {key}={text} is not a positive length")
    return value


def _device(path, line, fields, ports, models, template):
    name = fields[0]
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        _fail(path, line, f"{name}: expected NAME D G S B MODEL followed by parameters")
    drain, gate, source, body, model = fields[1:6]

    # PARAMETERS
    values = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or not text or key not in PARAMETERS:
            _fail(path, line, f"{name}: {field} is not a parameter (w, l, ng or m)")
        if key in values:
            _fail(path, line, f"{name}: {key} is given twice")
        values[key] = text
    for key in ("w", "l"):
        if key not in values:
            _fail(path, line, f"{name}: no {key}")
    for key in ("ng", "m"):
        if values.get(key, "1") != "1":
            _fail(path, line, f"{name}: {key}={values[key]}, only {key}=1 is accepted")
    w = _length(path, line, name, "w", values["w"])
    l = _length(path, line, name, "l", values["l"])

    # MODEL, BODY AND SUPPLIES
    kind = models.get(model)
    if kind is None:
        _fail(path, line, f"{name}: unknown device model {model}, expected {' or '.join(sorted(models))}")
    if body != BODIES[kind]:
        _fail(path, line, f"{name}: body is {body}, a {model} body must be {BODIES[kind]}")
    for net in (drain, gate, source, body):
        if net in SUPPLIES and net not in ports:
            _fail(path, line, f"{name}: supply net {net} is missing from the .SUBCKT line")

    # TEMPLATE LIMITS
    widest = template["widest_finger"]
    if w > widest + TOLERANCE:
        _fail(path, line, f"{name}: w={w} um is wider than the widest finger ({widest} um)")
    gate_length = template["gate_length"]
    if abs(l - gate_length) > TOLERANCE:
        _fail(path, line, f"{name}: l={l} um differs from the gate length ({gate_length} um)")

    return Device(name, kind, model, drain, gate, source, body, w, l, line)


def _graph(ports, devices):
    graph = networkx.MultiGraph()
    for port in ports:
        graph.add_node(("net", port), port=True)
    for device in devices:
        graph.add_node(("device", device.name), device=device)
        for key, net in zip("dgsb", (device.drain, device.gate, device.source, device.body)):
            if ("net", net) not in graph:
                graph.add_node(("net", net), port=False)
            graph.add_edge(("device", device.name), ("net", net), key=key)
    return graph


def read_cdl(path, models=None):
    path = Path(path)
    if not path.is_file():
        _fail(path, 0, "file not found")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        _fail(path, data[: error.start].count(b"\n") + 1, "not a text file")
    template = load_template()
    if models is None:
        models = {template["devices.nmos"]: "n", template["devices.pmos"]: "p"}

    name = None
    ports = []
    subckt_line = None
    pininfo_line = None
    ended = False
    directions = {}
    devices = []
    seen = {}
    for line, fields in _statements(path, text):
        keyword = fields[0].upper()

        # SUBCIRCUIT HEADER
        if keyword == ".SUBCKT":
            if name is not None:
                _fail(path, line, f"second .SUBCKT, only one subcircuit ({name}) is allowed per file")
            if len(fields) < 2:
                _fail(path, line, ".SUBCKT without a name")
            name, ports, subckt_line = fields[1], fields[2:], line
            for port in ports:
                if ports.count(port) > 1:
                    _fail(path, line, f"port {port} is listed twice on the .SUBCKT line")
            continue
        if keyword not in (".ENDS", "*.PININFO") and not keyword.startswith("M"):
            _fail(path, line, f"unknown statement {fields[0]}")
        if name is None or ended:
            _fail(path, line, f"{fields[0]} is outside the subcircuit")

        if keyword == ".ENDS":
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != name):
                _fail(path, line, f"{' '.join(fields)} does not close .SUBCKT {name}")
            ended = True
        elif keyword == "*.PININFO":
            pininfo_line = pininfo_line or line
            for entry in fields[1:]:
                net, colon, code = entry.rpartition(":")
                if not net or code.upper() not in DIRECTIONS:
                    _fail(path, line, f"*.PININFO entry {entry} is not NET:I, NET:O or NET:B")
                if net not in ports:
                    _fail(path, line, f"port {net} from *.PININFO is missing from the .SUBCKT line")
                if net in directions:
                    _fail(path, line, f"port {net} is listed twice in *.PININFO")
                directions[net] = DIRECTIONS[code.upper()]
        else:
            device = _device(path, line, fields, ports, models, template)
            if device.name in seen:
                _fail(path, line, f"device {device.name} is already defined on line {seen[device.name]}")
            seen[device.name] = line
            devices.append(device)

    # WHOLE-FILE CHECKS
    if name is None:
        _fail(path, 1, "no .SUBCKT")
    if not ended:
        _fail(path, subckt_line, f".SUBCKT {name} has no .ENDS")
    if pininfo_line is None:
        _fail(path, subckt_line, f".SUBCKT {name} has no *.PININFO")
    for port in ports:
        if port not in directions:
            _fail(path, pininfo_line, f"port {port} is missing from *.PININFO")

    # FLOATING GATES
    channel_nets = {net for device in devices for net in (device.drain, device.source)}
    for device in devices:
        if device.gate not in ports and device.gate not in channel_nets:
            _fail(path, device.line, f"{device.name}: gate net {device.gate} is floating, no drain or source drives it")

    return Circuit(name, ports, {port: directions[port] for port in ports}, devices, _graph(ports, devices), str(path))
