# CDL netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {
    "sg13_lv_nmos": "sg13g2_lv_nmos",
    "sg13_lv_pmos": "sg13g2_lv_pmos",
    "sg13_hv_nmos": "sg13g2_hv_nmos",
    "sg13_hv_pmos": "sg13g2_hv_pmos",
}
RESISTOR_MODELS = {
    "rppd": "Rppd",
    "rsil": "Rsil",
}
MOS_PARAMETERS = {"w": True, "l": True, "m": False, "ng": False}
RESISTOR_PARAMETERS = {"w": True, "l": True, "b": False, "ps": False, "m": False}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][\w.\[\]<>:/#!$-]*")


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int = 1
    ng: int = 1
    line: int = 0

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    body: str
    model: str
    w: float
    l: float
    b: int = 0
    ps: float = 0.18
    m: int = 1
    line: int = 0

    @property
    def nets(self):
        return (self.plus, self.minus, self.body)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    line: int = 0

    @property
    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            for net in device.nets:
                if net not in found:
                    found.append(net)
        return found

    def device(self, name):
        for device in self.devices:
            if device.name.upper() == name.upper():
                return device
        raise CdlError(f"{self.name} has no device {name}")


def number(text):
    """Value of a SPICE number such as 130n, 2.2u or 1e-6."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"bad number '{text}'")
    value = float(match[1])
    if match[2]:
        value *= SCALES[match[2].lower()]
    return value


def logical_lines(text):
    """(line number, text) of each statement, with + continuations joined."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"line {number_}: continuation line with nothing to continue")
            previous = joined[-1]
            if previous[1].startswith("*") and not previous[1].upper().startswith("*.PININFO"):
                raise CdlError(f"line {number_}: continuation of a comment")
            joined[-1] = (previous[0], previous[1] + " " + line[1:].strip())
            continue
        joined.append((number_, line))
    return joined


def read(path):
    """Every subcircuit of a CDL file, by name."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise CdlError(f"{path}: not a text file ({error})") from None
    try:
        return parse(text)
    except CdlError as error:
        raise CdlError(f"{path}: {error}") from None


def read_cell(path, name=None):
    """One subcircuit of a CDL file; the cell's own name is the file's stem."""
    path = Path(path)
    cells = read(path)
    name = name or path.stem
    for key, cell in cells.items():
        if key.upper() == name.upper():
            return cell
    raise CdlError(f"{path}: no .SUBCKT {name}")


def parse(text):
    cells = {}
    current = None

    for line_number, line in logical_lines(text):
        words = line.split()
        head = words[0].upper()

        # comments and pin directions
        if head == "*.PININFO":
            if current is None:
                raise CdlError(f"line {line_number}: *.PININFO outside a .SUBCKT")
            pininfo(current, words[1:], line_number)
            continue
        if line.startswith("*"):
            continue

        # subcircuit frame
        if head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"line {line_number}: .SUBCKT inside .SUBCKT {current.name}")
            current = subckt(words, line_number)
            if current.name.upper() in (key.upper() for key in cells):
                raise CdlError(f"line {line_number}: .SUBCKT {current.name} defined twice")
            continue
        if head == ".ENDS":
            if current is None:
                raise CdlError(f"line {line_number}: .ENDS without .SUBCKT")
            if len(words) > 2 or (len(words) == 2 and words[1].upper() != current.name.upper()):
                raise CdlError(f"line {line_number}: .ENDS {' '.join(words[1:])} closes .SUBCKT {current.name}")
            finish(current)
            cells[current.name] = current
            current = None
            continue
        if head.startswith("."):
            raise CdlError(f"line {line_number}: unsupported statement {words[0]}")

        # devices
        if current is None:
            raise CdlError(f"line {line_number}: device {words[0]} outside a .SUBCKT")
        if head.startswith("M"):
            device = mos(words, line_number)
        elif head.startswith("X"):
            device = resistor(words, line_number)
        else:
            raise CdlError(f"line {line_number}: unknown element {words[0]}")
        if any(other.name.upper() == device.name.upper() for other in current.devices):
            raise CdlError(f"line {line_number}: device {device.name} defined twice")
        current.devices.append(device)

    if current is not None:
        raise CdlError(f"line {current.line}: .SUBCKT {current.name} has no .ENDS")
    if not cells:
        raise CdlError("no .SUBCKT found")
    return cells


def subckt(words, line_number):
    if len(words) < 2:
        raise CdlError(f"line {line_number}: .SUBCKT without a name")
    name, ports = words[1], words[2:]
    for port in ports:
        if "=" in port:
            raise CdlError(f"line {line_number}: parameter {port} on .SUBCKT {name} is not supported")
        check_name(port, line_number)
    check_name(name, line_number)
    if len({port.upper() for port in ports}) != len(ports):
        raise CdlError(f"line {line_number}: .SUBCKT {name} lists a port twice")
    return Subcircuit(name=name, ports=tuple(ports), line=line_number)


def pininfo(cell, fields, line_number):
    ports = {port.upper(): port for port in cell.ports}
    for item in fields:
        pin, _, direction = item.rpartition(":")
        if not pin or direction.upper() not in DIRECTIONS:
            raise CdlError(f"line {line_number}: bad *.PININFO entry {item}")
        if pin.upper() not in ports:
            raise CdlError(f"line {line_number}: *.PININFO names {pin}, which is not a port of {cell.name}")
        port = ports[pin.upper()]
        if port in cell.directions:
            raise CdlError(f"line {line_number}: *.PININFO gives {pin} twice")
        cell.directions[port] = DIRECTIONS[direction.upper()]


def finish(cell):
    missing = [port for port in cell.ports if port not in cell.directions]
    if missing:
        raise CdlError(f"line {cell.line}: *.PININFO of {cell.name} lacks {' '.join(missing)}")
    if not cell.devices:
        raise CdlError(f"line {cell.line}: .SUBCKT {cell.name} holds no device")


def check_name(word, line_number):
    if "=" in word or not NAME.fullmatch(word):
        raise CdlError(f"line {line_number}: bad name {word}")


def split_parameters(words, line_number, allowed):
    """Positional words and a dict of key=value parameters, checked against allowed."""
    positional, values = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if key not in allowed:
                raise CdlError(f"line {line_number}: unknown parameter {key} on {words[0]}")
            if key in values:
                raise CdlError(f"line {line_number}: parameter {key} given twice on {words[0]}")
            if not value:
                raise CdlError(f"line {line_number}: parameter {key} on {words[0]} has no value")
            values[key] = value
        elif values:
            raise CdlError(f"line {line_number}: {word} follows the parameters of {words[0]}")
        else:
            positional.append(word)
    for key, required in allowed.items():
        if required and key not in values:
            raise CdlError(f"line {line_number}: {words[0]} lacks parameter {key}")
    return positional, values


def length_um(key, text, line_number, name):
    try:
        value = number(text) * 1e6
    except ValueError as error:
        raise CdlError(f"line {line_number}: {name} {key}: {error}") from None
    if not value > 0:
        raise CdlError(f"line {line_number}: {name} {key} = {text} is not positive")
    return round(value, 6)


def count(key, text, line_number, name, minimum=1):
    try:
        value = number(text)
    except ValueError as error:
        raise CdlError(f"line {line_number}: {name} {key}: {error}") from None
    if value != int(value) or value < minimum:
        raise CdlError(f"line {line_number}: {name} {key} = {text} is not a whole number of at least {minimum}")
    return int(value)


def mos(words, line_number):
    positional, values = split_parameters(words, line_number, MOS_PARAMETERS)
    name = words[0]
    if len(positional) != 6:
        raise CdlError(f"line {line_number}: {name} needs drain, gate, source, bulk and a model")
    for net in positional[1:5]:
        check_name(net, line_number)
    model = positional[5].lower()
    if model not in MOS_MODELS:
        raise CdlError(f"line {line_number}: {name} uses unknown model {positional[5]}")
    return Mos(
        name=name, drain=positional[1], gate=positional[2], source=positional[3], bulk=positional[4],
        model=model,
        w=length_um("w", values["w"], line_number, name),
        l=length_um("l", values["l"], line_number, name),
        m=count("m", values.get("m", "1"), line_number, name),
        ng=count("ng", values.get("ng", "1"), line_number, name),
        line=line_number,
    )


def resistor(words, line_number):
    positional, values = split_parameters(words, line_number, RESISTOR_PARAMETERS)
    name = words[0]
    if len(positional) != 5:
        raise CdlError(f"line {line_number}: {name} needs two terminals, a body and a model")
    for net in positional[1:4]:
        check_name(net, line_number)
    model = positional[4].lower()
    if model not in RESISTOR_MODELS:
        raise CdlError(f"line {line_number}: {name} uses unknown model {positional[4]}")
    return Resistor(
        name=name, plus=positional[1], minus=positional[2], body=positional[3], model=model,
        w=length_um("w", values["w"], line_number, name),
        l=length_um("l", values["l"], line_number, name),
        b=count("b", values.get("b", "0"), line_number, name, minimum=0),
        ps=length_um("ps", values["ps"], line_number, name) if "ps" in values else 0.18,
        m=count("m", values.get("m", "1"), line_number, name),
        line=line_number,
    )


def finger_name(device, copy, finger):
    """Instance name of one finger; a single-finger device keeps the schematic's name."""
    fingers = getattr(device, "ng", 1)
    if device.m == 1 and fingers == 1:
        return device.name
    if device.m == 1:
        return f"{device.name}.{finger + 1}"
    return f"{device.name}.{copy + 1}.{finger + 1}"


def circuit(cell, cktfab=None):
    """A PDKMaster circuit with one instance for each finger and the schematic's net names."""
    if cktfab is None:
        from c4m.pdk.ihpsg13g2 import cktfab
    primitives = cktfab.tech.primitives
    built = cktfab.new_circuit(name=cell.name)
    ports = {net: [] for net in cell.nets}

    # instantiate fingers
    for device in cell.devices:
        if isinstance(device, Mos):
            prim = primitives[MOS_MODELS[device.model]]
            for copy in range(device.m):
                for finger in range(device.ng):
                    instance = built.instantiate(
                        prim, name=finger_name(device, copy, finger),
                        w=round(device.finger_w, 6), l=device.l,
                    )
                    ports[device.drain].append(instance.ports["sourcedrain1"])
                    ports[device.gate].append(instance.ports["gate"])
                    ports[device.source].append(instance.ports["sourcedrain2"])
                    ports[device.bulk].append(instance.ports["bulk"])
        else:
            prim = primitives[RESISTOR_MODELS[device.model]]
            for copy in range(device.m):
                instance = built.instantiate(
                    prim, name=finger_name(device, copy, 0), width=device.w, length=device.l,
                )
                ports[device.plus].append(instance.ports["port1"])
                ports[device.minus].append(instance.ports["port2"])

    # connect nets
    for net, childports in ports.items():
        built.new_net(name=net, external=net in cell.ports, childports=childports)
    return built
