# ------------------------------------------------------------------------------
# test_swing_bench.py   swing bench against a plain operating point
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import REPO
from seven_carry import spiceinit

CONFIG = "signoff/seven_carry.toml"
RUN = REPO / "build" / "signoff" / "seven_carry.sim.swing" / "spec" / "swing" / "tt"
NODES = {"xor_x": "x", "xor_xn": "xn", "xor_p": "xxor.p", "xor_pn": "xxor.pn", "xor_bn": "xxor.bn", "inv_y": "y"}
VECTORS = 4
VECTOR = 3
TOLERANCE = 1e-3

# vector k of the bench holds the raw sources at the bits of k - 1
SOURCES = {"ra": (VECTOR - 1) & 1, "rb": (VECTOR - 1) >> 1 & 1}

OP_DECK = """* operating point of swing vector {vector}
{header}
.include cells.spice
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Va ra vss {ra}
Vb rb vss {rb}
{body}
.control
op
{prints}
.endc
.end
"""


def figures(text):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def bench_run():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", CONFIG, "swing", "--corner", "tt"], cwd=REPO,
                            capture_output=True, text=True)
    log = RUN / "run.log"
    if result.returncode != 0 or not log.is_file():
        pytest.fail(f"signoff sim failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return figures(log.read_text()), (RUN / "run.sp").read_text()


def operating_point(deck_text, tmp_path):
    header = deck_text.split(".include cells.spice")[0]
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    bench = (REPO / "benches" / "swing.sp").read_text()
    body = "\n".join(line for line in bench.splitlines() if re.match(r"^x\w+ ", line))
    prints = "\n".join(f"let {name} = v({node})\necho {name} = $&{name}" for name, node in NODES.items())
    text = OP_DECK.format(vector=VECTOR, header=header, body=body, prints=prints,
                          **{source: bit * vdd for source, bit in SOURCES.items()})
    shutil.copy(RUN / "cells.spice", tmp_path / "cells.spice")
    (tmp_path / "op.sp").write_text(text)
    return figures(spiceinit.run(tmp_path / "op.sp", tmp_path)), vdd


def test_vector_levels_match_operating_point(bench_run, tmp_path):
    printed, deck = bench_run
    levels, vdd = operating_point(deck, tmp_path)
    assert set(levels) == set(NODES)
    for name in NODES:
        assert printed[f"{name}_v{VECTOR}"] == pytest.approx(levels[name], abs=TOLERANCE * vdd), name


def test_figures_follow_vector_levels(bench_run):
    printed, deck = bench_run
    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    for name in NODES:
        levels = [printed[f"{name}_v{k}"] for k in range(1, VECTORS + 1)]
        lows = [level for level in levels if level < vdd / 2]
        highs = [level for level in levels if level >= vdd / 2]
        assert lows and highs, name
        assert printed[f"{name}_low"] == pytest.approx(100 * max(lows) / vdd, abs=1e-4)
        assert printed[f"{name}_high"] == pytest.approx(100 * (vdd - min(highs)) / vdd, abs=1e-4)
