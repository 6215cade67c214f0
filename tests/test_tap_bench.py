# ------------------------------------------------------------------------------
# test_tap_bench.py   TAP bench on the extracted netlist and planted paths
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import REPO
from seven_carry import spiceinit
from seven_carry.spiceinit import SpiceError

CONFIG = "signoff/seven_carry.toml"
RUN = REPO / "build" / "signoff" / "seven_carry.sim.tap" / "spec" / "tap" / "tt"
MARGIN = 0.01


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def rows():
    config = tomllib.loads((REPO / CONFIG).read_text())
    return {row["name"]: row for row in config["spec"] if row["figure"].startswith("tap.")}


@pytest.fixture(scope="module")
def bench_run():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", CONFIG, "tap", "--corner", "tt"], cwd=REPO, capture_output=True, text=True)
    log = RUN / "run.log"
    if result.returncode != 0 or not log.is_file():
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    deck = (RUN / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    return figures(log.read_text()), deck, (RUN / "cells.spice").read_text(), vdd


def rerun(tmp_path, deck, cells):
    """Figures of the signoff deck with another cells file beside it."""
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(cells)
    return figures(spiceinit.run(tmp_path / "run.sp", tmp_path / "run"))


def with_resistor(cells, ohms):
    """The TAP of cells with a resistor between its rails."""
    planted, count = re.subn(r"(?m)^(\.subckt TAP VDD VSS\n)", rf"\1Rplanted VDD VSS {ohms:.9e}\n", cells, flags=re.I)
    assert count == 1, "cells.spice holds no .subckt TAP VDD VSS"
    return planted


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_rows_are_bound_to_tap():
    found = rows()
    assert sorted(found) == ["tap_leakage", "tap_rail_cap"]
    assert all(row["cell"] == "TAP" for row in found.values())


def test_rail_capacitance_is_the_extracted_one(bench_run):
    printed, _, cells, _ = bench_run
    body = re.search(r"(?ms)^\.subckt TAP VDD VSS\n(.*?)^\.ends", cells, re.I).group(1)
    extracted = sum(float(value) for value in re.findall(r"(?mi)^C\S* VDD VSS (\S+)$", body))
    assert extracted > 0
    assert printed["tap_rail_cap"] == pytest.approx(extracted * 1e15, rel=0.01)
    assert printed["tap_leakage"] == 0


# ------------------------------------------------------------------------------
# Planted paths between the rails
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", [-1, 1])
def test_leakage_just_past_the_limit(bench_run, tmp_path, side):
    _, deck, cells, vdd = bench_run
    limit = rows()["tap_leakage"]["max"]
    current = limit * (1 + side * MARGIN) * 1e-12
    printed = rerun(tmp_path, deck, with_resistor(cells, vdd / current))
    assert printed["tap_leakage"] == pytest.approx(limit * (1 + side * MARGIN), rel=1e-3)
    assert (printed["tap_leakage"] <= limit) == (side < 0)


def test_short_reads_far_past_the_limit(bench_run, tmp_path):
    _, deck, cells, vdd = bench_run
    printed = rerun(tmp_path, deck, with_resistor(cells, 1.0))
    assert printed["tap_leakage"] == pytest.approx(vdd / 1.0 * 1e12, rel=1e-3)


def test_cells_without_tap_fail(bench_run, tmp_path):
    _, deck, cells, _ = bench_run
    with pytest.raises(SpiceError, match=r"unknown subckt"):
        rerun(tmp_path, deck, re.sub(r"(?msi)^\.subckt TAP .*?^\.ends[^\n]*\n", "", cells))
