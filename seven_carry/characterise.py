# ------------------------------------------------------------------------------
# characterise.py   NLDM Liberty of the cells from ngspice runs
# ------------------------------------------------------------------------------
"""Liberty of the cells from ngspice runs on the netlists of signoff extract.

Every figure follows the definitions that signoff's arcs check simulates
again, so that the two agree on the same netlist and models.
"""

import argparse
import dataclasses
import os
import re
import shutil
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import liberty, logic, measure, spiceinit
from .functions import FUNCTIONS
from .lef import CLASSES
from .measure import MeasureError, Unsettled
from .rules import RuleError, kit_dir

LIMITS  = "signoff/seven_carry.limits.toml"
NETLIST = "build/extracted/{cell}.spice"
LEF     = "build/lef/{cell}.lef"
RUNS    = "build/characterise"
OUTPUT  = "build/lib"
MODELS  = "libs.tech/ngspice/models/cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff")

# ------------------------------------------------------------------------------
# Grids and simulation settings
# ------------------------------------------------------------------------------

# OpenSTA reads a table between its points bilinearly, so the grids are dense
# where the tables bend. The pass-gate sum of FA_HYB_1 turns between 50 and 400 ps
# of input slew. At slow edges the X fall transition of XOR2_DCVSL_1 dips to a
# minimum between 5 and 15 fF that moves with the slew, so that cell has its own
# grid, dense in load up to 36 fF.
SLEWS = (10e-12, 30e-12, 60e-12, 100e-12, 150e-12, 250e-12, 400e-12, 750e-12, 1.5e-9)
LOADS = (0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15, 70e-15, 150e-15)
GRIDS = {"XOR2_DCVSL_1": ((10e-12, 35e-12, 65e-12, 120e-12, 230e-12, 430e-12, 590e-12, 800e-12, 1.1e-9, 1.5e-9),
                          (0.5e-15, 1e-15, 2e-15, 3e-15, 4.2e-15, 6e-15, 8.7e-15, 12e-15, 18e-15, 25e-15, 36e-15,
                           75e-15, 150e-15))}

# signoff takes pin capacitance from an edge of 50 ps at the lightest load
PIN_SLEW      = 50e-12

OPTIONS       = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"
LEAK_OPTIONS  = "noinit klu abstol=1e-15 vntol=1e-7 itl1=1000"
LEAK_GMIN     = 1e-15

RAMP_START    = 10e-12      # input held before its ramp, s
WINDOW_POINTS = 40          # largest time step is the window over this
SAFETY        = 1.3         # on the expected delay and slew of a point
TAIL_SLEWS    = 4           # output slews allowed after the 50% crossing
MIN_TAIL      = 20e-12      # s
ROUNDS        = 4           # doublings of a window that was too short

# First guess for the probe runs, before any delay of the cell is known
GUESS_DELAY   = (50e-12, 10e3)   # s, ohm
GUESS_SLEW    = (50e-12, 15e3)


class CharacteriseError(Exception):
    """A cell, corner or run that cannot give its Liberty figures."""


# ------------------------------------------------------------------------------
# Corners and cells
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temperature = f"{self.temp:g}".replace("-", "m")
        return f"{self.name}_{volts}V_{temperature}C"


def corners(path):
    """Corners of the locked limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: a [[corner]] lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {entry['name']} has process {entry['process']}, "
                                    f"not one of {', '.join(PROCESSES)}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise CharacteriseError(f"{path} holds no [[corner]]")
    return found


def chosen_corners(root, names=None):
    """Corners of the limits file under root, only those named where names are given."""
    found = corners(Path(root) / LIMITS)
    if names:
        unknown = set(names) - {corner.name for corner in found}
        if unknown:
            raise CharacteriseError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
        found = [corner for corner in found if corner.name in names]
    return found


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict   # name: function tree
    netlist: Path
    area: float
    devices: int

    @property
    def physical(self):
        return not self.outputs


def subckt_ports(netlist, name):
    """Ports of .subckt name in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def area(lef, name):
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run make lef")
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharacteriseError(f"{path} gives no SIZE of MACRO {name}")
    return float(size.group(1)) * float(size.group(2))


def read_cell(name, root, functions=FUNCTIONS):
    if name not in functions:
        raise CharacteriseError(f"{name} has no entry in the function table")
    netlist = Path(root) / NETLIST.format(cell=name)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run make extract")
    ports = subckt_ports(netlist, name)

    try:
        outputs = {pin: logic.parse(text) for pin, text in functions[name].items()}
    except logic.LogicError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    used = {pin for tree in outputs.values() for pin in logic.names(tree)}
    inputs = [port for port in ports if port in used]
    expected = set(used) | set(outputs) | {"VDD", "VSS"}
    if set(ports) != expected or len(ports) != len(expected):
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not the function table's "
                                f"{' '.join(sorted(expected))}")

    text = netlist.read_text()
    # Every element but parasitic R and C counts, so that no device is passed over as leakage-free
    devices = len(re.findall(r"^[a-bd-qs-z]\S*\s", text, re.M | re.I))
    return Cell(name, ports, inputs, outputs, netlist.resolve(),
                area(Path(root) / LEF.format(cell=name), name), devices)


def grid(cell):
    """(slews, loads) of the cell's tables."""
    return GRIDS.get(cell.name, (SLEWS, LOADS))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    rising: bool
    side: tuple     # ((input, level), ...)

    def levels(self, after):
        return dict(self.side) | {self.pin: int(self.rising == after)}

    @property
    def name(self):
        return self.pin + ("r" if self.rising else "f") + "".join(f"_{pin}{level}" for pin, level in self.side)


def output_levels(cell, levels):
    return {pin: logic.evaluate(tree, levels) for pin, tree in cell.outputs.items()}


def switching(cell, edge):
    """{output: its level after the edge} of the outputs that the edge switches."""
    before, after = output_levels(cell, edge.levels(False)), output_levels(cell, edge.levels(True))
    return {pin: after[pin] for pin in cell.outputs if before[pin] != after[pin]}


def edges(cell):
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for side in logic.vectors(others):
            for rising in (True, False):
                edge = Edge(pin, rising, tuple(side.items()))
                if not switching(cell, edge):
                    raise CharacteriseError(f"{cell.name}: {pin} moves no output when "
                                            f"{logic.condition(side)}; input internal power is not characterised")
                found.append(edge)
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Budget:
    transients: int = 0
    runs: int = 0
    cpu: float = 0.0


class Runner:
    """ngspice runs, at most jobs at a time, each counted against its cell and corner."""

    def __init__(self, jobs, pdk_root=None):
        if jobs < 1:
            raise CharacteriseError(f"JOBS must be at least 1, not {jobs}")
        self.slots, self.lock, self.pdk_root = threading.Semaphore(jobs), threading.Lock(), pdk_root

    def __call__(self, text, folder, budget, transients=0):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("t*.txt"):
            old.unlink()
        deck = folder / "deck.sp"
        deck.write_text(text)
        with self.slots:
            try:
                output, cpu = spiceinit.run_timed(deck, folder, self.pdk_root)
            except spiceinit.SpiceError as error:
                raise CharacteriseError(str(error)) from None
        with self.lock:
            budget.runs += 1
            budget.transients += transients
            budget.cpu += cpu
        return output


def node(port):
    return port.lower()


def _header(cell, corner, kit, title, options):
    lines = [f"* {cell.name} at {corner.name}, {title}; written by seven_carry/characterise.py",
             f".lib {kit / MODELS} mos_{corner.process}",
             f'.include "{cell.netlist}"',
             f".temp {corner.temp:g}",
             f".option {options}",
             f"x{cell.name.lower()} {' '.join(node(port) for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0"]
    return lines


def ramp(slew):
    """Full length of a straight input ramp whose 20% to 80% time is slew."""
    return slew / (measure.SLEW_UPPER - measure.SLEW_LOWER)


def middle(slew):
    """Time at which the input passes 50%."""
    return RAMP_START + ramp(slew) / 2


def window(slew, delay, output_slew):
    """End of the transient of a point with this expected delay and output slew."""
    after = max(ramp(slew) / 2, SAFETY * delay) + SAFETY * TAIL_SLEWS * output_slew + MIN_TAIL
    return middle(slew) + after


def stretch(slew, end):
    return middle(slew) + 2 * (end - middle(slew))


@dataclasses.dataclass(frozen=True)
class Point:
    edge: Edge
    slew: int       # index into the cell's slews
    load: int       # index into the cell's loads


class Simulation:
    """Transients of one cell at one corner."""

    def __init__(self, cell, corner, runner, root, kit, axes=None, runs=RUNS):
        self.cell, self.corner, self.runner, self.kit = cell, corner, runner, kit
        self.slews, self.loads = axes or grid(cell)
        self.folder = Path(root) / runs / cell.name / corner.name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.budget = Budget()
        self.vectors = ([f"v({node(pin)})" for pin in cell.inputs + list(cell.outputs)]
                        + ["i(vvdd)"] + [f"i(v{node(pin)})" for pin in cell.inputs])

    # Deck

    def _sources(self, point, end):
        vdd, lines = self.corner.vdd, []
        slew = self.slews[point.slew]
        for pin in self.cell.inputs:
            if pin == point.edge.pin:
                start, stop = (0, vdd) if point.edge.rising else (vdd, 0)
                pairs = [(0, start), (RAMP_START, start), (RAMP_START + ramp(slew), stop), (max(end, 2 * RAMP_START + ramp(slew)), stop)]
            else:
                level = dict(point.edge.side)[pin] * vdd
                pairs = [(0, level), (end, level)]
            text = " ".join(f"{time:.6e} {volts:g}" for time, volts in pairs)
            lines.append(f"alter @v{node(pin)}[pwl] = [ {text} ]")
        load = self.loads[point.load]
        lines += [f"alter c{node(pin)} = {load:.6e}" for pin in self.cell.outputs]
        return lines

    def deck(self, trials, title):
        lines = _header(self.cell, self.corner, self.kit, title, OPTIONS)
        lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in self.cell.inputs]
        lines += [f"c{node(pin)} {node(pin)} 0 1f" for pin in self.cell.outputs]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(self.vectors)}"]
        for number, (point, end) in enumerate(trials):
            largest = (end - RAMP_START) / WINDOW_POINTS
            lines += [f"* {point.edge.name} slew {self.slews[point.slew]:.4g} load {self.loads[point.load]:.4g}"]
            lines += self._sources(point, end)
            lines += [f"tran {largest / 10:.6e} {end:.6e} 0 {largest:.6e}",
                      f"wrdata t{number}.txt {' '.join(self.vectors)}",
                      "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    # Figures of one transient

    def figures(self, point, waves):
        vdd, slew = self.corner.vdd, self.slews[point.slew]
        moved = switching(self.cell, point.edge)
        before = output_levels(self.cell, point.edge.levels(False))
        delays, slews, quiet = {}, {}, RAMP_START + ramp(slew)
        for pin in self.cell.outputs:
            volts = waves[f"v({node(pin)})"]
            if pin in moved:
                crossing, slews[pin], last = measure.edge(waves.time, volts, 0.0, vdd, moved[pin] == 1, pin)
                delays[pin], quiet = crossing - middle(slew), max(quiet, last)
            else:
                measure.holds(volts, before[pin] * vdd, vdd, pin)
        supply = -waves["i(vvdd)"]
        measure.check_tail(waves.time, supply, quiet)
        return {"delay": delays, "slew": slews,
                "energy": vdd * measure.charge(waves.time, supply),
                "charge": measure.charge(waves.time, -waves[f"i(v{node(point.edge.pin)})"])}

    # Rounds of one group

    def run(self, group, ends):
        """{point: figures}, running points whose edge outlasts its window again with twice the window."""

        def simulate(trials, round_number):
            folder = self.folder / f"{group}-{round_number}"
            self.runner(self.deck(trials, f"{group}, round {round_number}"), folder, self.budget, len(trials))
            return folder

        def read(folder, number, point, end):
            try:
                return self.figures(point, measure.read_wrdata(folder / f"t{number}.txt", self.vectors, end))
            except Unsettled:
                raise
            except MeasureError as error:
                raise CharacteriseError(f"{self.cell.name} at {self.corner.name}, {point.edge.name}, "
                                        f"slew {self.slews[point.slew]:.4g} s, load {self.loads[point.load]:.4g} F: "
                                        f"{error}") from None

        results, unsettled = measure.settle(ends, simulate, read, lambda point, end: stretch(self.slews[point.slew], end),
                                            ROUNDS)
        if unsettled:
            point, reason = next(iter(unsettled.items()))
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}, {point.edge.name}: the edge outlasted "
                                    f"{ROUNDS} doublings of its window ({reason})")
        return results

    def guess(self, point):
        load = self.loads[point.load]
        return window(self.slews[point.slew], GUESS_DELAY[0] + GUESS_DELAY[1] * load,
                      GUESS_SLEW[0] + GUESS_SLEW[1] * load)

    def expected(self, probe, point):
        """Window from the four grid corners, interpolated in slew and load."""
        last_slew, last_load = len(self.slews) - 1, len(self.loads) - 1
        u = (self.slews[point.slew] - self.slews[0]) / (self.slews[-1] - self.slews[0])
        v = (self.loads[point.load] - self.loads[0]) / (self.loads[-1] - self.loads[0])
        weights = {(0, 0): (1 - u) * (1 - v), (0, last_load): (1 - u) * v,
                   (last_slew, 0): u * (1 - v), (last_slew, last_load): u * v}
        delay = output_slew = 0.0
        for pin in switching(self.cell, point.edge):
            delay = max(delay, sum(weight * probe[Point(point.edge, *at)]["delay"][pin] for at, weight in weights.items()))
            output_slew = max(output_slew, sum(weight * probe[Point(point.edge, *at)]["slew"][pin] for at, weight in weights.items()))
        return window(self.slews[point.slew], delay, output_slew)

    def transients(self, jobs):
        """{point: figures} of every edge at every grid point."""
        every = edges(self.cell)
        extremes = [(0, 0), (0, len(self.loads) - 1), (len(self.slews) - 1, 0), (len(self.slews) - 1, len(self.loads) - 1)]
        probe = self.run("probe", {point: self.guess(point) for edge in every
                                   for point in (Point(edge, *at) for at in extremes)})

        groups = {}
        for edge in every:
            for slew in range(len(self.slews)):
                for load in range(len(self.loads)):
                    point = Point(edge, slew, load)
                    if point not in probe:
                        groups.setdefault(edge.pin, {})[point] = self.expected(probe, point)
        results = dict(probe)
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as pool:
            for found in pool.map(lambda item: self.run(item[0], item[1]), groups.items()):
                results.update(found)
        return results

    # Leakage

    def leakage(self):
        """[(input levels, W)] for every input state, from the supplies and the inputs."""
        cell, vdd = self.cell, self.corner.vdd
        states = logic.vectors(cell.inputs)
        if not cell.devices:
            return [(levels, 0.0) for levels in states]
        lines = _header(cell, self.corner, self.kit, "leakage of every input state", LEAK_OPTIONS)
        lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
        lines += [".control", f"option gmin={LEAK_GMIN:g}"]
        for number, levels in enumerate(states):
            lines += [f"alter v{node(pin)} = {level * vdd:g}" for pin, level in levels.items()]
            sources = [f"{vdd:g} * i(vvdd)"] + [f"{level * vdd:g} * i(v{node(pin)})" for pin, level in levels.items()]
            lines += ["op", f"let leak{number} = -({' + '.join(sources)})", f"print leak{number}"]
            for index, pin in enumerate(cell.outputs):
                lines += [f"let out{number}x{index} = v({node(pin)})", f"print out{number}x{index}"]
        lines += ["quit", ".endc", ".end", ""]
        output = self.runner("\n".join(lines), self.folder / "leakage", self.budget)

        values = read_prints(output)
        found = []
        for number, levels in enumerate(states):
            watts = values.get(f"leak{number}")
            if watts is None:
                raise CharacteriseError(f"{cell.name} at {self.corner.name}: ngspice printed no leakage of state {number}")
            wanted = output_levels(cell, levels)
            for index, pin in enumerate(cell.outputs):
                volts = values.get(f"out{number}x{index}")
                if volts is None or abs(volts - wanted[pin] * vdd) > 0.1 * vdd:
                    raise CharacteriseError(f"{cell.name} at {self.corner.name}: {pin} is {volts} V at "
                                            f"{logic.condition(levels) or 'rest'}, where the function gives {wanted[pin]}")
            found.append((levels, watts))
        return found


def read_prints(output):
    """{name: value} of the 'name = value' lines that print writes; a line of that form that does not read fails."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*((?:leak|out)\w*)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        if not measure.NUMBER.fullmatch(match.group(2)):
            raise CharacteriseError(f"cannot read ngspice output '{line.strip()}'")
        if match.group(1) in found:
            raise CharacteriseError(f"ngspice printed {match.group(1)} twice")
        found[match.group(1)] = float(match.group(2))
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _table(simulation, results, edge, figure):
    values = np.empty((len(simulation.slews), len(simulation.loads)))
    for slew in range(len(simulation.slews)):
        for load in range(len(simulation.loads)):
            values[slew, load] = figure(results[Point(edge, slew, load)], simulation.loads[load])
    return liberty.Table(simulation.slews, simulation.loads, values)


def edge_shares(cell, edge, figures, load, vdd):
    """{output: internal energy share} of one transient."""
    moved = switching(cell, edge)
    rising = [load for pin, level in moved.items() if level == 1]
    return measure.share(measure.internal_energy(figures["energy"], rising, vdd), list(moved))


def output_pin(cell, simulation, results, pin):
    vdd = simulation.corner.vdd
    found = liberty.OutputPin(pin, logic.liberty(cell.outputs[pin]), simulation.loads[-1])
    for related in cell.inputs:
        others = [other for other in cell.inputs if other != related]
        states = []
        for side in logic.vectors(others):
            rising = Edge(related, True, tuple(side.items()))
            moved = switching(cell, rising)
            if pin in moved:
                positive = moved[pin] == 1
                up, down = (rising, Edge(related, False, rising.side))[:: 1 if positive else -1]
                states.append((side, positive, up, down))
        if not states:
            continue

        def tables(up, down):
            return {"cell_rise": _table(simulation, results, up, lambda figures, load: figures["delay"][pin]),
                    "rise_transition": _table(simulation, results, up, lambda figures, load: figures["slew"][pin]),
                    "cell_fall": _table(simulation, results, down, lambda figures, load: figures["delay"][pin]),
                    "fall_transition": _table(simulation, results, down, lambda figures, load: figures["slew"][pin])}

        # An arc with several side states gets one group of each, since they differ by up
        # to a whole stage (A to CO of FA_HYB_1) and a table of the slowest misleads STA
        # that sets the side inputs
        for side, positive, up, down in states:
            found.timing.append(liberty.Timing(related, "positive_unate" if positive else "negative_unate",
                                               side if len(states) > 1 else {}, **tables(up, down)))

        for side, positive, up, down in states:
            energy = {edge: _table(simulation, results, edge,
                                   lambda figures, load, edge=edge: edge_shares(cell, edge, figures, load, vdd)[pin])
                      for edge in (up, down)}
            found.power.append(liberty.Power(related, side, energy[up], energy[down]))
    return found


def input_pin(cell, simulation, results, pin):
    """Charge over swing at PIN_SLEW and the lightest load, largest over side states."""
    rises, falls = [], []
    for edge in (edge for edge in edges(cell) if edge.pin == pin):
        charges = [results[Point(edge, slew, 0)]["charge"] for slew in range(len(simulation.slews))]
        farads = abs(measure.interpolate(simulation.slews, charges, PIN_SLEW)) / simulation.corner.vdd
        (rises if edge.rising else falls).append(farads)
    return liberty.InputPin(pin, max(rises + falls), max(rises), max(falls))


def cell_figures(cell, corner, runner, root, kit, jobs):
    simulation = Simulation(cell, corner, runner, root, kit)
    states = simulation.leakage()
    leakage = float(np.mean([watts for _, watts in states]))
    view = liberty.Cell(cell.name, cell.area, leakage, states if cell.inputs else [],
                        filler=CLASSES.get(cell.name) == "CORE SPACER", physical=cell.physical)
    if cell.inputs:
        results = simulation.transients(jobs)
        view.outputs = [output_pin(cell, simulation, results, pin) for pin in cell.outputs]
        view.inputs = [input_pin(cell, simulation, results, pin) for pin in cell.inputs]
    else:
        view.outputs = [liberty.OutputPin(pin, logic.liberty(tree)) for pin, tree in cell.outputs.items()]
    return view, simulation.budget


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def characterise(names, root, corner_names=None, jobs=None, output=None):
    """Write one Liberty file a corner and return [(cell, corner, Budget)]."""
    root = Path(root).resolve()
    jobs = jobs or int(os.environ.get("JOBS") or os.cpu_count())
    try:
        kit = kit_dir().resolve()
    except RuleError as error:
        raise CharacteriseError(str(error)) from None
    chosen = chosen_corners(root, corner_names)
    cells = [read_cell(name, root) for name in names]

    runner = Runner(jobs)
    pairs = [(cell, corner) for corner in chosen for cell in cells]
    with ThreadPoolExecutor(max_workers=len(pairs)) as pool:
        done = list(pool.map(lambda pair: cell_figures(*pair, runner, root, kit, jobs), pairs))

    budgets = []
    for corner in chosen:
        views = [view for (cell, at), (view, _) in zip(pairs, done) if at == corner]
        library = liberty.Library(f"seven_carry_{corner.label}", corner.vdd, corner.temp,
                                  views, max(max(slews) for slews, _ in [(SLEWS, LOADS), *GRIDS.values()]))
        liberty.write(Path(output or root / OUTPUT) / f"seven_carry_{corner.label}.lib", library)
    for (cell, corner), (_, budget) in zip(pairs, done):
        budgets.append((cell.name, corner.name, budget))
    return budgets


def report(budgets, root, stream=sys.stdout):
    rows = ["cell,corner,transients,runs,cpu_s"]
    for name, corner, budget in budgets:
        rows.append(f"{name},{corner},{budget.transients},{budget.runs},{budget.cpu:.2f}")
        print(f"characterise: {name:<14} {corner:<3} {budget.transients:6d} transients "
              f"{budget.runs:4d} runs {budget.cpu:8.1f} CPU s", file=stream)
    total = Budget(sum(budget.transients for *_, budget in budgets), sum(budget.runs for *_, budget in budgets),
                   sum(budget.cpu for *_, budget in budgets))
    print(f"characterise: {'total':<18} {total.transients:6d} transients {total.runs:4d} runs "
          f"{total.cpu:8.1f} CPU s", file=stream)
    path = Path(root) / RUNS / "budget.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the cells and write Liberty at every corner")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", help="corner names of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: JOBS, else the core count)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("-o", "--output", help=f"folder of the Liberty files (default: {OUTPUT})")
    args = parser.parse_args(argv)
    try:
        budgets = characterise(args.cells, args.root, args.corners, args.jobs, args.output)
    except (CharacteriseError, liberty.LibertyError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    report(budgets, args.root)
    return 0


if __name__ == "__main__":
    sys.exit(main())
