# ------------------------------------------------------------------------------
# tables.py   Liberty figures read through liberty-parser
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np
import sympy
from liberty.parser import LibertyParserError, parse_liberty

# Point of the specify delays and the datasheet figures
SLEW_POINT = 100e-12    # s
LOAD_POINT = 10e-15     # F

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
AXIS_UNITS = {"slew": (1e-12, "ps"), "load": (1e-15, "fF")}
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class TableError(Exception):
    """A Liberty file that does not give the figure asked for."""


# ------------------------------------------------------------------------------
# Library and units
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Library:
    path: Path
    group: object
    name: str
    time: float         # s per time unit
    capacitance: float  # F per capacitive load unit
    voltage: float      # V per voltage unit
    leakage: float      # W per leakage power unit
    vdd: float          # V
    temperature: float  # C

    @property
    def energy(self):
        """J per internal power unit, which Liberty takes as load unit times voltage unit squared."""
        return self.capacitance * self.voltage ** 2


def _unit(text, symbol, where):
    text = str(text).strip('"')
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)?\s*([munpf]?){symbol}\s*", text, re.I)
    if not match:
        raise TableError(f"{where} is '{text}', not a unit of {symbol}")
    return float(match.group(1) or 1) * PREFIXES[match.group(2).lower()]


def _number(group, key, where):
    value = group.get(key)
    if value is None:
        raise TableError(f"{where} has no {key}")
    try:
        return float(str(value).strip('"'))
    except ValueError:
        raise TableError(f"{where}: {key} is '{value}', not a number") from None


def read(path):
    """The library group and units of one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing; run make lib")
    try:
        group = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise TableError(f"{path} cannot be read as Liberty: {error}") from None
    if getattr(group, "group_name", None) != "library":
        raise TableError(f"{path} holds no library group")

    where = f"{path.name}"
    load = group.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise TableError(f"{where} has no capacitive_load_unit (number, unit)")
    capacitance = float(load[0]) * _unit(load[1], "f", f"{where}: capacitive_load_unit")
    return Library(path, group, str(group.args[0]) if group.args else path.stem,
                   _unit(group.get("time_unit", ""), "s", f"{where}: time_unit"), capacitance,
                   _unit(group.get("voltage_unit", ""), "v", f"{where}: voltage_unit"),
                   _unit(group.get("leakage_power_unit", ""), "w", f"{where}: leakage_power_unit"),
                   _number(group, "nom_voltage", where), _number(group, "nom_temperature", where))


def cell(library, name):
    found = library.group.get_groups("cell", name)
    if not found:
        raise TableError(f"{library.path.name} has no cell {name}")
    return found[0]


def text(value):
    return None if value is None else str(value).strip('"')


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Table:
    kind: str           # cell_rise, rise_power, ...
    slews: np.ndarray   # s
    loads: np.ndarray   # F
    values: np.ndarray  # library units, one row for each slew

    def at(self, point):
        return float(self.values[point])


def _template(library, name, where):
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.group.get_groups(kind, name)
        if found:
            return found[0]
    raise TableError(f"{where} names template {name}, which the library does not define")


def table(library, group, where):
    """A slew by load table, its axes in seconds and farads."""
    where = f"{where} {group.group_name}"
    if not group.args:
        raise TableError(f"{where} names no template")
    template = _template(library, str(group.args[0]), where)
    variables = [text(template.get(f"variable_{number}")) for number in (1, 2)]
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        swapped = False
    elif variables[1] in SLEW_VARIABLES and variables[0] in LOAD_VARIABLES:
        swapped = True
    else:
        raise TableError(f"{where}: template {group.args[0]} is over {variables[0]} and {variables[1]}, "
                         f"not input slew and output load")
    try:
        axes = [np.asarray((group if group.get(f"index_{number}") is not None else template)
                           .get_array(f"index_{number}"), float).ravel() for number in (1, 2)]
        values = np.asarray(group.get_array("values"), float)
    except Exception as error:
        raise TableError(f"{where} cannot be read: {error}") from None
    if values.shape != (len(axes[0]), len(axes[1])):
        raise TableError(f"{where} holds {values.shape[0]} by {values.shape[1] if values.ndim > 1 else 1} values "
                         f"for {len(axes[0])} by {len(axes[1])} points")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where} holds a value that is not a finite number")
    if swapped:
        axes, values = axes[::-1], values.T
    if not (np.all(np.diff(axes[0]) > 0) and np.all(np.diff(axes[1]) > 0)):
        raise TableError(f"{where}: the index values do not rise")
    return Table(group.group_name, axes[0] * library.time, axes[1] * library.capacitance, values)


def nearest(axis, target):
    """Index of the axis value nearest target; the lower one on a tie."""
    distances = np.abs(np.asarray(axis, float) - target)
    return int(np.flatnonzero(distances <= distances.min() * (1 + 1e-12))[0])


def point(found):
    """(slew index, load index) of the grid point nearest SLEW_POINT and LOAD_POINT."""
    return nearest(found.slews, SLEW_POINT), nearest(found.loads, LOAD_POINT)


def _interval(axis, target, name, where):
    """(lower index, share of the way to the next index) of target on axis."""
    if len(axis) < 2:
        raise TableError(f"{where} has a single {name} index, so it cannot be interpolated")
    # Axes in library units scaled to seconds and farads carry rounding, so a
    # target that equals an end value within that rounding is taken as inside
    tolerance = 1e-9 * (axis[-1] - axis[0])
    if not axis[0] - tolerance <= target <= axis[-1] + tolerance:
        scale, unit = AXIS_UNITS[name]
        raise TableError(f"{where}: {name} {target / scale:.6g} {unit} lies outside the table, "
                         f"from {axis[0] / scale:.6g} to {axis[-1] / scale:.6g} {unit}")
    target = min(max(target, axis[0]), axis[-1])
    index = min(int(np.searchsorted(axis, target, side="right")) - 1, len(axis) - 2)
    return index, (target - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(found, slew, load, where=""):
    """Bilinear value of a table at slew (s) and load (F), in library units; a point outside fails."""
    where = f"{where} {found.kind}".strip()
    row, slew_share = _interval(found.slews, slew, "slew", where)
    column, load_share = _interval(found.loads, load, "load", where)
    square = found.values[row:row + 2, column:column + 2]
    return float((1 - slew_share) * (1 - load_share) * square[0, 0] + (1 - slew_share) * load_share * square[0, 1]
                 + slew_share * (1 - load_share) * square[1, 0] + slew_share * load_share * square[1, 1])


# ------------------------------------------------------------------------------
# Timing and power groups
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    when: str           # Liberty text, or None
    condition: object   # sympy expression of when, or None
    sense: str
    tables: dict        # kind: Table


def _condition(group, where):
    if group.get("when") is None:
        return None, None
    # The function parser raises lark's own errors, which liberty-parser does not wrap
    try:
        return text(group["when"]), group.get_boolean_function("when")
    except Exception:
        raise TableError(f"{where}: when '{text(group['when'])}' cannot be read") from None


def _arcs(library, found, kind, heads):
    arcs = []
    for pin in found.get_groups("pin"):
        name = str(pin.args[0])
        for group in pin.get_groups(kind):
            related = text(group.get("related_pin"))
            where = f"{library.path.name}: {found.args[0]} {kind} of {name}"
            if not related:
                raise TableError(f"{where} has no related_pin")
            when, condition = _condition(group, where)
            tables = {head: table(library, group.get_groups(head)[0], f"{where} from {related}")
                      for head in heads if group.get_groups(head)}
            arcs.append(Arc(name, related, when, condition, text(group.get("timing_sense")), tables))
    return arcs


def timing(library, found):
    """Every timing group of a cell, in file order."""
    return _arcs(library, found, "timing", ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))


def power(library, found):
    """Every internal_power group of a cell, in file order."""
    return _arcs(library, found, "internal_power", ("rise_power", "fall_power"))


def leakage(library, found):
    """[(when or None, W)] of a cell, the cell_leakage_power first."""
    where = f"{library.path.name}: {found.args[0]}"
    states = [(None, _number(found, "cell_leakage_power", where) * library.leakage)]
    for group in found.get_groups("leakage_power"):
        states.append((text(group.get("when")), _number(group, "value", f"{where} leakage_power") * library.leakage))
    return states


def names(condition):
    return sorted(str(symbol) for symbol in condition.free_symbols) if condition is not None else []


def is_literal(condition):
    return isinstance(condition, sympy.Symbol) or (isinstance(condition, sympy.Not) and isinstance(condition.args[0], sympy.Symbol))
