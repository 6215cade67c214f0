# ------------------------------------------------------------------------------
# liberty.py   Liberty text of characterised cells
# ------------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from . import logic

GENERATOR = "seven_carry/characterise.py"

# Units of the written file; figures are held in SI units until here
TIME        = 1e-9
CAPACITANCE = 1e-12
LEAKAGE     = 1e-12
ENERGY      = CAPACITANCE  # times the voltage unit squared, 1 V

HEADER_ATTRIBUTES = [
    ("delay_model",                    "table_lookup"),
    ("time_unit",                      '"1ns"'),
    ("voltage_unit",                   '"1V"'),
    ("current_unit",                   '"1uA"'),
    ("pulling_resistance_unit",        '"1kohm"'),
    ("leakage_power_unit",             '"1pW"'),
    ("capacitive_load_unit",           None),
    ("input_threshold_pct_rise",       "50"),
    ("input_threshold_pct_fall",       "50"),
    ("output_threshold_pct_rise",      "50"),
    ("output_threshold_pct_fall",      "50"),
    ("slew_lower_threshold_pct_rise",  "20"),
    ("slew_lower_threshold_pct_fall",  "20"),
    ("slew_upper_threshold_pct_rise",  "80"),
    ("slew_upper_threshold_pct_fall",  "80"),
    ("slew_derate_from_library",       "1"),
    ("default_cell_leakage_power",     "0"),
    ("default_fanout_load",            "1"),
    ("default_inout_pin_cap",          "0.002"),
    ("default_input_pin_cap",          "0.002"),
    ("default_output_pin_cap",         "0"),
    ("default_leakage_power_density",  "0"),
]


class LibertyError(Exception):
    """Figures that cannot be written as Liberty."""


# ------------------------------------------------------------------------------
# Figures of one library
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Table:
    slews: tuple   # s
    loads: tuple   # F
    values: np.ndarray  # s or J, one row for each slew


@dataclasses.dataclass
class Timing:
    related: str
    sense: str
    when: dict
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table


@dataclasses.dataclass
class Power:
    related: str
    when: dict
    rise: Table
    fall: Table


@dataclasses.dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float


@dataclasses.dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float = None
    timing: list = dataclasses.field(default_factory=list)
    power: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    leakage: float
    states: list = dataclasses.field(default_factory=list)  # (input levels, W)
    inputs: list = dataclasses.field(default_factory=list)
    outputs: list = dataclasses.field(default_factory=list)
    filler: bool = False
    physical: bool = False


@dataclasses.dataclass
class Library:
    name: str
    vdd: float
    temperature: float
    cells: list
    max_transition: float


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def number(value):
    if not np.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _row(values, scale):
    return ", ".join(number(value / scale) for value in values)


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, key, value):
        self.line(f"{key} : {value};")

    def open(self, head):
        self.line(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def template_names(library):
    """{(kind, slews, loads): name} of every table grid in the library."""
    names = {}
    for cell in library.cells:
        for pin in cell.outputs:
            for kind, tables in (("delay", [table for timing in pin.timing for table in
                                            (timing.cell_rise, timing.rise_transition, timing.cell_fall, timing.fall_transition)]),
                                 ("power", [table for power in pin.power for table in (power.rise, power.fall)])):
                for table in tables:
                    key = (kind, tuple(table.slews), tuple(table.loads))
                    if key not in names:
                        name = f"{kind}_{len(table.slews)}x{len(table.loads)}"
                        if name in names.values():
                            raise LibertyError(f"two {kind} grids of {len(table.slews)} by {len(table.loads)} points")
                        names[key] = name
    return names


def _table(writer, kind, head, table, names, scale):
    values = np.asarray(table.values, float)
    if values.shape != (len(table.slews), len(table.loads)):
        raise LibertyError(f"{head} holds {values.shape} values for {len(table.slews)} by {len(table.loads)} points")
    writer.open(f"{head} ({names[(kind, tuple(table.slews), tuple(table.loads))]})")
    writer.line(f'index_1 ("{_row(table.slews, TIME)}");')
    writer.line(f'index_2 ("{_row(table.loads, CAPACITANCE)}");')
    rows = [f'"{_row(row, scale)}"' for row in values]
    writer.line("values ( \\")
    for at, row in enumerate(rows):
        writer.line(f"  {row}{', ' if at < len(rows) - 1 else ' '}\\")
    writer.line(");")
    writer.close()


def _templates(writer, names):
    for (kind, slews, loads), name in names.items():
        writer.open(f"{'lu_table_template' if kind == 'delay' else 'power_lut_template'} ({name})")
        writer.attribute("variable_1", "input_net_transition" if kind == "delay" else "input_transition_time")
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{_row(slews, TIME)}");')
        writer.line(f'index_2 ("{_row(loads, CAPACITANCE)}");')
        writer.close()


def _supplies(writer):
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        writer.open(f"pg_pin ({name})")
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", name)
        writer.close()


def _cell(writer, cell, names, max_transition):
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", number(cell.area))
    if cell.physical:
        writer.attribute("dont_touch", "true")
        writer.attribute("dont_use", "true")
    if cell.filler:
        writer.attribute("is_filler_cell", "true")
    writer.attribute("cell_leakage_power", number(cell.leakage / LEAKAGE))
    for levels, watts in cell.states:
        writer.open("leakage_power ()")
        writer.attribute("value", number(watts / LEAKAGE))
        writer.attribute("when", f'"{logic.condition(levels)}"')
        writer.close()
    _supplies(writer)

    for pin in cell.outputs:
        writer.open(f"pin ({pin.name})")
        writer.attribute("direction", "output")
        writer.attribute("function", f'"{pin.function}"')
        writer.attribute("related_power_pin", '"VDD"')
        writer.attribute("related_ground_pin", '"VSS"')
        if pin.max_capacitance is not None:
            writer.attribute("max_capacitance", number(pin.max_capacitance / CAPACITANCE))
        for timing in pin.timing:
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{timing.related}"')
            writer.attribute("timing_sense", timing.sense)
            writer.attribute("timing_type", "combinational")
            if timing.when:
                writer.attribute("when", f'"{logic.condition(timing.when)}"')
                writer.attribute("sdf_cond", f'"{logic.sdf_condition(timing.when)}"')
            for head in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(writer, "delay", head, getattr(timing, head), names, TIME)
            writer.close()
        for power in pin.power:
            writer.open("internal_power ()")
            writer.attribute("related_pin", f'"{power.related}"')
            if power.when:
                writer.attribute("when", f'"{logic.condition(power.when)}"')
            _table(writer, "power", "rise_power", power.rise, names, ENERGY)
            _table(writer, "power", "fall_power", power.fall, names, ENERGY)
            writer.close()
        writer.close()

    for pin in cell.inputs:
        writer.open(f"pin ({pin.name})")
        writer.attribute("direction", "input")
        writer.attribute("related_power_pin", '"VDD"')
        writer.attribute("related_ground_pin", '"VSS"')
        writer.attribute("capacitance", number(pin.capacitance / CAPACITANCE))
        writer.attribute("rise_capacitance", number(pin.rise_capacitance / CAPACITANCE))
        writer.attribute("fall_capacitance", number(pin.fall_capacitance / CAPACITANCE))
        writer.attribute("max_transition", number(max_transition / TIME))
        writer.close()
    writer.close()


def text(library, sources="build/extracted"):
    names = template_names(library)
    writer = Writer()
    writer.line(f"/* Generated by {GENERATOR} from ngspice runs on the netlists of {sources}; do not edit. */")
    writer.line()
    writer.open(f"library ({library.name})")
    writer.attribute("comment", f'"Generated by {GENERATOR}"')
    writer.line("technology (cmos);")
    for key, value in HEADER_ATTRIBUTES:
        if key == "capacitive_load_unit":
            writer.line("capacitive_load_unit (1, pf);")
        else:
            writer.attribute(key, value)
    writer.attribute("default_max_transition", number(library.max_transition / TIME))
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(library.temperature))
    writer.attribute("nom_voltage", number(library.vdd))
    writer.line(f"voltage_map (VDD, {number(library.vdd)});")
    writer.line("voltage_map (VSS, 0);")
    writer.open(f"operating_conditions ({library.name})")
    writer.attribute("process", "1")
    writer.attribute("temperature", number(library.temperature))
    writer.attribute("voltage", number(library.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", library.name)
    _templates(writer, names)
    for cell in library.cells:
        _cell(writer, cell, names, library.max_transition)
    writer.close()
    return writer.text()


def write(path, library, sources="build/extracted"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(library, sources))
    return path
