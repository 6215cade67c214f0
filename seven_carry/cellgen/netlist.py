# ------------------------------------------------------------------------------
# netlist.py   devices and pins of a cell's CDL
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(Exception):
    """A CDL that the generator cannot read."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    band: str       # n or p
    drain: str
    gate: str
    source: str
    w: float
    l: float


@dataclasses.dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    directions: dict
    devices: tuple

    @property
    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found

    @property
    def pins(self):
        """Signal ports, which get a pin shape."""
        return [port for port in self.ports if port not in SUPPLIES]

    def band(self, band):
        return [device for device in self.devices if device.band == band]


def _value(text, where):
    match = re.fullmatch(r"([\d.eE+-]+)(u?)", text)
    if not match:
        raise NetlistError(f"{where}: value '{text}' is not a length in um")
    return round(float(match.group(1)), 6)


def parse(text, where="netlist"):
    lines = [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()]
    name, ports, directions, devices = None, None, {}, []
    for number, line in enumerate(lines, 1):
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if name is not None:
                raise NetlistError(f"{where}: a second .SUBCKT on line {number}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name on line {number}")
            name, ports = words[1], tuple(words[2:])
        elif head == "*.PININFO":
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: .PININFO item '{item}' on line {number} has no direction I, O or B")
                directions[pin] = direction
        elif head == ".ENDS":
            break
        elif head.startswith("M"):
            if name is None:
                raise NetlistError(f"{where}: device on line {number} outside a .SUBCKT")
            if len(words) < 6 or words[5] not in MODELS:
                raise NetlistError(f"{where}: line {number} is not a device of {', '.join(MODELS)}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            unknown = set(params) - {"w", "l", "ng", "m"}
            if unknown:
                raise NetlistError(f"{where}: device {words[0]} has unknown parameters {', '.join(sorted(unknown))}")
            if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
                raise NetlistError(f"{where}: device {words[0]} has ng or m other than 1, which the generator does not fold")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: device {words[0]} lacks w or l")
            body = {"n": "VSS", "p": "VDD"}[MODELS[words[5]]]
            if words[4] != body:
                raise NetlistError(f"{where}: device {words[0]} has its body on {words[4]}, not on {body}")
            devices.append(Device(words[0], MODELS[words[5]], words[1], words[2], words[3],
                                  _value(params["w"], where), _value(params["l"], where)))
        else:
            raise NetlistError(f"{where}: line {number} ('{line[:40]}') is not read by the generator")
    if name is None:
        raise NetlistError(f"{where}: no .SUBCKT")
    if not devices:
        raise NetlistError(f"{where}: .SUBCKT {name} holds no device")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{where}: .PININFO gives no direction for {', '.join(missing)}")
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{where}: port {supply} is missing")
    return Netlist(name, ports, directions, tuple(devices))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))
