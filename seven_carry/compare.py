# ------------------------------------------------------------------------------
# compare.py   library cells beside the kit's on one extracted bench
# ------------------------------------------------------------------------------
"""Delay, energy, pin capacitance and area of each library design and its kit pair.

Both sides are netlists of signoff extract. Every input pin is driven by an
extracted sg13g2_inv_1 whose own input ramps in 100 ps, so that a pin that
reaches source and drain draws its current from a real stage.
"""

import argparse
import dataclasses
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import logic, measure, rules
from .characterise import MODELS, OPTIONS, Budget, CharacteriseError, Edge, Runner, area, subckt_ports
from .functions import FUNCTIONS
from .measure import MeasureError, Unsettled
from .rules import RuleError, kit_dir
from .template import M2_OFFSET, M2_PITCH, ROW_HEIGHT, SITE_WIDTH

RUNS        = "build/compare"
KIT_NETLIST = "build/compare/kit/{cell}.spice"
NETLIST     = "build/extracted/{cell}.spice"
LEF         = "build/lef/{cell}.lef"
PAGE        = "doc/results/kit_comparison.rst"
PLOT        = "build/compare/delay_energy.png"
PENDING     = "signoff/pending"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF     = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CONFIG      = "signoff/seven_carry.toml"

DRIVER       = "sg13g2_inv_1"
DRIVER_PORTS = ("A", "Y", "VDD", "VSS")
DRIVER_RAMP  = 100e-12       # 0 to 100% of the driver's own input, s
RAMP_START  = 50e-12        # s
LOAD        = 10e-15        # F on every output
RIPPLE_LOAD = 2e-15         # F on every output of the ripples
VOLTS       = (1.2, 0.6)
TEMPERATURE = 25

# Windows start here and double until every edge has settled
FIRST_WINDOW = {1.2: 2e-9, 0.6: 40e-9}
ROUNDS       = 6
STEPS        = 400          # largest time step is the window over this


class CompareError(Exception):
    """A design, netlist or run that cannot give its comparison figures."""


# ------------------------------------------------------------------------------
# Designs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    nets: dict      # port: net


@dataclasses.dataclass
class Design:
    name: str
    side: str               # library or kit
    inputs: list
    outputs: list
    instances: list
    evaluate: object        # {input: level} -> {output: level}
    load: float = LOAD
    volts: tuple = VOLTS
    states: list = None     # [(pin, side levels)] walked; every state when None
    area: float = 0.0
    cells: int = 0          # instances of a library design of one cell
    metal2: float = None    # share of Metal2 tracks free over a library cell

    @property
    def cell_names(self):
        return sorted({instance.cell for instance in self.instances})


def from_functions(functions):
    trees = {pin: logic.parse(text) for pin, text in functions.items()}
    return lambda levels: {pin: logic.evaluate(tree, levels) for pin, tree in trees.items()}


def adder_function(bits):
    def evaluate(levels):
        a = sum(levels[f"A{bit}"] << bit for bit in range(bits)) if bits > 1 else levels["A"]
        b = sum(levels[f"B{bit}"] << bit for bit in range(bits)) if bits > 1 else levels["B"]
        total = a + b + levels["CI"]
        if bits == 1:
            return {"S": total & 1, "CO": total >> 1}
        return {f"S{bit}": (total >> bit) & 1 for bit in range(bits)} | {"CO": total >> bits}
    return evaluate


def ripple_ports():
    inputs = [f"A{bit}" for bit in range(4)] + [f"B{bit}" for bit in range(4)] + ["CI"]
    return inputs, [f"S{bit}" for bit in range(4)] + ["CO"]


# CI toggles with A = 1111 and B = 0000, so the carry ripples through every bit
RIPPLE_STATES = [("CI", {f"A{bit}": 1 for bit in range(4)} | {f"B{bit}": 0 for bit in range(4)})]


def library_designs():
    designs = []
    for cell in ("INV_1", "XOR2_DCVSL_1", "FA_HYB_1"):
        functions = FUNCTIONS[cell]
        inputs = sorted({name for text in functions.values() for name in logic.names(logic.parse(text))})
        designs.append(Design(cell, "library", inputs, list(functions),
                              [Instance("dut", cell, {port: port for port in inputs + list(functions)})],
                              from_functions(functions), cells=1))
    inputs, outputs = ripple_ports()
    chain = []
    for bit in range(4):
        carry_in = "CI" if bit == 0 else f"c{bit}"
        carry_out = "CO" if bit == 3 else f"c{bit + 1}"
        chain.append(Instance(f"fa{bit}", "FA_HYB_1", {"A": f"A{bit}", "B": f"B{bit}", "CI": carry_in,
                                                       "S": f"S{bit}", "CO": carry_out}))
    designs.append(Design("RIPPLE4_FA_HYB_1", "library", inputs, outputs, chain, adder_function(4),
                          load=RIPPLE_LOAD, volts=(1.2,), states=RIPPLE_STATES, cells=4))
    return designs


def xor_pair():
    """sg13g2_xor2_1 and sg13g2_xnor2_1 on the same inputs, the kit's pair for XOR2_DCVSL_1."""
    return Design("sg13g2_xor2_1+sg13g2_xnor2_1", "kit", ["A", "B"], ["X", "XN"],
                  [Instance("xor", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "X"}),
                   Instance("xnor", "sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "XN"})],
                  from_functions({"X": "A ^ B", "XN": "~(A ^ B)"}))


def kit_designs(mapped):
    """The kit's designs; mapped holds the yosys netlists of the full adder and the 4-bit adder."""
    designs = [
        Design("sg13g2_inv_1", "kit", ["A"], ["Y"], [Instance("dut", "sg13g2_inv_1", {"A": "A", "Y": "Y"})],
               from_functions({"Y": "~A"})),
        Design("sg13g2_xor2_1", "kit", ["A", "B"], ["X"],
               [Instance("dut", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "X"})], from_functions({"X": "A ^ B"})),
        xor_pair(),
        Design("kit_fa", "kit", ["A", "B", "CI"], ["S", "CO"], mapped["kit_fa"], adder_function(1)),
    ]
    inputs, outputs = ripple_ports()
    designs.append(Design("kit_rca4", "kit", inputs, outputs, mapped["kit_rca4"], adder_function(4),
                          load=RIPPLE_LOAD, volts=(1.2,), states=RIPPLE_STATES))
    return designs


# ------------------------------------------------------------------------------
# Kit adders from yosys and abc
# ------------------------------------------------------------------------------

ADDERS = """// Generated by seven_carry/compare.py; the kit's adders as a user writes them
module kit_fa (input a, input b, input ci, output s, output co);
  assign {co, s} = a + b + ci;
endmodule

module kit_rca4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule
"""


def pin_name(net):
    """Design pin of a yosys port net: a -> A, a[2] -> A2."""
    match = re.fullmatch(r"([a-z]+)(?:\[(\d+)\])?", net)
    if not match:
        return None
    return match.group(1).upper() + (match.group(2) or "")


def read_mapped(text, top, ports):
    """Instances of a flat yosys netlist written with write_verilog -noattr."""
    module = re.search(rf"^module\s+{re.escape(top)}\b.*?^endmodule", text, re.M | re.S)
    if not module:
        raise CompareError(f"the mapped netlist holds no module {top}")
    body = module.group(0)
    if re.search(r"^\s*assign\b", body, re.M):
        raise CompareError(f"the mapped {top} holds an assign, which the bench cannot simulate")
    instances = []
    for cell, name, connections in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.M | re.S):
        nets = {}
        for port, net in re.findall(r"\.(\w+)\(([^)]*)\)", connections):
            net = net.strip()
            nets[port] = pin_name(net) if pin_name(net) in ports else "n" + re.sub(r"\W", "_", net).strip("_")
        instances.append(Instance(re.sub(r"\W", "_", name).strip("_") or "u", cell, nets))
    cells = len(re.findall(r"^\s*(\w+)\s+\S+\s*\(", body, re.M)) - 1
    if not instances or len(instances) != cells:
        raise CompareError(f"the mapped {top} holds {cells} instances, of which {len(instances)} could be read")
    used = {net for instance in instances for net in instance.nets.values()}
    if not set(ports) <= used:
        raise CompareError(f"the mapped {top} leaves {', '.join(sorted(set(ports) - used))} unconnected")
    return instances


def map_adders(folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    source, liberty = folder / "adders.v", kit / KIT_LIBERTY
    source.write_text(ADDERS)
    found = {}
    for top, ports in (("kit_fa", ["A", "B", "CI", "S", "CO"]), ("kit_rca4", sum(ripple_ports(), []))):
        output = folder / f"{top}.v"
        script = (f"read_verilog {source}; synth -top {top} -flatten; abc -liberty {liberty}; "
                  f"opt_clean; write_verilog -noattr {output}")
        # abc hangs under a long TMPDIR where TERM is unset
        environment = os.environ | {"TMPDIR": "/tmp"}
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=environment)
        if result.returncode or not output.is_file():
            raise CompareError(f"yosys could not map {top}: {(result.stderr or result.stdout).strip()[-300:]}")
        found[top] = read_mapped(output.read_text(), top, ports)
    return found


# ------------------------------------------------------------------------------
# Netlists and areas
# ------------------------------------------------------------------------------

def netlist_path(root, cell, netlists=None):
    """The extracted netlist of a cell, or the one that netlists names for it."""
    if netlists and cell in netlists:
        return Path(netlists[cell])
    return Path(root) / (KIT_NETLIST if cell.startswith("sg13g2_") else NETLIST).format(cell=cell)


def ports_of(root, cell, netlists=None):
    path = netlist_path(root, cell, netlists)
    if not path.is_file():
        raise CompareError(f"{path} is missing; run make compare")
    try:
        return subckt_ports(path, cell)
    except CharacteriseError as error:
        raise CompareError(str(error)) from None


def extract_kit(root, cells, jobs):
    command = ["signoff", "extract", CONFIG, *cells, "-j", str(jobs), "--out", f"{RUNS}/extract",
               "--to", str(Path(KIT_NETLIST).parent)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise CompareError(f"signoff extract of the kit cells failed: {(result.stderr or result.stdout).strip()[-300:]}")
    for cell in cells:
        ports_of(root, cell)


def design_area(root, design, kit):
    try:
        return sum(area(kit / KIT_LEF if instance.cell.startswith("sg13g2_") else Path(root) / LEF.format(cell=instance.cell),
                        instance.cell) for instance in design.instances)
    except CharacteriseError as error:
        raise CompareError(str(error)) from None


def free_tracks(lef, cell, rule_values):
    """(free, all) vertical Metal2 tracks over a cell that no Metal2 shape of its LEF comes near."""
    text = Path(lef).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}", text, re.M | re.S)
    if not macro:
        raise CompareError(f"{lef} has no MACRO {cell}")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", macro.group(1))
    width = float(size.group(1))
    shapes, layer = [], None
    for line in macro.group(1).splitlines():
        found = re.match(r"\s*LAYER (\S+) ;", line)
        if found:
            layer = found.group(1)
        rect = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
        if rect and layer == "Metal2":
            shapes.append(tuple(map(float, rect.groups())))
    # A wire of the minimum width on the track must keep Mn.b to every shape
    reach = rule_values["Mn_a"] / 2 + rule_values["Mn_b"]
    tracks = [M2_OFFSET + M2_PITCH * k for k in range(round(width / M2_PITCH))]
    free = [x for x in tracks if not any(x1 < x + reach - 1e-6 and x2 > x - reach + 1e-6 for x1, _, x2, _ in shapes)]
    return len(free), len(tracks)


# ------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------

def switching(design, trial):
    before, after = design.evaluate(trial.levels(False)), design.evaluate(trial.levels(True))
    return {pin: after[pin] for pin in design.outputs if before[pin] != after[pin]}


def trials(design):
    """Every single-input transition that changes an output, or the design's own states."""
    if design.states is not None:
        states = [(pin, side) for pin, side in design.states]
    else:
        states = [(pin, side) for pin in design.inputs
                  for side in logic.vectors([other for other in design.inputs if other != pin])]
    found = []
    for pin, side in states:
        for rising in (True, False):
            trial = Edge(pin, rising, tuple(side.items()))
            if switching(design, trial):
                found.append(trial)
    if not found:
        raise CompareError(f"{design.name}: no transition changes an output")
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def node(name, kind):
    return f"{kind}_{name.lower()}"


class Bench:
    """Transients of one design at one supply, each in a folder of its own."""

    def __init__(self, design, vdd, root, kit, runner, netlists=None, folder=None):
        self.design, self.vdd, self.root, self.kit, self.runner = design, vdd, Path(root), kit, runner
        self.netlists = netlists or {}
        self.folder = Path(folder or self.root / RUNS / "runs") / f"{design.name}_{vdd:.2f}".replace(".", "p")
        self.budget = Budget()
        self.trials = trials(design)
        self.vectors = ([f"v({node(pin, 'dut')})" for pin in design.inputs]
                        + [f"v({node(pin, 'out')})" for pin in design.outputs]
                        + ["i(vvdd)"] + [f"i(v{node(pin, 'pin')})" for pin in design.inputs])

    def header(self):
        design, lines = self.design, []
        cells = sorted(set(design.cell_names) | {DRIVER})
        lines += [f"* {design.name} at tt and {self.vdd:g} V; written by seven_carry/compare.py",
                  f".lib {self.kit / MODELS} mos_tt"]
        lines += [f'.include "{netlist_path(self.root, cell, self.netlists).resolve()}"' for cell in cells]
        lines += [f".temp {TEMPERATURE}", f".option {OPTIONS}",
                  f"vvdd vdd 0 {self.vdd:g}", "vvss vss 0 0"]

        driver = ports_of(self.root, DRIVER, self.netlists)
        lacking = [port for port in DRIVER_PORTS if port not in driver]
        if lacking:
            raise CompareError(f"driver {DRIVER} has no port {', '.join(lacking)} (its ports are {' '.join(driver)})")
        extra = [port for port in driver if port not in DRIVER_PORTS]
        if extra:
            raise CompareError(f"driver {DRIVER} has ports {', '.join(extra)} that the bench does not drive")
        for pin in design.inputs:
            nets = {"A": node(pin, "drive"), "Y": node(pin, "driven"), "VDD": "vdd", "VSS": "vss"}
            lines += [f"v{node(pin, 'drive')} {node(pin, 'drive')} 0 pwl(0 0 1 0)",
                      f"x{node(pin, 'driver')} {' '.join(nets[port] for port in driver)} {DRIVER}",
                      f"v{node(pin, 'pin')} {node(pin, 'driven')} {node(pin, 'dut')} 0"]

        for instance in design.instances:
            ports = ports_of(self.root, instance.cell, self.netlists)
            nets = []
            for port in ports:
                if port in ("VDD", "VSS"):
                    nets.append(port.lower())
                elif port not in instance.nets:
                    raise CompareError(f"{design.name}: port {port} of {instance.cell} ({instance.name}) is not connected")
                else:
                    net = instance.nets[port]
                    nets.append(node(net, "dut") if net in design.inputs else
                                node(net, "out") if net in design.outputs else node(net, "inner"))
            extra = set(instance.nets) - set(ports)
            if extra:
                raise CompareError(f"{design.name}: {instance.cell} has no port {', '.join(sorted(extra))}")
            lines.append(f"x{instance.name}_{instance.cell.lower()} {' '.join(nets)} {instance.cell}")
        lines += [f"c{node(pin, 'out')} {node(pin, 'out')} 0 {design.load:.6e}" for pin in design.outputs]
        return lines

    def sources(self, trial, end):
        """Driver inputs of one trial: each is the inverse of its pin's level."""
        lines = []
        for pin in self.design.inputs:
            if pin == trial.pin:
                start, stop = (self.vdd, 0) if trial.rising else (0, self.vdd)
                pairs = [(0, start), (RAMP_START, start), (RAMP_START + DRIVER_RAMP, stop), (end, stop)]
            else:
                level = (1 - dict(trial.side)[pin]) * self.vdd
                pairs = [(0, level), (end, level)]
            text = " ".join(f"{time:.6e} {volts:g}" for time, volts in pairs)
            lines.append(f"alter @v{node(pin, 'drive')}[pwl] = [ {text} ]")
        return lines

    def deck(self, runs, title):
        lines = self.header()
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(self.vectors)}"]
        for number, (trial, end) in enumerate(runs):
            largest = end / STEPS
            lines += [f"* {trial.name}"] + self.sources(trial, end)
            lines += [f"tran {largest / 10:.6e} {end:.6e} 0 {largest:.6e}",
                      f"wrdata t{number}.txt {' '.join(self.vectors)}", "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join([f"* {title}"] + lines)

    # Figures of one transient

    def figures(self, trial, waves):
        return trial_figures(self.design, trial, waves, self.vdd)

    def run(self):
        """{trial: figures}; a trial whose edges outlast its window runs again with twice the window."""
        where = f"{self.design.name} at {self.vdd:g} V"

        def simulate(runs, round_number):
            folder = self.folder / f"round{round_number}"
            try:
                self.runner(self.deck(runs, f"{self.design.name}, round {round_number}"), folder, self.budget, len(runs))
            except CharacteriseError as error:
                raise CompareError(f"{where}: {error}") from None
            return folder

        def read(folder, number, trial, end):
            try:
                return self.figures(trial, measure.read_wrdata(folder / f"t{number}.txt", self.vectors, end))
            except Unsettled:
                raise
            except MeasureError as error:
                raise CompareError(f"{where}, {trial.name}: {error}") from None

        results, unsettled = measure.settle({trial: FIRST_WINDOW[self.vdd] for trial in self.trials}, simulate, read,
                                            lambda trial, end: 2 * end, ROUNDS)
        if unsettled:
            trial, reason = next(iter(unsettled.items()))
            raise CompareError(f"{where}, {trial.name}: the edge outlasted {ROUNDS} doublings of its window ({reason})")
        return results


def trial_figures(design, trial, waves, vdd):
    """Delays to each switching output, supply energy and the pin's charge of one transient."""
    moved = switching(design, trial)
    before = design.evaluate(trial.levels(False))
    pin_middle, pin_slew, quiet = measure.edge(waves.time, waves[f"v({node(trial.pin, 'dut')})"], 0.0, vdd,
                                               trial.rising, f"pin {trial.pin}")
    delays, slews = {}, {}
    for pin in design.outputs:
        volts = waves[f"v({node(pin, 'out')})"]
        if pin in moved:
            crossing, slews[pin], last = measure.edge(waves.time, volts, 0.0, vdd, moved[pin] == 1, pin)
            delays[pin], quiet = crossing - pin_middle, max(quiet, last)
        else:
            measure.holds(volts, before[pin] * vdd, vdd, pin)
    supply = -waves["i(vvdd)"]
    measure.check_tail(waves.time, supply, quiet)
    return {"delay": delays, "slew": slews, "pin_slew": pin_slew,
            "energy": vdd * measure.charge(waves.time, supply),
            "pin_charge": abs(measure.charge(waves.time, waves[f"i(v{node(trial.pin, 'pin')})"]))}


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def worst(items, key):
    """The item of largest key; the first in order on a tie."""
    items = list(items)
    if not items:
        raise CompareError("nothing to pick the worst of")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def summary(design, results, vdd):
    """Figures of one design at one supply from its trial results."""
    arcs = [(trial, pin, delay) for trial, figures in results.items() for pin, delay in figures["delay"].items()]
    slowest = worst(arcs, key=lambda arc: arc[2])
    energies = [figures["energy"] for figures in results.values()]
    pins = {}
    for trial, figures in results.items():
        pins[trial.pin] = max(pins.get(trial.pin, 0.0), figures["pin_charge"] / vdd)
    outputs = [pin for pin in design.outputs if any(out == pin for _, out, _ in arcs)]
    each = {pin: [delay for _, out, delay in arcs if out == pin] for pin in outputs}
    return {"worst_delay": slowest[2], "worst_arc": f"{slowest[0].name} to {slowest[1]}",
            "mean_delay": float(np.mean([delay for _, _, delay in arcs])),
            "worst_energy": worst(energies, key=lambda value: value), "mean_energy": float(np.mean(energies)),
            "pin_capacitance": pins, "transitions": len(results),
            "output_delay": {pin: worst(each[pin], key=lambda value: value) for pin in outputs},
            "output_mean": {pin: float(np.mean(each[pin])) for pin in outputs},
            "trials": [{"trial": trial.name, "pin": trial.pin, "rising": trial.rising, "side": dict(trial.side),
                        "delay": figures["delay"], "slew": figures["slew"], "pin_slew": figures["pin_slew"],
                        "energy": figures["energy"], "pin_charge": figures["pin_charge"]}
                       for trial, figures in results.items()]}


# ------------------------------------------------------------------------------
# Pairs and targets
# ------------------------------------------------------------------------------

# (library design, kit design); the targets name their pair by the library design and the kit design
PAIRS = [
    ("INV_1", "sg13g2_inv_1"),
    ("XOR2_DCVSL_1", "sg13g2_xor2_1"),
    ("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1"),
    ("FA_HYB_1", "kit_fa"),
    ("RIPPLE4_FA_HYB_1", "kit_rca4"),
]


@dataclasses.dataclass(frozen=True)
class Target:
    design: str
    kit: str
    figure: str     # key of the figure, see FIGURES
    kind: str       # ratio (library over kit) or value (library alone)
    most: float = None
    least: float = None

    @property
    def key(self):
        return f"compare:{self.design}:{self.figure}"


TARGETS = [
    Target("INV_1", "sg13g2_inv_1", "area", "ratio", most=1.0),
    Target("INV_1", "sg13g2_inv_1", "mean_energy_1p2", "ratio", most=1.0),
    Target("INV_1", "sg13g2_inv_1", "worst_delay_1p2", "ratio", most=1.1),
    Target("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1", "sites", "value", most=12),
    Target("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1", "worst_delay_1p2", "ratio", most=1.2),
    Target("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1", "mean_energy_1p2", "ratio", most=1.0),
    Target("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1", "worst_delay_0p6", "ratio", most=3.0),
    Target("XOR2_DCVSL_1", "sg13g2_xor2_1+sg13g2_xnor2_1", "metal2_free", "value", least=0.5),
    Target("FA_HYB_1", "kit_fa", "sites", "value", most=24),
    Target("FA_HYB_1", "kit_fa", "worst_delay_1p2", "ratio", most=1.0),
    Target("FA_HYB_1", "kit_fa", "mean_energy_1p2", "ratio", most=1.0),
    Target("FA_HYB_1", "kit_fa", "worst_delay_0p6", "ratio", most=3.0),
    Target("FA_HYB_1", "kit_fa", "pin_a", "value", most=10e-15),
    Target("FA_HYB_1", "kit_fa", "pin_b", "value", most=10e-15),
    Target("FA_HYB_1", "kit_fa", "metal2_free", "value", least=0.5),
    Target("RIPPLE4_FA_HYB_1", "kit_rca4", "worst_delay_1p2", "ratio", most=1.2),
]

# key: (label, unit, scale)
FIGURES = {
    "area":            ("area",                               "um2", 1),
    "sites":           ("width",                              "sites", 1),
    "worst_delay_1p2": ("worst delay, 1.2 V",                 "ps", 1e12),
    "mean_delay_1p2":  ("mean delay, 1.2 V",                  "ps", 1e12),
    "worst_energy_1p2": ("worst energy per transition, 1.2 V", "fJ", 1e15),
    "mean_energy_1p2": ("mean energy per transition, 1.2 V",  "fJ", 1e15),
    "worst_delay_0p6": ("worst delay, 0.6 V",                 "ps", 1e12),
    "mean_delay_0p6":  ("mean delay, 0.6 V",                  "ps", 1e12),
    "mean_energy_0p6": ("mean energy per transition, 0.6 V",  "fJ", 1e15),
    "pin_a":           ("pin capacitance of A, 1.2 V",        "fF", 1e15),
    "pin_b":           ("pin capacitance of B, 1.2 V",        "fF", 1e15),
    "pin_ci":          ("pin capacitance of CI, 1.2 V",       "fF", 1e15),
    "metal2_free":     ("share of Metal2 tracks free over the cell", "1", 1),
}


def volts_key(vdd):
    return f"{vdd:.1f}".replace(".", "p")


def design_figures(design, summaries):
    """{figure key: value in SI units} of one design."""
    found = {"area": design.area}
    if design.side == "library" and design.cells == 1:
        found["sites"] = round(design.area / (SITE_WIDTH * ROW_HEIGHT))
    for vdd in design.volts:
        figures = summaries[(design.name, vdd)]
        suffix = volts_key(vdd)
        found[f"worst_delay_{suffix}"] = figures["worst_delay"]
        found[f"mean_delay_{suffix}"] = figures["mean_delay"]
        found[f"mean_energy_{suffix}"] = figures["mean_energy"]
        found[f"worst_energy_{suffix}"] = figures["worst_energy"]
    if 1.2 in design.volts and design.states is None:
        for pin, farads in summaries[(design.name, 1.2)]["pin_capacitance"].items():
            found[f"pin_{pin.lower()}"] = farads
    if design.metal2 is not None:
        found["metal2_free"] = design.metal2
    return found


def judge(target, figures):
    """(value the target judges, met) of one target."""
    library = figures[target.design].get(target.figure)
    if library is None:
        raise CompareError(f"{target.design} has no figure {target.figure}")
    value = library
    if target.kind == "ratio":
        kit = figures[target.kit].get(target.figure)
        if not kit:
            raise CompareError(f"{target.kit} has no figure {target.figure}")
        value = library / kit
    met = (target.most is None or value <= target.most) and (target.least is None or value >= target.least)
    return value, met


def pending_keys(path):
    """compare: keys of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    keys = []
    for line in path.read_text().splitlines():
        if line.startswith("compare:"):
            keys.append(line.split()[0])
    return keys


def pending_rows(judged, figures):
    """A row of the pending list for every unmet target, with the figure reached."""
    rows = []
    for target in TARGETS:
        value, met = judged[target]
        if met:
            continue
        _, unit, scale = FIGURES[target.figure]
        mine = shown(target.figure, figures[target.design][target.figure], scale)
        unit_text = "" if unit == "1" else f" {unit}"
        if target.kind == "ratio":
            theirs = shown(target.figure, figures[target.kit][target.figure], scale)
            reason = (f"{mine}{unit_text} against {theirs}{unit_text} of {target.kit} ({number(value)} times); "
                      f"the target is {target_text(target)}")
        else:
            reason = f"{mine}{unit_text}; the target is {target_text(target)}"
        rows.append(f"{target.key:<44} {reason}")
    return rows


def check_pending(unmet, keys):
    """Messages for every unmet target without its row and every row whose target is met or unknown."""
    problems = [f"{key} is not met and has no row in {PENDING}" for key in sorted(unmet) if key not in keys]
    problems += [f"{key} stands in {PENDING} but its target is met or unknown" for key in keys if key not in unmet]
    return problems


# ------------------------------------------------------------------------------
# Page and plot
# ------------------------------------------------------------------------------

def number(value):
    if value == 0 or not np.isfinite(value):
        return f"{value:g}"
    digits = max(0, 2 - int(np.floor(np.log10(abs(value)))))
    return f"{value:.{digits}f}" if digits else f"{round(value):d}"


def shown(key, value, scale):
    if value is None:
        return "-"
    return str(value) if key == "sites" else number(value * scale)


def table(rows, header):
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def target_text(target):
    if target is None:
        return "none"
    bound = target.most if target.most is not None else target.least
    word = "at most" if target.most is not None else "at least"
    if target.figure.startswith("pin_"):
        return f"{word} {bound * 1e15:g} fF"
    if target.kind == "ratio":
        return f"{word} {bound:g} times the kit's"
    unit = FIGURES[target.figure][1]
    return f"{word} {bound:g}" + ("" if unit == "1" else f" {unit}")


def page(designs, figures, judged, summaries, budget):
    lines = [".. ------------------------------------------------------------------------------",
             ".. kit_comparison.rst   library designs beside the kit's on one bench",
             ".. ------------------------------------------------------------------------------",
             "..",
             ".. Generated by seven_carry/compare.py (make compare); do not edit.", "",
             "==============================",
             "Library beside the kit's cells",
             "==============================", "",
             "1 Bench", "=======", "",
             "Each library design is simulated beside the kit's design for the same function. Both are netlists "
             "written by ``signoff extract``, the library's from the build and the kit's from its GDS and CDL under "
             "``PDK_ROOT``. Every input pin is driven by an extracted sg13g2_inv_1 whose own input ramps from rail to "
             "rail in 100 ps, and every output carries 10 fF (2 fF in the ripples). The bench walks every single-input "
             "transition that changes an output, at tt and 25 C with 1.2 V and 0.6 V on the cells and their drivers. "
             "Delay is taken from 50% of the cell's input pin to 50% of each output that switches. Energy is the "
             "supply energy of one transition, drivers included, less the standing current. Pin capacitance is the "
             "largest charge that the pin draws over one transition, divided by VDD. The ripples walk CI with "
             "A = 1111 and B = 0000 at 1.2 V. The kit's full adder and 4-bit adder are what yosys and abc map from "
             "``a + b + ci`` onto the kit's typical Liberty.", "",
             f"Every figure on this page was made by ``make compare`` (``python -m seven_carry.compare``) in the "
             f"``make check`` run that wrote the page. That run took {budget.transients} transients in "
             f"{budget.runs} ngspice runs.", ""]

    lines += ["2 Designs", "=========", "",
              "The designs on the bench are listed below with their instances and areas.", ""]
    rows = []
    for design in designs:
        counts = {}
        for instance in design.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        cells = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
        rows.append([design.name, cells, number(design.area), str(len(trials(design)))])
    lines += table(rows, ["Design", "Instances", "Area (um2)", "Transitions"]) + [""]

    lines += ["3 Figures", "=========", "",
              "Each pair is given below with the library figure, the kit figure, their ratio and the target that "
              "the plan sets. A target that is not met stands in ``signoff/pending``.", ""]
    section = 1
    for library, kit in PAIRS:
        title = f"3.{section} {library} beside {kit}"
        lines += [title, "-" * len(title), "", f"The figures of {library} and {kit} are given below.", ""]
        rows = []
        keys = [key for key in FIGURES if key in figures[library] or key in figures[kit]]
        for key in keys:
            label, unit, scale = FIGURES[key]
            target = next((target for target in TARGETS
                           if (target.design, target.kit, target.figure) == (library, kit, key)), None)
            mine, theirs = figures[library].get(key), figures[kit].get(key)
            ratio = number(mine / theirs) if mine is not None and theirs else "-"
            result = "-" if target is None else ("met" if judged[target][1] else "not met")
            rows.append([f"{label} ({unit})" if unit != "1" else label, shown(key, mine, scale),
                         shown(key, theirs, scale), ratio, target_text(target), result])
        lines += table(rows, ["Figure", library, kit, "Ratio", "Target", "Result"]) + [""]
        section += 1

    lines += ["4 Delay to each output", "======================", "",
              "The worst and mean delay from the switching input pin to each output are given below in ps. In the "
              "ripples every delay is taken from CI.", ""]
    rows = []
    for design in designs:
        for vdd in design.volts:
            found = summaries[(design.name, vdd)]
            rows += [[design.name, f"{vdd:g}", pin, number(found["output_delay"][pin] * 1e12),
                      number(found["output_mean"][pin] * 1e12)] for pin in found["output_delay"]]
    lines += table(rows, ["Design", "VDD (V)", "Output", "Worst", "Mean"]) + [""]

    lines += ["5 Slowest transitions", "=====================", "",
              "The slowest transition of each design at each supply is given below. A transition is named by its "
              "input, r or f for its edge, and the levels of the other inputs.", ""]
    rows = []
    for design in designs:
        for vdd in design.volts:
            figures_at = summaries[(design.name, vdd)]
            rows.append([design.name, f"{vdd:g}", figures_at["worst_arc"], number(figures_at["worst_delay"] * 1e12)])
    lines += table(rows, ["Design", "VDD (V)", "Transition", "Delay (ps)"]) + [""]
    return "\n".join(lines)


def plot(designs, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 5))
    for design in designs:
        if "mean_energy_1p2" not in figures[design.name]:
            continue
        x, y = figures[design.name]["mean_energy_1p2"] * 1e15, figures[design.name]["worst_delay_1p2"] * 1e12
        axes.scatter(x, y, marker="o" if design.side == "library" else "s")
        axes.annotate(design.name, (x, y), fontsize=7, xytext=(4, 4), textcoords="offset points")
    axes.set_xlabel("mean energy per transition at 1.2 V (fJ)")
    axes.set_ylabel("worst delay at 1.2 V (ps)")
    axes.set_title("seven_carry beside the kit, tt, 25 C")
    axes.grid(True, alpha=0.3)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def compare(root, jobs):
    root = Path(root).resolve()
    try:
        kit = kit_dir().resolve()
        rule_values = rules.rules()
    except RuleError as error:
        raise CompareError(str(error)) from None

    mapped = map_adders(root / RUNS / "mapped", kit)
    designs = library_designs() + kit_designs(mapped)
    kit_cells = sorted({cell for design in designs for cell in design.cell_names if cell.startswith("sg13g2_")} | {DRIVER})
    extract_kit(root, kit_cells, jobs)

    for design in designs:
        design.area = design_area(root, design, kit)
        if design.side == "library" and design.cells == 1:
            free, every = free_tracks(root / LEF.format(cell=design.name), design.name, rule_values)
            design.metal2 = free / every

    runner = Runner(jobs)
    benches = [Bench(design, vdd, root, kit, runner) for design in designs for vdd in design.volts]
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        done = list(pool.map(lambda bench: bench.run(), benches))
    summaries = {(bench.design.name, bench.vdd): summary(bench.design, results, bench.vdd)
                 for bench, results in zip(benches, done)}

    figures = {design.name: design_figures(design, summaries) for design in designs}
    judged = {target: judge(target, figures) for target in TARGETS}
    budget = Budget(sum(bench.budget.transients for bench in benches), sum(bench.budget.runs for bench in benches),
                    sum(bench.budget.cpu for bench in benches))
    return designs, figures, judged, summaries, benches, budget


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the library designs beside the kit's and write the page")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: JOBS, else the core count)")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    jobs = args.jobs or int(os.environ.get("JOBS") or os.cpu_count())
    try:
        designs, figures, judged, summaries, benches, budget = compare(root, jobs)
        text = page(designs, figures, judged, summaries, budget)
        (root / PAGE).parent.mkdir(parents=True, exist_ok=True)
        (root / PAGE).write_text(text + "\n")
        plot(designs, figures, root / PLOT)
        results = {"figures": figures,
                   "summaries": {f"{name}@{vdd:g}": values for (name, vdd), values in summaries.items()},
                   "targets": {target.key: {"value": judged[target][0], "met": judged[target][1]} for target in TARGETS}}
        (root / RUNS / "results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
        (root / RUNS / "pending_rows.txt").write_text("\n".join(pending_rows(judged, figures)) + "\n")
        unmet = {target.key for target in TARGETS if not judged[target][1]}
        problems = check_pending(unmet, pending_keys(root / PENDING))
    except (CompareError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    for bench in benches:
        print(f"compare: {bench.design.name:<30} {bench.vdd:4.2f} V {bench.budget.transients:4d} transients "
              f"{bench.budget.runs:3d} runs {bench.budget.cpu:7.1f} CPU s")
    print(f"compare: {'total':<37} {budget.transients:4d} transients {budget.runs:3d} runs {budget.cpu:7.1f} CPU s")
    for target in TARGETS:
        value, met = judged[target]
        print(f"compare: {target.key:<40} {value:.4g} {'met' if met else 'not met'}")
    for problem in problems:
        print(f"compare: {problem}", file=sys.stderr)
    if problems:
        print(f"compare: the rows of the unmet targets are in {RUNS}/pending_rows.txt", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
