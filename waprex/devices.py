"""MOS primitives over sg13_lv_nmos and sg13_lv_pmos, and the CDL reader."""

import re
from dataclasses import dataclass, field

from . import tech
from .tech import RULES, snap

UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str           # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([unpm]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the size '{text}'")
    value = float(match.group(1)) * UNITS[match.group(2)]
    if match.group(2) == "" and "e" in match.group(1):
        value *= 1e6
    return snap(value)


def read_cdl(path, name=None):
    """Read one subcircuit of MOS devices from a CDL or SPICE file."""
    with open(path) as stream:
        text = stream.read()

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    found = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].upper()
        where = f"{path}:{number}"
        if head == ".SUBCKT":
            if found is not None and found.name != name:
                raise NetlistError(f"{where}: nested subcircuit")
            if len(words) < 2:
                raise NetlistError(f"{where}: subcircuit without a name")
            if name is None or words[1] == name:
                found = Subckt(words[1], words[2:])
            continue
        if head == ".ENDS":
            if found is not None and (name is None or found.name == name):
                break
            continue
        if found is None:
            continue
        if head.startswith("M"):
            found.devices.append(_device(words, where))
        else:
            raise NetlistError(f"{where}: only MOS devices are drawn, not '{words[0]}'")

    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name or ''}".strip())
    if not found.devices:
        raise NetlistError(f"{path}: subcircuit {found.name} has no devices")
    for supply in SUPPLIES:
        if supply not in found.ports:
            raise NetlistError(f"{path}: {found.name} has no {supply} port")
    return found


def _device(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS device needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model == tech.NMOS:
        kind, supply = "n", "VSS"
    elif model == tech.PMOS:
        kind, supply = "p", "VDD"
    else:
        raise NetlistError(f"{where}: unknown model '{model}'")
    if bulk != supply:
        raise NetlistError(f"{where}: {name} bulk must be {supply}")

    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: cannot read '{word}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in params:
        if key not in ("w", "l", "m", "ng"):
            raise NetlistError(f"{where}: parameter '{key}' is not drawn")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise NetlistError(f"{where}: repeat the device instead of m or ng")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: {name} needs w and l")

    w = _length(params["w"], where)
    l = _length(params["l"], where)
    if w < tech.MIN_W or l < tech.MIN_L:
        raise NetlistError(f"{where}: {name} is below the minimum size")
    return Device(name, kind, drain, gate, source, bulk, w, l)


# device geometry in a row

@dataclass
class RowShape:
    """Vertical extent of the device rows inside the cell."""
    n_bottom: float
    n_top: float
    p_bottom: float
    p_top: float

    def active(self, kind, width):
        if kind == "n":
            return self.n_bottom, snap(self.n_bottom + width)
        return snap(self.p_top - width), self.p_top

    def max_width(self, kind):
        if kind == "n":
            return snap(self.n_top - self.n_bottom)
        return snap(self.p_top - self.p_bottom)


def contact_rows(low, high):
    """Contact y positions that fit an active span [low, high]."""
    inner_low = low + RULES["Cnt.c"]
    inner_high = high - RULES["Cnt.c"]
    size = RULES["Cnt.a"]
    pitch = size + RULES["Cnt.b"]
    span = inner_high - inner_low
    if span < size - 1e-9:
        return []
    count = int((span - size) / pitch + 1e-9) + 1
    used = size + (count - 1) * pitch
    first = inner_low + (span - used) / 2
    return [snap(first + index * pitch) for index in range(count)]


def contact_span(kind, width, rows):
    """Active span at a diffusion column, widened where the device is too narrow."""
    low, high = rows.active(kind, width)
    need = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    if high - low < need:
        if kind == "n":
            high = snap(low + need)
        else:
            low = snap(high - need)
    return low, high


def gate_half_reach(length):
    """Least distance from a gate centre to the centre of a diffusion contact."""
    return length / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2
