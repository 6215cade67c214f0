# ------------------------------------------------------------------------------
# netlist.py   devices and pins of a cell's CDL
# ------------------------------------------------------------------------------

import dataclasses
from pathlib import Path

from .. import lef, sizing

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


def parse(text, where="netlist"):
    """The cell of a CDL text, read by the sizing study's CDL reader and the LEF writer's .PININFO reader."""
    try:
        schematic = sizing.parse_cdl(text, where)
        name, ports, directions = lef.pininfo_text(text, where)
    except (sizing.SizingError, lef.LefError) as error:
        raise NetlistError(str(error)) from None
    devices = []
    for device in schematic.devices:
        if device.model not in MODELS:
            raise NetlistError(f"{where}: device {device.name} is not of {', '.join(MODELS)}")
        band = MODELS[device.model]
        body = {"n": "VSS", "p": "VDD"}[band]
        if device.bulk != body:
            raise NetlistError(f"{where}: device {device.name} has its body on {device.bulk}, not on {body}")
        params = dict(device.parameters)
        unknown = set(params) - {"w", "l", "ng", "m"}
        if unknown:
            raise NetlistError(f"{where}: device {device.name} has unknown parameters {', '.join(sorted(unknown))}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"{where}: device {device.name} has ng or m other than 1, which the generator does not fold")
        try:
            w, l = (round(sizing.micrometres(params[key], where), 6) for key in ("w", "l"))
        except sizing.SizingError as error:
            raise NetlistError(str(error)) from None
        devices.append(Device(device.name, band, device.drain, device.gate, device.source, w, l))
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{where}: port {supply} is missing")
    return Netlist(name, tuple(ports), directions, tuple(devices))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))
