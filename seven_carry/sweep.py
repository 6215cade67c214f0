# ------------------------------------------------------------------------------
# sweep.py   supply sweep of RCA4: settling search and power
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, schematic, spiceinit
from .measure import MeasureError, Unsettled

INPUTS    = ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CI")
OUTPUTS   = ("S0", "S1", "S2", "S3", "CO")
PORTS     = INPUTS + OUTPUTS + ("VDD", "VSS")
CELL      = "rca4"
BLOCK_VERILOG = "blocks/rca4/rca4.v"
SUPPLY    = "i(vvdd)"

# Input edges and loads
RAMP     = 20e-12       # s, whole input edge
LEAD     = 20e-12       # s, before the first edge
LOAD     = 3e-15        # F on every output, about one INV_1 input (2.84 fF at tt)

# trtol=1 in place of ngspice's 7, since with 7 the 1.2 V delay grew 4% when the
# window grew 16 times, most of it error of the larger steps
OPTIONS  = "klu method=gear reltol=1e-3 trtol=1"

# Settling search
FIRST_WINDOW  = 2e-9    # s, for the first two points
WINDOW_DELAYS = 4       # first window over the extrapolated delay
DOUBLINGS     = 8       # at most, after the first window
RAIL_SHARE    = 0.1     # of VDD, from the final rail at the end of a window
STEPS         = 200     # largest time step is the window over this
RETRY_STEP    = 0.9     # on the largest step, for the one rerun after a step failure

# Power
PERIOD_DELAYS   = 2     # period over the worst delay
WARMUP_CYCLES   = 1
MEASURED_CYCLES = 1


class SweepError(Exception):
    """A sweep that cannot be run or read."""


class NoCrossing(Unsettled):
    """A waveform that never passes its level within the span asked for."""


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _waveform(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("a waveform holds a value that is not finite")
    if (np.diff(time) < 0).any():
        raise MeasureError("time runs backwards")
    return time, values


def crossing(time, values, level, start, stop=None, rising=None, last=False):
    """Time at which values passes level after start, interpolated between samples.

    rising picks a direction (None takes both), last the latest pass before
    stop in place of the first. NoCrossing is raised when there is none.
    """
    time, values = _waveform(time, values)
    stop = time[-1] if stop is None else stop
    found = [at for direction in ((True, False) if rising is None else (rising,))
             for at in measure.crossings(time, values, level, direction) if start <= at <= stop]
    if not found:
        direction = {None: "pass", True: "rise", False: "fall"}[rising]
        raise NoCrossing(f"does not {direction} through {level:.4g} between {start:.4g} s and {stop:.4g} s "
                         f"(it ends there at {float(np.interp(stop, time, values)):.4g})")
    return max(found) if last else min(found)


def average(time, values, begin, end):
    """Mean of values from begin to end, by the trapezoid rule with the ends interpolated."""
    time, values = _waveform(time, values)
    # ngspice prints its last time point rounded, so an end that far past it is taken as it
    if time[-1] < end <= time[-1] * (1 + 1e-6):
        end = time[-1]
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"{begin:.4g} s to {end:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > begin) & (time < end)
    span = np.concatenate(([begin], time[inside], [end]))
    part = np.interp(span, time, values)
    return float(np.sum((part[1:] + part[:-1]) / 2 * np.diff(span)) / (end - begin))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def sums(levels):
    """{output: level} of the four-bit adder for input levels {input: 0 or 1}."""
    a = sum(levels[f"A{bit}"] << bit for bit in range(4))
    b = sum(levels[f"B{bit}"] << bit for bit in range(4))
    total = a + b + levels["CI"]
    found = {f"S{bit}": (total >> bit) & 1 for bit in range(4)}
    found["CO"] = (total >> 4) & 1
    return found


@dataclasses.dataclass(frozen=True)
class Event:
    """One input edge, with the output levels before and after it."""

    pin: str
    rising: bool
    inputs: dict    # input levels before the edge
    before: dict
    after: dict

    @property
    def name(self):
        return self.pin + ("r" if self.rising else "f")

    @property
    def switching(self):
        return {pin: level for pin, level in self.after.items() if self.before[pin] != level}


def events(states):
    """Events between consecutive input states, and from the last back to the first."""
    found = []
    for number, before in enumerate(states):
        after = states[(number + 1) % len(states)]
        if set(before) != set(INPUTS) or set(after) != set(INPUTS):
            raise SweepError(f"input state {number} does not set exactly the inputs {' '.join(INPUTS)}")
        moved = [pin for pin in INPUTS if before[pin] != after[pin]]
        if len(moved) != 1:
            raise SweepError(f"input states {number} and {(number + 1) % len(states)} differ in "
                             f"{len(moved)} inputs, not one")
        found.append(Event(moved[0], after[moved[0]] == 1, dict(before), sums(before), sums(after)))
    return found


# With A = 15 and B = 0 every bit propagates. CI moves the carry through all
# four bits, and B0 first moves P0, whose DCVSL edge is the cell's slowest
REST = dict.fromkeys(INPUTS, 0) | {"A0": 1, "A1": 1, "A2": 1, "A3": 1}
STATES = (REST, REST | {"CI": 1}, REST, REST | {"B0": 1})
EVENTS = events(STATES)


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Input edges one slot apart: the search window, or the period of the power run."""

    slot: float
    count: int

    def __post_init__(self):
        if not self.slot > 2 * RAMP:
            raise SweepError(f"a slot of {self.slot:.4g} s leaves no room for an input edge of {RAMP:.4g} s")
        if self.count < 1:
            raise SweepError("a schedule needs at least one edge")

    def start(self, number):
        return LEAD + number * self.slot

    def middle(self, number):
        return self.start(number) + RAMP / 2

    @property
    def end(self):
        return self.start(self.count)


def column(pin):
    return f"v({pin.lower()})"


COLUMNS = [column(pin) for pin in OUTPUTS] + [SUPPLY]


# ------------------------------------------------------------------------------
# Settling search
# ------------------------------------------------------------------------------

def event_delay(waves, event, schedule, number, vdd):
    """Delay from the input's 50% to the last output's, within the event's slot.

    Unsettled is raised when a switching output does not cross in the slot, or
    when any output ends the slot more than RAIL_SHARE of VDD from its rail.
    """
    middle, end = schedule.middle(number), schedule.start(number + 1)
    delays = []
    for pin, level in event.after.items():
        volts = waves[column(pin)]
        if pin in event.switching:
            try:
                delays.append(crossing(waves.time, volts, vdd / 2, middle, end, level == 1, last=True) - middle)
            except NoCrossing as error:
                raise NoCrossing(f"after {event.name}, {pin} {error}") from None
        ending = float(np.interp(end, waves.time, volts))
        if abs(ending - level * vdd) > RAIL_SHARE * vdd:
            raise Unsettled(f"after {event.name}, {pin} ends its window at {ending:.4g} V, "
                            f"not within {100 * RAIL_SHARE:g}% of {level * vdd:.4g} V")
    return max(delays)


def worst_delay(waves, events, schedule, vdd):
    """(greatest event delay, its event's name) of a search transient."""
    found = [(event_delay(waves, event, schedule, number, vdd), event.name) for number, event in enumerate(events)]
    return max(found, key=lambda pair: pair[0])


@dataclasses.dataclass
class Point:
    """One VDD of the sweep. A point with a miss gives no figure."""

    vdd: float
    windows: list = dataclasses.field(default_factory=list)
    delay: float = None     # s, worst event
    worst: str = ""
    period: float = None    # s, of the power run
    power: float = None     # W
    miss: str = ""
    cpu: float = 0.0

    @property
    def missed(self):
        return bool(self.miss)

    @property
    def energy(self):
        """Supply energy of one operation."""
        return None if self.missed else self.power * self.period

    @property
    def pdp(self):
        return None if self.missed else self.power * self.delay


def extrapolate(upper, lower, vdd):
    """Delay at vdd from two points above it, log delay taken as linear in VDD."""
    slope = math.log(lower.delay / upper.delay) / (lower.vdd - upper.vdd)
    return lower.delay * math.exp(slope * (vdd - lower.vdd))


def settle(vdd, window, simulate, events=EVENTS, doublings=DOUBLINGS):
    """Point at vdd with its worst delay, the window doubled until every event has settled.

    simulate(vdd, schedule, events, tag) returns (Waves, CPU seconds). After
    doublings doublings the point is a miss.
    """
    if doublings < 0:
        raise SweepError(f"doublings must be 0 or more, not {doublings}")
    point = Point(vdd)
    for _ in range(doublings + 1):
        schedule = Schedule(window, len(events))
        waves, cpu = simulate(vdd, schedule, events, f"search{len(point.windows)}")
        point.windows.append(window)
        point.cpu += cpu
        try:
            point.delay, point.worst = worst_delay(waves, events, schedule, vdd)
            return point
        except Unsettled as error:
            reason = str(error)
        window *= 2
    point.miss = f"not settled in {len(point.windows)} windows up to {point.windows[-1]:.4g} s: {reason}"
    return point


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def measure_power(point, simulate, events=EVENTS):
    """Supply power of the point with one event a period of PERIOD_DELAYS delays, over whole cycles.

    The first WARMUP_CYCLES cycles of the events are left out. A point whose
    outputs do not follow at that rate becomes a miss.
    """
    point.period = PERIOD_DELAYS * point.delay
    schedule = Schedule(point.period, len(events) * (WARMUP_CYCLES + MEASURED_CYCLES))
    waves, cpu = simulate(point.vdd, schedule, events, "power")
    point.cpu += cpu

    for number in range(schedule.count):
        event = events[number % len(events)]
        for pin, level in event.switching.items():
            try:
                crossing(waves.time, waves[column(pin)], point.vdd / 2, schedule.middle(number),
                         schedule.start(number + 1), level == 1)
            except NoCrossing as error:
                point.miss = f"at a period of {point.period:.4g} s, after {event.name} number {number}, {pin} {error}"
                return point

    begin = schedule.start(len(events) * WARMUP_CYCLES)
    point.power = point.vdd * average(waves.time, -waves[SUPPLY], begin, schedule.end)
    return point


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def next_window(points, vdd):
    """First window of the point at vdd, below every point in points (given in falling VDD).

    After a miss the search goes on from twice its last window. With two
    delays known, it is WINDOW_DELAYS times the delay extrapolated from them.
    """
    if points and points[-1].delay is None:
        return 2 * points[-1].windows[-1]
    known = [point for point in points if point.delay is not None]
    if len(known) < 2:
        return FIRST_WINDOW
    upper, lower = known[-2], known[-1]
    if not upper.vdd > lower.vdd > vdd:
        raise SweepError(f"points at {upper.vdd:g} V, {lower.vdd:g} V and {vdd:g} V are not in falling VDD")
    return WINDOW_DELAYS * max(extrapolate(upper, lower, vdd), lower.delay)


def sweep(volts, simulate, events=EVENTS, doublings=DOUBLINGS):
    """Points from the highest VDD down, each searched and then measured for power."""
    if not volts or any(not vdd > 0 for vdd in volts) or len(set(volts)) != len(volts):
        raise SweepError(f"supply points {volts} must be distinct and above zero")
    points = []
    for vdd in sorted(volts, reverse=True):
        point = settle(vdd, next_window(points, vdd), simulate, events, doublings)
        if not point.missed:
            measure_power(point, simulate, events)
        points.append(point)
    return points


def least_pdp(points):
    """The point of least PDP among those without a miss; the higher VDD on a tie."""
    settled = [point for point in points if not point.missed]
    if not settled:
        raise SweepError("every point is a miss, so no point has the least PDP")
    return min(sorted(settled, key=lambda point: -point.vdd), key=lambda point: point.pdp)


def label(vdd):
    return f"{vdd:.2f}".replace(".", "p")


FIGURES = (("delay_ps", "delay", 1e12), ("power_uw", "power", 1e6),
           ("energy_fj", "energy", 1e15), ("pdp_fj", "pdp", 1e15))


def figures(points):
    """'name = number' lines of the points; a miss prints 'failed' for each of its figures."""
    lines = []
    for point in points:
        for name, attribute, scale in FIGURES:
            value = None if point.missed else getattr(point, attribute)
            lines.append(f"{name}_{label(point.vdd)} = " + ("failed" if value is None else f"{value * scale:.6g}"))
        lines.append(f"windows_{label(point.vdd)} = {len(point.windows)}")
    try:
        lines.append(f"vdd_least_pdp = {least_pdp(points).vdd:g}")
    except SweepError:
        lines.append("vdd_least_pdp = failed")
    lines.append(f"sweep_cpu_s = {sum(point.cpu for point in points):.3g}")
    return lines


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def _pwl(pairs):
    return "pwl(" + " ".join(f"{time:.9e} {volts:.6g}" for time, volts in pairs) + ")"


def deck(vdd, schedule, events, header, netlist, title, step_share=1.0):
    """Transient of rca4 with the events one slot apart, repeated to fill the schedule."""
    levels = dict(events[0].inputs)
    waves = {pin: [(0.0, levels[pin] * vdd)] for pin in INPUTS}
    for number in range(schedule.count):
        event = events[number % len(events)]
        if event.inputs != levels:
            raise SweepError(f"{event.name} number {number} does not follow from the edges before it")
        old, new = (0, 1) if event.rising else (1, 0)
        start = schedule.start(number)
        waves[event.pin] += [(start, old * vdd), (start + RAMP, new * vdd)]
        levels[event.pin] = new
    largest = step_share * schedule.slot / STEPS

    lines = [f"* {title}; written by seven_carry/sweep.py",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".option {OPTIONS}",
             f"x{CELL} {' '.join(pin.lower() for pin in PORTS)} {CELL}",
             f"vvdd vdd 0 {vdd:.6g}",
             "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {_pwl(waves[pin] + [(schedule.end, levels[pin] * vdd)])}" for pin in INPUTS]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD:.6g}" for pin in OUTPUTS]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(COLUMNS)}",
              f"tran {largest / 10:.6e} {schedule.end:.9e} 0 {largest:.6e}",
              f"wrdata waves.txt {' '.join(COLUMNS)}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_waves(path, end):
    """Waves of one transient, which must reach end."""
    return measure.read_wrdata(path, COLUMNS, end)


class Spice:
    """ngspice transients of rca4 from one header and one netlist, each in a folder of its own."""

    def __init__(self, header, netlist, folder, pdk_root=None):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        for path, what in ((self.header, "header"), (self.netlist, "netlist")):
            if not path.is_file():
                raise SweepError(f"the {what} {path} is missing")
        self.folder, self.pdk_root = Path(folder), pdk_root

    def __call__(self, vdd, schedule, events, tag):
        folder = self.folder / label(vdd) / tag
        title = f"{CELL} at {vdd:g} V, {tag}, slot {schedule.slot:.4g} s"
        try:
            cpu = self._run(folder, deck(vdd, schedule, events, self.header, self.netlist, title))
        except spiceinit.SpiceError as error:
            # ngspice can stop with 'Timestep too small' where its quiet-time steps end a hair
            # before an input's breakpoint, which a slightly shorter largest step avoids
            log = folder / "ngspice.log"
            if not log.is_file() or "timestep too small" not in log.read_text(errors="replace").lower():
                raise SweepError(str(error)) from None
            retry = folder.with_name(f"{tag}-retry")
            text = deck(vdd, schedule, events, self.header, self.netlist, title + ", shorter step", RETRY_STEP)
            try:
                cpu = self._run(retry, text)
            except spiceinit.SpiceError as again:
                raise SweepError(f"{again}, also with a largest step {RETRY_STEP:g} times as long") from None
            folder = retry
        return read_waves(folder / "waves.txt", schedule.end), cpu

    def _run(self, folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        for old in ("waves.txt", "ngspice.log"):
            (folder / old).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(text)
        _, cpu = spiceinit.run_timed(folder / "deck.sp", folder, self.pdk_root)
        return cpu


# ------------------------------------------------------------------------------
# Stand-in netlist
# ------------------------------------------------------------------------------

def stand_in(verilog=BLOCK_VERILOG, cells="cells"):
    """rca4 from the block's schematic, for benches run before the block is extracted."""
    try:
        text = schematic.block_cdl(verilog, cells)
    except schematic.SchematicError as error:
        raise SweepError(str(error)) from None
    header = re.search(rf"^\.SUBCKT {CELL} (.*)$", text, re.M)
    if not header:
        raise SweepError(f"{verilog} holds no module {CELL}")
    if header.group(1).split() != list(PORTS):
        raise SweepError(f"{verilog}: {CELL} has ports {header.group(1)}, not {' '.join(PORTS)}")

    # The kit's MOS models are subcircuits in ngspice, so each M device becomes an X instance
    body = [re.sub(r"^m", "XM", line, flags=re.I) for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join([f"* Generated by seven_carry/sweep.py from {verilog}; do not edit.",
                      f"* Schematic {CELL} that stands in for the extracted block", *body, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the schematic stand-in of rca4")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--verilog", default=BLOCK_VERILOG)
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args(argv)
    try:
        text = stand_in(args.verilog, args.cells)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    except (SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
