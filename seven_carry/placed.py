# ------------------------------------------------------------------------------
# placed.py   placed blocks against their netlists and tap rows
# ------------------------------------------------------------------------------
"""Reads a placed block and its structural Verilog, and lists what differs.

A block's database is read through the DEF that OpenROAD writes from it, and
lengths are kept in database units, so that positions compare exactly.
"""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

OPENROAD = "openroad"


class PlacedError(Exception):
    """A database or netlist that cannot be read."""


@dataclasses.dataclass
class Row:
    name: str
    x: int
    y: int
    sites: int
    step: int

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclasses.dataclass
class Block:
    top: str
    dbu: int
    rows: list
    masters: dict  # instance: master
    places: dict  # instance: (x, y)
    nets: dict  # net: set of (instance or PIN, pin)


@dataclasses.dataclass
class Netlist:
    top: str
    masters: dict
    nets: dict
    ports: list = dataclasses.field(default_factory=list)  # in the module header's order
    pins: dict = dataclasses.field(default_factory=dict)  # instance: {pin: net}


def plain(name):
    return name.replace("\\", "")


# ------------------------------------------------------------------------------
# DEF and ODB
# ------------------------------------------------------------------------------

def _section(text, name):
    body = re.search(rf"^\s*{name} \d+ ;(.*?)^\s*END {name}\b", text, re.M | re.S)
    if not body:
        return []
    return [entry.strip() for entry in body[1].split(";") if entry.strip()]


def read_def(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlacedError(f"cannot read {path}: {error.strerror}") from None
    top = re.search(r"^\s*DESIGN (\S+) ;", text, re.M)
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not top or not units or not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise PlacedError(f"{path} is cut off or is not DEF")

    rows = []
    for found in re.finditer(r"^\s*ROW (\S+) \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        rows.append(Row(found[1], int(found[2]), int(found[3]), int(found[4]), int(found[5])))

    masters, places = {}, {}
    for entry in _section(text, "COMPONENTS"):
        head = re.match(r"-\s+(\S+)\s+(\S+)", entry)
        place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \)", entry)
        if not head:
            raise PlacedError(f"{path}: cannot read the component '{entry[:60]}'")
        name = plain(head[1])
        masters[name] = head[2]
        if place:
            places[name] = (int(place[1]), int(place[2]))

    nets = {}
    for entry in _section(text, "NETS"):
        head = re.match(r"-\s+(\S+)", entry)
        if not head:
            raise PlacedError(f"{path}: cannot read the net '{entry[:60]}'")
        connections = entry.split("+", 1)[0]
        nets[plain(head[1])] = {(plain(instance), plain(pin))
                                for instance, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", connections)}

    if not masters:
        raise PlacedError(f"{path} has no component")
    return Block(top[1], int(units[1]), rows, masters, places, nets)


def read_odb(path, folder):
    """Reads an OpenDB database through the DEF that OpenROAD writes of it into folder."""
    path, folder = Path(path).resolve(), Path(folder)
    if not path.is_file():
        raise PlacedError(f"{path} does not exist")
    if not shutil.which(OPENROAD):
        raise PlacedError(f"{OPENROAD} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    script, out = folder / "export.tcl", folder / "block.def"
    script.write_text(f"read_db {{{path}}}\nwrite_def {{{out.resolve()}}}\n")
    run = subprocess.run([OPENROAD, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise PlacedError(f"{OPENROAD} could not write the DEF of {path}: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_def(out)


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

IDENTIFIER = r"(?:[A-Za-z_][\w$]*|\\\S+)"
DECLARATIONS = ("input", "output", "inout", "wire")


def read_verilog(path):
    """One module of cell instances with named connections to nets, ports or bits."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlacedError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text, flags=re.S), flags=re.S)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise PlacedError(f"{path} must hold exactly one module, and holds {len(modules)}")
    top, ports, body = modules[0]
    order = [plain(port.strip()) for port in ports.split(",") if port.strip()]
    ports = set(order)

    masters, nets, connections_of = {}, {}, {}
    for statement in (part.strip() for part in body.split(";")):
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not instance:
            raise PlacedError(f"{path}: '{' '.join(statement.split())[:60]}' is no cell instance")
        master, name, connections = instance[1], plain(instance[2]), instance[3]
        pins = re.findall(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)", connections)
        if re.sub(rf"\.{IDENTIFIER}\s*\(\s*(?:{IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)|[\s,]", "", connections):
            raise PlacedError(f"{path}: instance {name} has a connection that is no net, port or bit")
        if name in masters:
            raise PlacedError(f"{path}: instance {name} is declared twice")
        masters[name] = master
        connections_of[name] = {}
        for pin, net in pins:
            if net:
                net = plain(re.sub(r"\s+", "", net))
                if plain(pin) in connections_of[name]:
                    raise PlacedError(f"{path}: instance {name} connects pin {plain(pin)} twice")
                nets.setdefault(net, set()).add((name, plain(pin)))
                connections_of[name][plain(pin)] = net
    for net in nets:
        if net in ports:
            nets[net].add(("PIN", net))
    if not masters:
        raise PlacedError(f"{path} has no cell instance")
    return Netlist(plain(top), masters, nets, order, connections_of)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def netlist_misses(netlist, block, inserted):
    """Differences between the block and its netlist, besides instances of the inserted masters."""
    misses = []
    if block.top != netlist.top:
        misses.append(f"the block is {block.top}, the netlist {netlist.top}")
    placed = {name: master for name, master in block.masters.items() if master not in inserted}
    for name in sorted(placed.keys() - netlist.masters.keys()):
        misses.append(f"{name} ({placed[name]}) is not in the netlist")
    for name in sorted(netlist.masters.keys() - placed.keys()):
        misses.append(f"{name} ({netlist.masters[name]}) is not in the block")
    for name in sorted(placed.keys() & netlist.masters.keys()):
        if placed[name] != netlist.masters[name]:
            misses.append(f"{name} is {placed[name]} in the block and {netlist.masters[name]} in the netlist")

    def groups(nets):
        return {frozenset(pins) for pins in nets.values() if pins}

    wanted = groups(netlist.nets)
    routed = groups({net: {pin for pin in pins if block.masters.get(pin[0]) not in inserted}
                     for net, pins in block.nets.items()})
    for pins in sorted(routed - wanted, key=sorted):
        misses.append(f"the block joins {', '.join('/'.join(pin) for pin in sorted(pins))}, which the netlist does not")
    for pins in sorted(wanted - routed, key=sorted):
        misses.append(f"the netlist joins {', '.join('/'.join(pin) for pin in sorted(pins))}, which the block does not")
    return misses


def tap_misses(block, tap, tap_width, pitch):
    """Rows that do not start and end with a tap, or whose taps lie farther apart than pitch (all in um)."""
    width, limit = round(tap_width * block.dbu), round(pitch * block.dbu)
    if not block.rows:
        return ["the block has no row"]
    misses = []
    for row in block.rows:
        xs = sorted(x for name, (x, y) in block.places.items()
                    if block.masters[name] == tap and y == row.y and row.x <= x < row.end)
        if not xs or xs[0] != row.x:
            misses.append(f"row {row.name} does not start with a {tap}")
        if not xs or xs[-1] + width != row.end:
            misses.append(f"row {row.name} does not end with a {tap}")
        for left, right in zip(xs, xs[1:]):
            if right - left > limit:
                misses.append(f"row {row.name}: taps at x = {left / block.dbu} and {right / block.dbu} um lie "
                              f"{(right - left) / block.dbu} um apart, more than {pitch} um")
    return misses
