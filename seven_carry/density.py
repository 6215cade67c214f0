# ------------------------------------------------------------------------------
# density.py   kit density deck on a routed block
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import shlex
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from .datasheet import heading, table
from .rules import RuleError, kit_dir

DECK      = "libs.tech/klayout/tech/drc/rule_decks/density.drc"
GDS       = "build/block/{block}/6_final.gds"
OUTPUT    = "build/density"
REPORT    = "doc/results/density.rst"
LOG       = "density.log"
MARKERS   = "density.lyrdb"
CONSOLE   = "klayout.out"
RUN       = "run.txt"
TITLE     = "Density of the routed block"


class DensityError(Exception):
    """A density run that failed, or a deck output that cannot be read."""


# ------------------------------------------------------------------------------
# Rules of the deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    name:  str
    kind:  str
    layer: str
    bound: str
    limit: str
    size:  str = ""


# In the order of the deck. Limit and size are keys of the kit's rule tables.
RULES = (
    Rule("AFil.g",    "global", "Activ",     "min", "AFil_g"),
    Rule("AFil.g1",   "global", "Activ",     "max", "AFil_g1"),
    Rule("AFil.g2",   "window", "Activ",     "min", "AFil_g2", "AFil_g_w"),
    Rule("AFil.g3",   "window", "Activ",     "max", "AFil_g3", "AFil_g_w"),
    Rule("GFil.g",    "global", "GatPoly",   "min", "GFil_g"),
    Rule("M1.j",      "global", "Metal1",    "min", "M1_j"),
    Rule("M1.k",      "global", "Metal1",    "max", "M1_k"),
    Rule("M2.j",      "global", "Metal2",    "min", "Mn_j"),
    Rule("M2.k",      "global", "Metal2",    "max", "Mn_k"),
    Rule("M3.j",      "global", "Metal3",    "min", "Mn_j"),
    Rule("M3.k",      "global", "Metal3",    "max", "Mn_k"),
    Rule("M4.j",      "global", "Metal4",    "min", "Mn_j"),
    Rule("M4.k",      "global", "Metal4",    "max", "Mn_k"),
    Rule("M5.j",      "global", "Metal5",    "min", "Mn_j"),
    Rule("M5.k",      "global", "Metal5",    "max", "Mn_k"),
    Rule("M1Fil.h",   "window", "Metal1",    "min", "MFil_h", "MFil_h_w"),
    Rule("M1Fil.k",   "window", "Metal1",    "max", "MFil_k", "MFil_h_w"),
    Rule("M2Fil.h",   "window", "Metal2",    "min", "MFil_h", "MFil_h_w"),
    Rule("M2Fil.k",   "window", "Metal2",    "max", "MFil_k", "MFil_h_w"),
    Rule("M3Fil.h",   "window", "Metal3",    "min", "MFil_h", "MFil_h_w"),
    Rule("M3Fil.k",   "window", "Metal3",    "max", "MFil_k", "MFil_h_w"),
    Rule("M4Fil.h",   "window", "Metal4",    "min", "MFil_h", "MFil_h_w"),
    Rule("M4Fil.k",   "window", "Metal4",    "max", "MFil_k", "MFil_h_w"),
    Rule("M5Fil.h",   "window", "Metal5",    "min", "MFil_h", "MFil_h_w"),
    Rule("M5Fil.k",   "window", "Metal5",    "max", "MFil_k", "MFil_h_w"),
    Rule("TM1.c",     "global", "TopMetal1", "min", "TM1_c"),
    Rule("TM1.d",     "global", "TopMetal1", "max", "TM1_d"),
    Rule("TM2.c",     "global", "TopMetal2", "min", "TM2_c"),
    Rule("TM2.d",     "global", "TopMetal2", "max", "TM2_d"),
    Rule("LBE.i",     "global", "LBE",       "max", "LBE_i"),
    Rule("Slt.i_M1",  "slit",   "Metal1",    "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_M2",  "slit",   "Metal2",    "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_M3",  "slit",   "Metal3",    "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_M4",  "slit",   "Metal4",    "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_M5",  "slit",   "Metal5",    "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_TM1", "slit",   "TopMetal1", "min", "Slt_i", "Slt_i_w"),
    Rule("Slt.i_TM2", "slit",   "TopMetal2", "min", "Slt_i", "Slt_i_w"),
)

BY_NAME = {rule.name: rule for rule in RULES}
LAYERS  = tuple(dict.fromkeys(rule.layer for rule in RULES if rule.kind == "global"))

PASS, FAIL, OPEN = "pass", "fail", "not evaluated"


# ------------------------------------------------------------------------------
# Deck log
# ------------------------------------------------------------------------------

MESSAGE   = re.compile(r"^.*?: Memory Usage \(\d+K\) : ?(.*)$")
EXECUTING = re.compile(r"^Executing rule (\S+)$")
TECH      = re.compile(r"^Loaded TECH DRC rules values from (.+)$")
DEFAULT   = re.compile(r"^Loaded default DRC rules values from (.+)$")
BBOX      = re.compile(r"^Using bbox \(([^,;]+),([^,;]+);([^,;]+),([^,;)]+)\) for density window origin\.$")
TOTAL     = re.compile(r"^Total Area\s*=\s*(\S+) um\^2$")
DENSITY   = re.compile(r"^(\w+)\s+Density % =\s*(\S+)%\s*(?:\[(.*)\])?$")
BRACKET   = re.compile(r"^(Min|Max) = (\S+)%$")
FINISHED  = re.compile(r"^KLayout DRC run for density table completed in (\S+) seconds$")
HEADER    = re.compile(r"^\s*Density Report\s*#$")
FILLER    = re.compile(r"^(\w+)_filler has (\S+) polygons$")
BOUNDARIES = (("No prBoundary found", "layout extent"),
              ("Using prBoundary", "prBoundary (189/0)"),
              ("Using EdgeSeal.boundary", "EdgeSeal.boundary (39/4)"))


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DensityError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DensityError(f"{where}: '{text}' is not a finite number")
    return value


@dataclass
class DeckLog:
    executed:  list
    default:   str
    tech:      str
    boundary:  str
    bbox:      tuple
    area:      float
    densities: dict
    bounds:    dict
    fillers:   dict
    seconds:   float


def read_log(path):
    """Rules run, chip area and the density table of the deck's log."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DensityError(f"cannot read deck log {path}: {error}") from None

    messages = [found.group(1).rstrip() for found in map(MESSAGE.match, lines) if found]
    if not messages:
        raise DensityError(f"{path} holds no line of the density deck")

    executed, default, tech, boundary, bbox, seconds = [], None, None, None, None, None
    fillers = {}
    table_at = None
    for index, message in enumerate(messages):
        if found := EXECUTING.match(message):
            executed.append(found.group(1))
        elif found := DEFAULT.match(message):
            default = found.group(1)
        elif found := TECH.match(message):
            tech = found.group(1)
        elif found := BBOX.match(message):
            bbox = tuple(_number(value, f"{path} chip box") for value in found.groups())
        elif found := FINISHED.match(message):
            seconds = _number(found.group(1), f"{path} run time")
        elif found := FILLER.match(message):
            fillers[found.group(1)] = _number(found.group(2), f"{path} filler count")
        elif HEADER.match(message):
            if table_at is not None:
                raise DensityError(f"{path} holds more than one density report")
            table_at = index
        for start, name in BOUNDARIES:
            if message.startswith(start):
                boundary = name

    if seconds is None:
        raise DensityError(f"{path} has no end line, so the deck did not finish")
    if default is None:
        raise DensityError(f"{path} does not name the default rule table")
    if bbox is None or boundary is None:
        raise DensityError(f"{path} does not give the chip boundary")
    if table_at is None:
        raise DensityError(f"{path} has no density report section")

    area, densities, bounds = None, {}, {}
    for message in messages[table_at + 1:]:
        if found := TOTAL.match(message):
            area = _number(found.group(1), f"{path} total area")
        elif found := DENSITY.match(message):
            layer = found.group(1)
            if layer in densities:
                raise DensityError(f"{path} gives the density of {layer} twice")
            densities[layer] = _number(found.group(2), f"{path} density of {layer}")
            bounds[layer] = {}
            for part in filter(None, (found.group(3) or "").split(",")):
                limit = BRACKET.match(part.strip())
                if not limit:
                    raise DensityError(f"{path} density of {layer}: cannot read limit '{part.strip()}'")
                bounds[layer][limit.group(1).lower()] = _number(limit.group(2), f"{path} limit of {layer}")
        elif "Density %" in message:
            raise DensityError(f"{path} cannot read density line '{message}'")
    if area is None or area <= 0:
        raise DensityError(f"{path} density report gives no chip area")
    missing = [layer for layer in LAYERS if layer not in densities]
    if missing:
        raise DensityError(f"{path} density report lacks {', '.join(missing)}")
    return DeckLog(executed, default, tech, boundary, bbox, area, densities, bounds, fillers, seconds)


# ------------------------------------------------------------------------------
# Marker database
# ------------------------------------------------------------------------------

TEXT = re.compile(r"^text: '(\w+)\s*: (.*)'$")


def read_markers(path):
    """Markers of the deck's report database by category, each a dict of its text values."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise DensityError(f"cannot read marker database {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise DensityError(f"marker database {path} is not valid XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DensityError(f"{path} is not a KLayout report database")

    markers = {}
    for category in root.find("categories").findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise DensityError(f"{path} holds a category without a name")
        markers[name] = []
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in markers:
            raise DensityError(f"{path} holds a marker of unknown category '{name}'")
        fields = {}
        for value in item.iter("value"):
            if found := TEXT.match((value.text or "").strip()):
                fields[found.group(1)] = found.group(2).strip()
        markers[name].append(fields)
    return markers


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def read_limits(log):
    """The rule values that the deck loaded, as fractions and um."""
    values = {}

    # The density deck lets the tech table override the default one, which is the
    # reverse of the main deck and of seven_carry/rules.py, so it is merged here.
    for path in filter(None, (log.default, log.tech)):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DensityError(f"cannot read rule table {path}: {error}") from None
        table_rules = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(table_rules, dict):
            raise DensityError(f"rule table {path} has no drc_rules object")
        values.update(table_rules)

    limits = {}
    for key in sorted({rule.limit for rule in RULES} | {rule.size for rule in RULES if rule.size}):
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DensityError(f"rule {key} is missing or not a number in the deck's rule tables")
        limits[key] = float(value)
    return limits


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Result:
    rule:    Rule
    limit:   float
    size:    float
    density: float
    count:   int
    worst:   float
    verdict: str


def beyond(value, limit, bound):
    return value < limit if bound == "min" else value > limit


def worst(ratios, bound):
    return min(ratios) if bound == "min" else max(ratios)


def _ratio(marker, rule):
    if "ratio_percent" not in marker:
        raise DensityError(f"a marker of {rule.name} gives no ratio")
    return _number(marker["ratio_percent"], f"marker of {rule.name}")


def _global(rule, log, limit, markers):
    density = log.densities[rule.layer]
    logged = log.bounds[rule.layer].get(rule.bound)
    if logged is None or abs(logged - limit) > 0.005:
        raise DensityError(f"{rule.name}: the density report gives {rule.bound} {logged} % where the rule table "
                           f"gives {limit:.2f} %")
    if len(markers) > 1:
        raise DensityError(f"{rule.name} holds {len(markers)} markers where a global rule has at most one")

    # A marker's ratio carries three decimals and the table two, so a value equal to
    # the limit is left to the deck's own marker.
    ratio = _ratio(markers[0], rule) if markers else density
    if markers and beyond(limit, ratio, rule.bound):
        raise DensityError(f"{rule.name} has a marker at {ratio} % within its {rule.bound} of {limit} %")
    if not markers and beyond(density, limit, rule.bound):
        raise DensityError(f"{rule.name} has no marker at {density} % beyond its {rule.bound} of {limit} %")
    return Result(rule, limit, 0.0, density, len(markers), ratio, FAIL if markers else PASS)


def _window(rule, log, limit, size, markers):
    ratios = [_ratio(marker, rule) for marker in markers]
    for ratio in ratios:
        if not beyond(ratio, limit, rule.bound) and ratio != limit:
            raise DensityError(f"{rule.name} has a marker at {ratio} % within its {rule.bound} of {limit} %")
    left, bottom, right, top = log.bbox

    # The deck places no window on a chip smaller than the window, so these rules
    # say nothing about it and are kept apart from a pass.
    if right - left < size or top - bottom < size:
        if markers:
            raise DensityError(f"{rule.name} has markers on a chip smaller than its {size:g} um window")
        return Result(rule, limit, size, None, 0, None, OPEN)
    return Result(rule, limit, size, None, len(markers), worst(ratios, rule.bound) if ratios else None,
                  FAIL if markers else PASS)


def evaluate(log, markers, limits):
    """One result for each rule of the deck, in its order."""
    executed = set(log.executed)
    if len(executed) != len(log.executed):
        raise DensityError("the deck log names a rule more than once")
    unknown = sorted((executed | set(markers)) - set(BY_NAME))
    if unknown:
        raise DensityError(f"the deck ran rules this reader does not know: {', '.join(unknown)}")
    missing = [rule.name for rule in RULES if rule.name not in executed]
    if missing:
        raise DensityError(f"the deck log has no result for {', '.join(missing)}")

    results = []
    for rule in RULES:
        found = markers.get(rule.name, [])
        limit = limits[rule.limit] * 100
        if rule.kind == "global":
            results.append(_global(rule, log, limit, found))
        elif rule.kind == "window":
            results.append(_window(rule, log, limit, limits[rule.size], found))
        else:
            results.append(Result(rule, limit, limits[rule.size], None, len(found), None, FAIL if found else PASS))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _percent(value):
    return "-" if value is None else f"{value:.2f}"


def _summary(log, results):
    unmet = [result for result in results if result.verdict == FAIL]
    counted = [result for result in results if result.verdict != OPEN]
    if not unmet:
        return f"Every one of the {len(counted)} rules that the deck evaluates on the block is met."
    names = ", ".join(result.rule.name for result in unmet)
    text = f"{len(unmet)} of the {len(counted)} rules that the deck evaluates on the block are unmet ({names})."
    unfilled = log.fillers and not any(log.fillers.values())
    if unfilled and all(result.rule.bound == "min" and result.rule.kind == "global" for result in unmet):
        text += (" Every unmet rule is a minimum global density. The block holds no density fill (the deck finds "
                 "no shape on a filler layer), and a block without fill is expected to miss these minimums.")
    return text


def report(block, gds, log, results, command):
    """The RST text of the density report."""
    left, bottom, right, top = log.bbox
    width, height = right - left, top - bottom
    by_kind = {kind: [result for result in results if result.rule.kind == kind] for kind in ("global", "window", "slit")}
    lines = [".. " + "-" * 78, ".. density.rst   kit density rules on a routed block", ".. " + "-" * 78,
             f".. Generated by seven_carry/density.py from {OUTPUT}/{LOG} and {OUTPUT}/{MARKERS}; do not edit.", "",
             "=" * len(TITLE), TITLE, "=" * len(TITLE), "",
             f"The routed block {block} is checked with the density deck of the kit ({DECK} of ihp-sg13g2) on its "
             f"merged GDS, {gds}. The run is ``make density DENSITY_BLOCK={block}``, in which seven_carry/density.py "
             f"calls ``{command}`` with ``-rd threads=`` set to JOBS. Limits are those of the kit's rule tables as the deck loads them.", "",
             _summary(log, results), ""]

    lines += heading("1 Chip area")
    source = ("The GDS holds no prBoundary (189/0), so the deck takes its chip area from the layout extent"
              if log.boundary == "layout extent" else f"The deck takes its chip area from the {log.boundary}")
    lines += [f"{source}, as listed below.", "",
              table(["Item", "Value"], [
                  ["Top cell", block],
                  ["Boundary", log.boundary],
                  ["Bounding box (um)", f"({left:g}, {bottom:g}) to ({right:g}, {top:g})"],
                  ["Size (um)", f"{width:g} x {height:g}"],
                  ["Area (um2)", f"{log.area:.2f}"],
              ])]

    lines += heading("2 Global density")
    lines += ["Each global rule compares a layer's share of the chip area with its limit. Densities are read "
              "from the density table of the deck log.", "",
              table(["Rule", "Layer", "Bound", "Limit (%)", "Density (%)", "Result"],
                    [[result.rule.name, result.rule.layer, result.rule.bound, _percent(result.limit),
                      _percent(result.density), result.verdict] for result in by_kind["global"]])]

    windows = by_kind["window"]
    sizes = sorted({result.size for result in windows})
    lines += heading("3 Window density")
    lines += [f"Each window rule applies to every {' and '.join(f'{size:g} x {size:g}' for size in sizes)} um "
              "window of the chip. Windows marked counts the windows that the deck flags, and Worst is the lowest "
              "(for a minimum) or highest (for a maximum) ratio among them.", "",
              table(["Rule", "Layer", "Bound", "Limit (%)", "Window (um)", "Windows marked", "Worst (%)", "Result"],
                    [[result.rule.name, result.rule.layer, result.rule.bound, _percent(result.limit), f"{result.size:g}",
                      "-" if result.verdict == OPEN else result.count, _percent(result.worst), result.verdict]
                     for result in windows])]
    if any(result.verdict == OPEN for result in windows):
        lines += [f"The block is {width:g} x {height:g} um, smaller than the window, so the deck places no window "
                  "on it and these rules are not evaluated. They apply to the chip that holds the block.", ""]

    slits = by_kind["slit"]
    plates = sorted({result.size for result in slits})
    lines += heading("4 Metal slits")
    lines += [f"The slit rules apply to metal plates wider than {' and '.join(f'{plate:g}' for plate in plates)} um "
              "and count the markers that the deck places.", "",
              table(["Rule", "Layer", "Limit (%)", "Markers", "Result"],
                    [[result.rule.name, result.rule.layer, _percent(result.limit), result.count, result.verdict]
                     for result in slits])]
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def deck():
    try:
        path = kit_dir() / DECK
    except RuleError as error:
        raise DensityError(str(error)) from None
    if not path.is_file():
        raise DensityError(f"the kit has no density deck at {path}")
    return path


def run(gds, top, output, threads):
    """Runs the kit's density deck in batch and returns its command and CPU seconds."""
    gds, output = Path(gds).resolve(), Path(output).resolve()
    if not gds.is_file():
        raise DensityError(f"{gds} is missing; run make block")
    output.mkdir(parents=True, exist_ok=True)

    # The deck's logger appends, so the outputs of an earlier run are removed first
    for name in (LOG, MARKERS, CONSOLE, RUN):
        (output / name).unlink(missing_ok=True)

    command = ["klayout", "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"report={output / MARKERS}", "-rd", f"log={output / LOG}", "-rd", f"threads={threads}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(output / CONSOLE, "w") as console:
        try:
            finished = subprocess.run(command, stdout=console, stderr=subprocess.STDOUT)
        except OSError as error:
            raise DensityError(f"cannot start klayout: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if finished.returncode != 0:
        raise DensityError(f"klayout ended with code {finished.returncode}; see {output / CONSOLE}")

    # klayout can report an error in its cleanup, such as a report it cannot save, and still exit with 0
    errors = [line for line in (output / CONSOLE).read_text(errors="replace").splitlines() if line.startswith("ERROR")]
    if errors:
        raise DensityError(f"klayout reported {errors[0]}")
    text = shlex.join(command)
    (output / RUN).write_text(f"command  {text}\ncpu      {seconds:.2f} s\n")
    return text, seconds


def shown_command(command, root):
    """The deck's command as the report gives it, free of the host's paths and thread count.

    The thread count follows JOBS, which is the host's core count by default,
    so it is left out and the committed page is the same on every host.
    """
    words = shlex.split(command)
    kept = []
    for word in words:
        if kept and kept[-1] == "-rd" and word.startswith("threads="):
            kept.pop()
            continue
        kept.append(word)
    text = shlex.join(kept)
    return text.replace(str(deck()), f"$PDK_ROOT/ihp-sg13g2/{DECK}").replace(f"{Path(root)}/", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's density deck on a routed block and report it")
    parser.add_argument("--block", required=True)
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--output", default=OUTPUT, help="folder of the deck's own output")
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    gds = GDS.format(block=args.block)
    try:
        command, seconds = run(gds, args.block, args.output, args.threads)
        log = read_log(Path(args.output) / LOG)
        results = evaluate(log, read_markers(Path(args.output) / MARKERS), read_limits(log))
        shown = shown_command(command, Path.cwd())
        text = report(args.block, gds, log, results, shown)
        out = Path(args.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (DensityError, OSError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result.rule.name:<10} {result.verdict}")
    print(f"density: {args.block} in {seconds:.2f} s CPU; {sum(r.verdict == FAIL for r in results)} rules unmet, "
          f"report {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
