# ------------------------------------------------------------------------------
# test_lef.py   LEF abstracts written from the cell layouts
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from seven_carry import layers, lef
from seven_carry.lef import LefError
from seven_carry.template import SITE_NAME, template

from conftest import CASES, REPO

CELLS = ["INV_1", "TAP", "TIEHILO", "FILL1", "FILL2"]
LEF_CASES = CASES / "lef"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


def cdl_of(cell):
    return REPO / "cells" / cell / f"{cell}.cdl"


def cli(gds, cdl, output):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "seven_carry.lef", "--gds", str(gds), "--cdl", str(cdl),
                           "-o", str(output)], cwd=REPO, env=environment, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Reading LEF and GDS
# ------------------------------------------------------------------------------

def parse(text):
    """SIZE, SYMMETRY, SITE, pins and OBS rectangles of one MACRO."""
    macro = {"pins": {}, "obs": []}
    pin, rects = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "SYMMETRY":
            macro["symmetry"] = words[1:]
        elif key == "SITE":
            macro["site"] = words[1]
        elif key == "PIN":
            pin = macro["pins"].setdefault(words[1], {"rects": []})
            rects = pin["rects"]
        elif key == "OBS":
            rects = macro["obs"]
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            pin[key.lower()] = float(words[1])
        elif key == "RECT":
            rects.append(tuple(float(value) for value in words[1:5]))
    return macro


def region_of(rects):
    region = db.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return region.merged()


def gds_region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is not None:
        region.insert(layout.top_cell().begin_shapes_rec(index))
    return region.merged()


def ports(cdl):
    text = cdl.read_text()
    names = re.search(r"^\.SUBCKT\s+\S+(.*)$", text, re.M).group(1).split()
    info = dict(word.split(":") for word in re.search(r"^\*\.PININFO\s+(.*)$", text, re.M).group(1).split())
    return {name: info[name] for name in names}


def edited(gds, tmp_path, change):
    """A copy of gds in tmp_path after change(layout, cell, label_layer)."""
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell(), layout.layer(*layers.METAL1_TEXT))
    path = tmp_path / gds.name
    layout.write(str(path))
    return path


def drop_label(name):
    def change(layout, cell, label_layer):
        for shape in list(cell.shapes(label_layer).each()):
            if shape.is_text() and shape.text_string == name:
                cell.shapes(label_layer).erase(shape)
    return change


def move_label(name, point):
    def change(layout, cell, label_layer):
        drop_label(name)(layout, cell, label_layer)
        cell.shapes(label_layer).insert(db.Text(name, point.x, point.y))
    return change


def add_label(name, x, y, metal=None):
    """A label at (x, y) in um, over a new Metal1 box (x1, y1, x2, y2) when metal is given."""
    def change(layout, cell, label_layer):
        if metal:
            cell.shapes(layout.layer(*layers.METAL1)).insert(db.DBox(*metal))
        cell.shapes(label_layer).insert(db.DText(name, x, y))
    return change


# ------------------------------------------------------------------------------
# Abstracts of the cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_size_site_and_symmetry(cell, cell_gds):
    gds = cell_gds(cell)
    macro = parse(lef.macro(gds, cdl_of(cell)))
    boundary = gds_region(gds, layers.PR_BOUNDARY).bbox()
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert macro["size"] == pytest.approx((boundary.width() / 1000, boundary.height() / 1000), abs=1e-9)
    assert macro["size"][1] == pytest.approx(template().row_height)
    assert macro["site"] == SITE_NAME
    assert macro["symmetry"] == ["X", "Y"]


@pytest.mark.parametrize("cell", CELLS)
def test_pins_follow_cdl(cell, cell_gds):
    macro = parse(lef.macro(cell_gds(cell), cdl_of(cell)))
    expected = ports(cdl_of(cell))
    assert list(macro["pins"]) == list(expected)
    for name, direction in expected.items():
        pin = macro["pins"][name]
        assert pin["direction"] == DIRECTIONS[direction]
        assert pin["use"] == USES.get(name, "SIGNAL")
        assert pin["rects"]


def test_antenna_areas_of_inverter(cell_gds):
    pins = parse(lef.macro(cell_gds("INV_1"), cdl_of("INV_1")))["pins"]
    assert pins["A"]["antennagatearea"] == pytest.approx((0.64 + 1.06) * 0.13, abs=1e-4)
    assert "antennadiffarea" not in pins["A"]
    assert pins["Y"]["antennadiffarea"] == pytest.approx(template().sd_end * (0.64 + 1.06), abs=1e-4)
    assert "antennagatearea" not in pins["Y"]


@pytest.mark.parametrize("cell", CELLS)
def test_obs_covers_all_other_metal(cell, cell_gds):
    gds = cell_gds(cell)
    macro = parse(lef.macro(gds, cdl_of(cell)))
    metal = gds_region(gds, layers.METAL1)
    pins = region_of([rect for pin in macro["pins"].values() for rect in pin["rects"]])
    obs = region_of(macro["obs"])
    assert ((pins + obs) ^ metal).is_empty()
    assert (pins & obs).area() == 0
    pin_shapes = gds_region(gds, layers.METAL1_PIN)
    for name, pin in macro["pins"].items():
        if name not in USES:
            assert (region_of(pin["rects"]) - pin_shapes).is_empty()


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def test_inner_net_label_goes_to_obs(cell_gds, tmp_path):
    island = (0.3, 1.2, 0.66, 1.74)
    gds = edited(cell_gds("FILL2"), tmp_path, add_label("P", 0.48, 1.47, metal=island))
    macro = parse(lef.macro(gds, cdl_of("FILL2")))
    assert list(macro["pins"]) == ["VDD", "VSS"]
    assert (region_of([island]) - region_of(macro["obs"])).is_empty()


def test_inner_net_label_on_pin_shape(cell_gds, tmp_path):
    gds = edited(cell_gds("FILL2"), tmp_path, add_label("P", 0.48, template().row_height))
    with pytest.raises(LefError, match=r"label P lies on a Metal1 pin shape but names no port"):
        lef.macro(gds, cdl_of("FILL2"))


def test_inner_net_label_on_no_metal(cell_gds, tmp_path):
    gds = edited(cell_gds("FILL2"), tmp_path, add_label("P", 0.48, 1.47))
    with pytest.raises(LefError, match=r"inner-net label P lies on no Metal1"):
        lef.macro(gds, cdl_of("FILL2"))


def test_port_label_on_no_pin_shape(cell_gds, tmp_path):
    # the NMOS source strap of INV_1 is Metal1 without a pin shape
    source = gds_region(cell_gds("INV_1"), layers.METAL1) - gds_region(cell_gds("INV_1"), layers.METAL1_PIN)
    centre = sorted(source.each(), key=lambda polygon: polygon.bbox().bottom)[0].bbox().center()
    gds = edited(cell_gds("INV_1"), tmp_path, move_label("A", centre))
    with pytest.raises(LefError, match=r"the label A lies on no Metal1 pin shape"):
        lef.macro(gds, cdl_of("INV_1"))


def test_port_without_label(cell_gds, tmp_path):
    gds = edited(cell_gds("INV_1"), tmp_path, drop_label("Y"))
    with pytest.raises(LefError, match=r"port Y has no label on Metal1.text"):
        lef.macro(gds, cdl_of("INV_1"))


def test_cdl_without_pininfo(cell_gds):
    with pytest.raises(LefError, match=r"has no \*\.PININFO line"):
        lef.macro(cell_gds("INV_1"), LEF_CASES / "INV_1_no_pininfo.cdl")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_writes_cell_lef(cell_gds, tmp_path):
    output = tmp_path / "INV_1.lef"
    result = cli(cell_gds("INV_1"), cdl_of("INV_1"), output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == lef.cell_lef(cell_gds("INV_1"), cdl_of("INV_1"))


def truncated(cell_gds, tmp_path):
    path = tmp_path / "INV_1_truncated.gds"
    path.write_bytes(cell_gds("INV_1").read_bytes()[:300])
    return path


@pytest.mark.parametrize("case, message", [
    (lambda cell_gds, tmp_path: tmp_path / "MISSING.gds", "cannot read GDS {}: No such file or directory"),
    (lambda cell_gds, tmp_path: tmp_path, "cannot read GDS {}: Is a directory"),
    (lambda cell_gds, tmp_path: LEF_CASES / "garbled_gds.txt", "{} is not a GDS stream"),
    (truncated, "cannot read GDS {}: Unexpected end-of-file"),
], ids=["missing", "directory", "cif_text", "truncated"])
def test_cli_refuses_unreadable_gds(case, message, cell_gds, tmp_path):
    gds = case(cell_gds, tmp_path)
    output = tmp_path / "out" / "INV_1.lef"
    result = cli(gds, cdl_of("INV_1"), output)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("lef: " + message.format(gds))
    assert not output.exists()


def test_cli_refuses_missing_cdl(cell_gds, tmp_path):
    cdl = tmp_path / "MISSING.cdl"
    result = cli(cell_gds("INV_1"), cdl, tmp_path / "INV_1.lef")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert str(cdl) in result.stderr


def add_metal2(box):
    def change(layout, cell, label_layer):
        cell.shapes(layout.layer(*layers.METAL2)).insert(db.Box(*(round(value * 1000) for value in box)))
    return change


def test_inner_metal2_is_obstruction(cell_gds, tmp_path):
    gds = edited(cell_gds("FILL2"), tmp_path, add_metal2((0.3, 1.2, 0.66, 1.74)))
    text = lef.macro(gds, cdl_of("FILL2"))
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal2 ;" in obs
    assert "RECT 0.3 1.2 0.66 1.74 ;" in obs.split("LAYER Metal2 ;")[1]


def test_no_metal2_no_metal2_obstruction(cell_gds):
    assert "Metal2" not in lef.macro(cell_gds("INV_1"), cdl_of("INV_1"))
