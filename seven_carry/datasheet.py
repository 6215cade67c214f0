# ------------------------------------------------------------------------------
# datasheet.py   one datasheet page for each cell
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from . import characterise, tables
from .cellgen import placefile
from .characterise import LIMITS, CharacteriseError, corners
from .functions import FUNCTIONS
from .lef import LefError, pininfo
from .rules import RuleError, kit_dir
from .tables import TableError
from .template import ROW_HEIGHT, SITE_WIDTH

LIBERTY  = "build/lib/seven_carry_{label}.lib"
LEF      = "build/lef/{cell}.lef"
GDS      = "build/gds/{cell}.gds"
CDL      = "cells/{cell}/{cell}.cdl"
NETLIST  = "build/extracted/{cell}.spice"
PICTURE  = "build/datasheets/{cell}.png"
PLACE    = "cells/{cell}/{cell}.place"
PAGES    = "doc/datasheets"
CONFIG   = "signoff/seven_carry.toml"
VALUES   = "build/signoff/seven_carry/spec/values.csv"
REPORT   = "build/signoff/seven_carry/report.json"
SIGNOFF  = "signoff run signoff/seven_carry.toml"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PICTURE_HEIGHT   = 600      # pixels

# Descriptions follow the cell table of the seven_carry Architecture, Section 1.1
DESCRIPTIONS = {
    "INV_1":        "an inverter of unit drive in static CMOS",
    "TIEHILO":      "a tie cell whose gates reach the rails only through devices",
    "TAP":          "the well tap and row end cap, which ties NWell to VDD and the substrate to VSS",
    "FILL1":        "a filler of one site that carries the rails, NWell and pSD and holds no device",
    "FILL2":        "a filler of two sites that carries the rails, NWell and pSD and holds no device",
    "XOR2_DCVSL_1": "a DCVSL XOR and XNOR with a cross-coupled PMOS load and buffered dual outputs",
    "FA_HYB_1":     "the hybrid-CMOS full adder with a DCVSL propagate stage and static output inverters",
}


# Conditions of the timing tables that a Liberty arc cannot carry
TIMING_NOTES = {
    "XOR2_DCVSL_1": "The tables hold with X and XN loaded alike. A lighter load on the other output makes a "
                    "falling output later at slow input edges.",
}


class DatasheetError(Exception):
    """A cell whose views do not give a datasheet."""


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def size(lef, cell):
    """(width, height) in um of the MACRO's SIZE."""
    path = Path(lef)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make lef")
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", path.read_text(), re.M | re.S)
    found = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not found:
        raise DatasheetError(f"{path} gives no SIZE of MACRO {cell}")
    width, height = float(found.group(1)), float(found.group(2))
    if not math.isclose(height, ROW_HEIGHT, abs_tol=1e-6):
        raise DatasheetError(f"{path}: {cell} is {height:g} um high, not the row height of {ROW_HEIGHT:g} um")
    return width, height


class Sources:
    """The Liberty of every corner, the LEF and the CDL of one cell."""

    def __init__(self, cell, root="."):
        root = Path(root)
        self.cell = cell
        if cell not in FUNCTIONS or cell not in DESCRIPTIONS:
            raise DatasheetError(f"{cell} has no entry in seven_carry/functions.py and the datasheet descriptions")
        try:
            self.corners = corners(root / LIMITS)
        except CharacteriseError as error:
            raise DatasheetError(str(error)) from None
        self.files = {corner.name: LIBERTY.format(label=corner.label) for corner in self.corners}
        try:
            self.libraries = {name: tables.read(root / path) for name, path in self.files.items()}
            self.groups = {name: tables.cell(library, cell) for name, library in self.libraries.items()}
        except TableError as error:
            raise DatasheetError(str(error)) from None
        self.width, self.height = size(root / LEF.format(cell=cell), cell)
        cdl = root / CDL.format(cell=cell)
        if not cdl.is_file():
            raise DatasheetError(f"{cdl} is missing")
        try:
            _, self.ports, _ = pininfo(cdl)
        except LefError as error:
            raise DatasheetError(str(error)) from None
        self.version, self.spec = specification(cell, [corner.name for corner in self.corners], root)

    @property
    def typical(self):
        return self.corners[0].name

    def each(self, reader):
        """{corner: reader(library, cell group)} over every corner."""
        try:
            return {name: reader(self.libraries[name], self.groups[name]) for name in self.libraries}
        except TableError as error:
            raise DatasheetError(str(error)) from None


def devices(cell, root):
    """Devices of the extracted netlist, as the characteriser counts them."""
    try:
        return characterise.read_cell(cell, root).devices
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNREAD_KEYS   = ("at", "statistic")


def names_cell(about, cell):
    return re.search(rf"(?<!\w){re.escape(cell)}(?!\w)", about or "") is not None


def worst(values, row):
    """The value of least margin to the row's limits: the greatest under a max, the least over a min."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise DatasheetError(f"{CONFIG}: spec row {row['name']} has neither min nor max")

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(values, key=margin)


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def read_values(path):
    """{row: [(corner, sample or None, value, unit, netlist)]} of signoff's values table."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make signoff")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUE_COLUMNS:
            raise DatasheetError(f"{path} does not begin with the columns {','.join(VALUE_COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            where = re.fullmatch(r"(\S+)(?: sample (\d+))?", fields[1]) if len(fields) == len(VALUE_COLUMNS) else None
            try:
                value = float(fields[2]) if where else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: '{','.join(fields)}' is not a row, corner, number, unit and netlist")
            sample = int(where.group(2)) if where.group(2) else None
            found.setdefault(fields[0], []).append((where.group(1), sample, value, fields[3], fields[4]))
    return found


def specification(cell, corner_names, root="."):
    """(signoff version, [(row, {corner: worst value})]) of the spec rows whose about names cell."""
    root = Path(root)
    values = read_values(root / VALUES)
    report = root / REPORT
    try:
        version = json.loads(report.read_text())["version"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report} gives no signoff version; run make signoff") from None
    try:
        rows = tomllib.loads((root / CONFIG).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{root / CONFIG} cannot be read: {error}") from None

    found = []
    for row in rows:
        if not names_cell(row.get("about"), cell):
            continue
        name = row["name"]
        unread = [key for key in UNREAD_KEYS if key in row]
        if unread:
            raise DatasheetError(f"{CONFIG}: spec row {name} uses {', '.join(unread)}, which the datasheet does not give")
        samples = row.get("samples", 0)
        expected = row.get("corners", corner_names[:1] if samples else corner_names)
        worst_of = {}
        for corner in expected:
            taken = [entry for entry in values.get(name, []) if entry[0] == corner]
            if len(taken) != max(samples, 1) or any((sample is None) == bool(samples) for _, sample, *_ in taken):
                raise DatasheetError(f"{VALUES} holds {len(taken)} values of row {name} at {corner}, "
                                     f"not {max(samples, 1)}{' samples' if samples else ''}; run make signoff")
            for _, _, _, unit, netlist in taken:
                if unit != row.get("unit", unit) or netlist != "layout":
                    raise DatasheetError(f"{VALUES}: row {name} at {corner} is in '{unit}' on the {netlist} netlist, "
                                         f"not in '{row.get('unit')}' on the layout")
            worst_of[corner] = worst([value for _, _, value, _, _ in taken], row)
        found.append((row, worst_of))
    return version, found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(value):
    """Three significant digits without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def _key(arc):
    return arc.related, arc.pin, arc.when


def joined(sources, reader, heads):
    """([(related, pin, when)], {corner: {key: {head: Table}}}, point, slew, load) of one kind of group."""
    found = sources.each(reader)
    keys = [_key(arc) for arc in found[sources.typical]]
    rows, points = {}, set()
    for corner, arcs in found.items():
        rows[corner] = {}
        for arc in arcs:
            missing = [head for head in heads if head not in arc.tables]
            if missing:
                raise DatasheetError(f"{sources.files[corner]}: {sources.cell} {arc.related} to {arc.pin} has no {', '.join(missing)}")
            rows[corner][_key(arc)] = arc.tables
            for head in heads:
                table = arc.tables[head]
                at = tables.point(table)
                points.add((at, table.slews[at[0]], table.loads[at[1]]))
        if sorted(rows[corner], key=str) != sorted(keys, key=str):
            raise DatasheetError(f"{sources.files[corner]} and {sources.files[sources.typical]} "
                                 f"hold different arcs of {sources.cell}")
    if len(points) > 1:
        raise DatasheetError(f"{sources.cell}: the tables lie on more than one grid, so no one point serves every table")
    point, slew, load = points.pop() if points else (None, None, None)
    return keys, rows, point, slew, load


def slowest(library, arcs, heads=("cell_rise", "cell_fall")):
    """(s, arc, head) of the slowest delay at SLEW_POINT and LOAD_POINT, interpolated; the first in file order on a tie."""
    found = None
    for arc in arcs:
        for head in heads:
            where = f"{library.path.name}: {arc.related} to {arc.pin}" + (f" when {arc.when}" if arc.when else "")
            if head not in arc.tables:
                raise DatasheetError(f"{where} has no {head}")
            try:
                value = tables.interpolate(arc.tables[head], tables.SLEW_POINT, tables.LOAD_POINT, where) * library.time
            except TableError as error:
                raise DatasheetError(str(error)) from None
            if found is None or value > found[0]:
                found = (value, arc, head)
    return found


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def heading(text):
    return [text, "=" * len(text), ""]


def run_of(cell):
    return f"``make lib`` (seven_carry/characterise.py on {NETLIST.format(cell=cell)})"


def _edge_columns(sources):
    return ["Arc", "When"] + [f"{corner.name} {edge}" for corner in sources.corners for edge in ("rise", "fall")]


def _arc_rows(sources, keys, rows, point, heads, scale):
    """One row an arc: its name, its when, and each corner's entries of heads, times scale of that library."""
    body = []
    for related, pin, when in keys:
        body.append([f"{related} to {pin}", when or "any"]
                    + [figure(rows[corner.name][(related, pin, when)][head].at(point) * scale(sources.libraries[corner.name]))
                       for corner in sources.corners for head in heads])
    return body


def _function(sources):
    outputs = FUNCTIONS[sources.cell]
    if not outputs:
        return [f"{sources.cell} has no signal pin and no logic function.", ""]
    return ["The outputs follow the functions below, written as in Verilog.", "",
            table(["Output", "Function"], [[pin, f"``{expression}``"] for pin, expression in outputs.items()])]


def _pins(sources):
    group, library = sources.groups[sources.typical], sources.libraries[sources.typical]
    rows = []
    for port in sources.ports:
        signal, supply = group.get_groups("pin", port), group.get_groups("pg_pin", port)
        if signal:
            capacitance = signal[0].get("capacitance")
            rows.append([port, tables.text(signal[0].get("direction")),
                         figure(float(capacitance) * library.capacitance / 1e-15) if capacitance is not None else "-"])
        elif supply:
            kind = tables.text(supply[0].get("pg_type"))
            rows.append([port, {"primary_power": "power", "primary_ground": "ground"}.get(kind, kind), "-"])
        else:
            raise DatasheetError(f"{sources.files[sources.typical]}: {sources.cell} has no pin or pg_pin {port} "
                                 f"of {Path(CDL.format(cell=sources.cell)).name}")
    measured = any(row[2] != "-" for row in rows)
    return [f"The pins are listed below in the order of the schematic."
            + (f" Input capacitance is the {sources.typical} figure of {run_of(sources.cell)}." if measured else ""), "",
            table(["Pin", "Direction", "Capacitance (fF)"], rows)]


def _area(sources):
    cell = sources.cell
    return [f"The cell is {sources.width:g} um wide and {sources.height:g} um high, so its area is "
            f"{sources.width:g} x {sources.height:g} = {sources.width * sources.height:.6g} um2, from the SIZE of "
            f"{LEF.format(cell=cell)} (``make lef``, seven_carry/lef.py on {GDS.format(cell=cell)}).", ""]


def _layout(sources, root="."):
    cell = sources.cell
    lines = [f"The picture is drawn from {GDS.format(cell=cell)} with the kit's layer colours by ``make datasheets``, "
             f"which writes it to {PICTURE.format(cell=cell)}. It is not committed.", "",
             f".. image:: {os.path.relpath(PICTURE.format(cell=cell), PAGES)}", f"   :alt: layout of {cell}", ""]
    place = Path(root) / PLACE.format(cell=cell)
    if not place.is_file():
        return lines
    solution = placefile.read(place, cell)
    proven = "none" if solution.infeasible is None else f"{solution.infeasible} sites"
    lines += [f"The layout is placed and routed by the exact model of seven_carry/cellgen, whose solution "
              f"{PLACE.format(cell=cell)} was written by ``make solve CELL={cell}``. Its figures are listed below.", "",
              table(["Item", "Value"], [["Width", f"{solution.sites} sites"],
                                        ["Floor of the rules", f"{solution.floor} sites"],
                                        ["Largest width proven infeasible", proven],
                                        ["Metal2 tracks used", f"{solution.tracks} of {solution.sites}"],
                                        ["Solver status", solution.status]]),
              "Every width that the search tried is listed below with its deterministic time.", "",
              table(["Sites", "Status", "Placements", "Deterministic time"],
                    [[str(width.sites), width.status, str(width.placements), f"{width.deterministic_time:.2f}"]
                     for width in solution.widths])]
    return lines


FALLING_OR_RISING = {"cell_rise": "rising", "cell_fall": "falling"}


def _arc_name(arc):
    return f"{arc.related} to {arc.pin}"


def _slowest(sources):
    name, library = sources.typical, sources.libraries[sources.typical]
    arcs = sources.each(tables.timing)[name]
    value, arc, head = slowest(library, arcs)
    edges = []
    for edge, edge_head in (("rise", "cell_rise"), ("fall", "cell_fall")):
        edge_value, edge_arc, _ = slowest(library, arcs, (edge_head,))
        edges.append([edge, figure(edge_value / 1e-12), _arc_name(edge_arc), edge_arc.when or "any"])
    when = f", when {arc.when}" if arc.when else ""
    return [f"At {name} ({library.vdd:g} V, {library.temperature:g} C), {tables.SLEW_POINT / 1e-12:g} ps input slew "
            f"and {tables.LOAD_POINT / 1e-15:g} fF load, the slowest delay of {sources.cell} is "
            f"{figure(value / 1e-12)} ps, on the arc {_arc_name(arc)} with {arc.pin} {FALLING_OR_RISING[head]}{when}. "
            f"Delays are measured at 50% of the swing, and rise and fall name the output edge. These figures are "
            f"interpolated bilinearly in the {name} Liberty of {run_of(sources.cell)}, and each is the slowest over "
            f"every arc and side state. The slowest delay of each output edge is given below.", "",
            table(["Edge", "Delay (ps)", "Arc", "When"], edges)]


def _timing(sources):
    keys, rows, point, slew, load = joined(sources, tables.timing, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    if not keys:
        return [f"{sources.cell} has no timing arc.", ""]
    conditions = ", ".join(f"{name} ({library.vdd:g} V, {library.temperature:g} C)"
                           for name, library in sources.libraries.items())
    lines = _slowest(sources)
    lines += [f"The tables below and in the next section are taken from the Liberty of {run_of(sources.cell)} "
              f"at {slew / 1e-12:.6g} ps input slew and {load / 1e-15:.6g} fF load, the grid point nearest "
              f"{tables.SLEW_POINT / 1e-12:g} ps and {tables.LOAD_POINT / 1e-15:g} fF, at the corners {conditions}.", ""]
    for title, heads in (("delays", ("cell_rise", "cell_fall")), ("20% to 80% output slews", ("rise_transition", "fall_transition"))):
        body = _arc_rows(sources, keys, rows, point, heads, lambda library: library.time / 1e-12)
        lines += [f"The {title} are given below in ps.", "", table(_edge_columns(sources), body)]
    if sources.cell in TIMING_NOTES:
        lines += [TIMING_NOTES[sources.cell], ""]
    return lines


def _energy(sources):
    keys, rows, point, slew, load = joined(sources, tables.power, ("rise_power", "fall_power"))
    if not keys:
        return [f"{sources.cell} has no internal power group, since no input moves an output.", ""]
    body = _arc_rows(sources, keys, rows, point, ("rise_power", "fall_power"), lambda library: library.energy / 1e-15)
    return [f"Internal energy is the supply energy of one output edge less leakage and less the C V^2 that a rising "
            f"output puts on its load, so the load's own energy must be added for the whole draw. It is taken from "
            f"{run_of(sources.cell)} at {slew / 1e-12:.6g} ps input slew and {load / 1e-15:.6g} fF load. A negative "
            f"entry is an edge on which the supply gets back more than it gives. The energies per output edge are "
            f"given below in fJ.", "", table(_edge_columns(sources), body)]


def _leakage(sources, root):
    leakage = sources.each(tables.leakage)
    states = [when for when, _ in leakage[sources.typical]]
    for corner, found in leakage.items():
        if [when for when, _ in found] != states:
            raise DatasheetError(f"{sources.files[corner]} and {sources.files[sources.typical]} "
                                 f"give leakage of different states of {sources.cell}")
    body = [[when or "mean"] + [figure(leakage[corner.name][index][1] / 1e-12) for corner in sources.corners]
            for index, when in enumerate(states)]
    if devices(sources.cell, root):
        source = f"from the DC runs of {run_of(sources.cell)}"
    else:
        source = f"which ``make lib`` writes as 0 without a run, since {NETLIST.format(cell=sources.cell)} holds no device"
    states_text = " for each input state and as the mean over the states" if len(states) > 1 else ""
    return [f"Leakage power is given below in pW{states_text} (cell_leakage_power), {source}.", "",
            table(["State"] + [corner.name for corner in sources.corners], body)]


def _specification(sources):
    cell = sources.cell
    if not sources.spec:
        return [f"No row of the specification in {CONFIG} names {cell}.", ""]
    names = [corner.name for corner in sources.corners]
    body = [[row["name"], row.get("about", ""), limit(row), row.get("unit", "")]
            + [figure(worst_of[name]) if name in worst_of else "-" for name in names]
            for row, worst_of in sources.spec]
    lines = [f"The rows of the specification in {CONFIG} that name {cell} are given below with the worst value at "
             f"each corner, measured on the extracted netlist. The values are those of the run ``{SIGNOFF}`` "
             f"(signoff {sources.version}), read from {VALUES}."]
    sampled = [(row, worst_of) for row, worst_of in sources.spec if row.get("samples")]
    if sampled:
        counts = " or ".join(map(str, sorted({row["samples"] for row, _ in sampled})))
        places = ", ".join(name for name in names if any(name in worst_of for _, worst_of in sampled))
        lines[-1] += f" A row with mismatch gives the worst of its {counts} samples at {places}."
    return lines + ["", table(["Row", "Figure", "Limit", "Unit"] + names, body)]


def page(cell, root="."):
    """The RST text of one datasheet."""
    sources = Sources(cell, root)
    libraries = ", ".join(Path(path).name for path in sources.files.values())
    sites = round(sources.width / SITE_WIDTH)
    lines = [".. " + "-" * 78, f".. {cell}.rst   datasheet of {cell}", ".. " + "-" * 78,
             f".. Generated by seven_carry/datasheet.py from {libraries}, {cell}.lef, {cell}.cdl and signoff's "
             f"values.csv; do not edit.", "",
             "=" * len(cell), cell, "=" * len(cell), "",
             f"{cell} is {DESCRIPTIONS[cell]}. It is {sites} site{'s' if sites != 1 else ''} wide on the "
             f"{ROW_HEIGHT:g} um row of seven_carry.", ""]
    sections = [("Function", _function(sources)), ("Pins", _pins(sources)), ("Area", _area(sources)),
                ("Layout", _layout(sources, root)), ("Timing", _timing(sources)), ("Energy", _energy(sources)),
                ("Leakage", _leakage(sources, root)), ("Specification", _specification(sources))]
    for number, (title, body) in enumerate(sections, 1):
        lines += heading(f"{number} {title}") + body
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Layout picture
# ------------------------------------------------------------------------------

def picture(cell, output, root="."):
    """Draws the cell's GDS with the kit's layer colours, in batch."""
    import klayout.lay as lay

    gds = Path(root) / GDS.format(cell=cell)
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing; run make gds")
    try:
        properties = kit_dir() / LAYER_PROPERTIES
    except RuleError as error:
        raise DatasheetError(str(error)) from None
    if not properties.is_file():
        raise DatasheetError(f"{properties} is missing")
    width, height = size(Path(root) / LEF.format(cell=cell), cell)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if view.active_cellview().layout().top_cell() is None:
        raise DatasheetError(f"{gds} holds no top cell")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), round(PICTURE_HEIGHT * width / height) + 100, PICTURE_HEIGHT)
    return output


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet page or the layout picture of a cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--root", default=".", help="project root")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("-o", "--output", help="datasheet page to write")
    action.add_argument("--picture", help="PNG of the layout to write")
    args = parser.parse_args(argv)
    try:
        if args.picture:
            picture(args.cell, args.picture, args.root)
        else:
            text = page(args.cell, args.root)
            out = Path(args.output)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except (DatasheetError, OSError, placefile.PlaceError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
