# ------------------------------------------------------------------------------
# measure.py   edge, charge and energy figures from ngspice waveforms
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

# Thresholds as the kit's Liberty states them
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8

# A switched output must end this close to its rail, and the supply current
# must have died out, before the window counts as long enough
SETTLED_SHARE   = 0.01
TAIL_CHARGE     = 0.01
TAIL_FLOOR      = 1e-18     # C

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(Exception):
    """A waveform that does not give the figure asked for."""


class Unsettled(MeasureError):
    """The window ended before the edge was over; a longer one may serve."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

class Waves:
    """Columns of one transient, by vector name (time, v(a), i(vvdd), ...)."""

    def __init__(self, columns, source="waveform"):
        self.columns, self.source = columns, source
        self.time = columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.source} has no vector {name}")
        return self.columns[name]


def read_wrdata(path, names, end=None):
    """Waves from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every line must hold one number for time and each name, time must not fall,
    and the data must reach end when it is given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time", *names]
    if header != wanted:
        raise MeasureError(f"{path}: header '{' '.join(header)}' is not '{' '.join(wanted)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted) or not all(NUMBER.fullmatch(word) for word in words):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()[:80]}'")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")

    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    if (np.diff(data[0]) < 0).any():
        raise MeasureError(f"{path}: time runs backwards")
    if end is not None and data[0][-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {data[0][-1]:.4g} s, before {end:.4g} s")
    return Waves(dict(zip(wanted, data)), str(path))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, volts, level, rising):
    """Times at which volts passes level in the given direction, interpolated between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return [float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1])) for k in at]


def last_crossing(time, volts, level, rising, what="signal"):
    found = crossings(time, volts, level, rising)
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {direction} through {level:.4g} V within the window "
                           f"(it ends at {float(volts[-1]):.4g} V)")
    return found[-1]


def edge(time, volts, low, high, rising, what="output"):
    """(time of the 50% crossing, 20% to 80% slew, time of the later slew crossing) of the last edge.

    The edge must have ended within SETTLED_SHARE of its rail, or Unsettled is raised.
    """
    swing = high - low
    target = high if rising else low
    if abs(float(volts[-1]) - target) > SETTLED_SHARE * swing:
        raise Unsettled(f"{what} ends at {float(volts[-1]):.4g} V, not within "
                        f"{100 * SETTLED_SHARE:g}% of {target:.4g} V")
    middle = last_crossing(time, volts, low + DELAY_THRESHOLD * swing, rising, what)
    lower = last_crossing(time, volts, low + SLEW_LOWER * swing, rising, what)
    upper = last_crossing(time, volts, low + SLEW_UPPER * swing, rising, what)
    return middle, abs(upper - lower), max(upper, lower)


def holds(volts, level_volts, swing, what="output"):
    """An output that must not switch ends at its level, within 10% of the swing."""
    if abs(float(volts[-1]) - level_volts) > 0.1 * swing:
        raise MeasureError(f"{what} ends at {float(volts[-1]):.4g} V, not at {level_volts:.4g} V")


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def settle(ends, simulate, read, grow, rounds):
    """(figures, unsettled) of every key of ends {key: window end}.

    simulate(runs, round_number) runs [(key, end)] and returns their folder;
    read(folder, number, key, end) gives the figures of one run or raises
    Unsettled, and a key that raised it runs again with grow(key, end) as its
    end, at most rounds more times. unsettled maps each key left over to its
    last Unsettled.
    """
    results, pending, reasons = {}, dict(ends), {}
    for round_number in range(rounds + 1):
        if not pending:
            break
        runs = list(pending.items())
        folder = simulate(runs, round_number)
        pending = {}
        for number, (key, end) in enumerate(runs):
            try:
                results[key] = read(folder, number, key, end)
            except Unsettled as error:
                pending[key], reasons[key] = grow(key, end), error
    return results, {key: reasons[key] for key in pending}


# ------------------------------------------------------------------------------
# Charge and energy
# ------------------------------------------------------------------------------

def charge(time, amperes):
    """Charge that a source delivers over the window, less its standing current at the end."""
    time, amperes = np.asarray(time, float), np.asarray(amperes, float)
    moving = amperes - amperes[-1]
    return float(np.sum((moving[1:] + moving[:-1]) / 2 * np.diff(time)))


def check_tail(time, amperes, quiet, what="supply current"):
    """Raise Unsettled while the second half of the quiet part of the window still carries charge.

    The quiet part starts at quiet, once the input ramp and every output edge are over.
    """
    time, amperes = np.asarray(time, float), np.asarray(amperes, float)
    if not time[0] <= quiet < time[-1]:
        raise Unsettled(f"the window ends at {time[-1]:.4g} s, before the edges are over at {quiet:.4g} s")
    whole = abs(charge(time, amperes))
    late = time >= quiet + (time[-1] - quiet) / 2
    if late.sum() < 2:
        return
    tail = abs(charge(time[late], amperes[late]))
    if tail > TAIL_CHARGE * whole + TAIL_FLOOR:
        raise Unsettled(f"{what} still carries {100 * tail / whole:.2g}% of its charge late in the window")


def internal_energy(supply_energy, rising_loads, vdd):
    """Supply energy of an edge less the CV^2 of every load that it charges."""
    return supply_energy - sum(rising_loads) * vdd ** 2


def share(energy, switching):
    """Split an edge's internal energy evenly among the outputs that switch on it.

    The entries add up to the edge energy once, since a power tool adds the
    internal power of every output that toggles.
    """
    if not switching:
        raise MeasureError("an edge that switches no output has no output entry to share")
    return {output: energy / len(switching) for output in switching}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def interpolate(axis, values, at):
    """Linear interpolation along a rising axis; no extrapolation past its ends."""
    axis, values = np.asarray(axis, float), np.asarray(values, float)
    if not axis[0] <= at <= axis[-1]:
        raise MeasureError(f"{at:.4g} lies outside {axis[0]:.4g} to {axis[-1]:.4g}")
    return float(np.interp(at, axis, values))

