# ------------------------------------------------------------------------------
# test_characterise.py   characteriser measurements and Liberty output
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from seven_carry import characterise, liberty, logic, measure, spiceinit, tables
from seven_carry.characterise import CharacteriseError, Corner, Edge, Point
from seven_carry.measure import MeasureError, Unsettled

from conftest import REPO, project

TT = Corner("tt", "tt", 1.2, 25)


def clean(value):
    return str(value).strip('"')


def write_wrdata(path, names, rows):
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Edges and crossings
# ------------------------------------------------------------------------------

def test_crossing_between_samples():
    time, volts = [0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 0.8, 1.2]
    assert measure.crossings(time, volts, 0.6, True) == [pytest.approx(1 + 0.4 / 0.6)]
    assert measure.crossings(time, volts, 0.6, False) == []
    assert measure.crossings(time, volts[::-1], 0.6, False) == [pytest.approx(1 + 0.2 / 0.6)]


def test_edge_of_a_sampled_ramp():
    time = np.array([0, 10, 20, 30, 40, 200]) * 1e-12
    volts = np.array([1.2, 1.2, 0.9, 0.3, 0.0, 0.0])
    middle, slew, last = measure.edge(time, volts, 0.0, 1.2, False)
    assert middle == pytest.approx(25e-12)
    # 80% (0.96 V) falls at 18 ps, 20% (0.24 V) at 31 ps
    assert slew == pytest.approx(13e-12)
    assert last == pytest.approx(31e-12)


def test_crossing_just_past_the_window_fails():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    volts = np.array([1.2, 1.0, 0.8, 0.601])
    with pytest.raises(MeasureError, match=r"does not fall through 0\.6 V within the window"):
        measure.last_crossing(time, volts, 0.6, False)
    with pytest.raises(Unsettled, match=r"ends at 0\.601 V"):
        measure.edge(time, volts, 0.0, 1.2, False)


def test_edge_that_stops_short_of_its_rail_fails():
    time = np.linspace(0, 100e-12, 11)
    volts = np.concatenate([np.linspace(1.2, 0.0, 6), np.full(5, 0.013)])
    with pytest.raises(Unsettled, match=r"not within 1% of 0 V"):
        measure.edge(time, volts, 0.0, 1.2, False)


def test_tail_charge_late_in_the_window_fails():
    time = np.linspace(0, 1e-9, 101)
    amperes = 1e-4 * np.exp(-time / 0.3e-9)
    with pytest.raises(Unsettled, match=r"still carries"):
        measure.check_tail(time, amperes, 0.1e-9)
    measure.check_tail(time, 1e-4 * np.exp(-time / 0.02e-9), 0.1e-9)


def test_window_that_ends_before_the_edges_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(Unsettled, match=r"before the edges are over"):
        measure.check_tail(time, np.zeros(11), 1e-9)


def test_charge_less_standing_current():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    amperes = np.array([1.0, 3.0, 1.0, 1.0])
    assert measure.charge(time, amperes) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

NAMES = ["v(a)", "v(y)", "i(vvdd)", "i(va)"]


def test_wrdata_reads(tmp_path):
    path = tmp_path / "t0.txt"
    write_wrdata(path, NAMES, [[0, 0, 1.2, -1e-12, 0], [1e-10, 1.2, 0, -2e-12, 1e-6]])
    waves = measure.read_wrdata(path, NAMES, 1e-10)
    assert waves["v(y)"].tolist() == [1.2, 0.0]
    assert waves.time.tolist() == [0.0, 1e-10]


@pytest.mark.parametrize("line", [
    "1.0e-10 1.2 0.0 -2e-12",
    "1.0e-10 1.2 0.0 -2e-12 1e-6 7",
    "1.0e-10 1.2 0.0 -2e-12e 1e-6",
    "1.0e-10 1.2 nan -2e-12 1e-6",
    "1.0e-10 1.2 0.0 -2e-12Warning: 1e-6",
])
def test_garbled_wrdata_line_fails(tmp_path, line):
    path = tmp_path / "t0.txt"
    path.write_text(" ".join(["time", *NAMES]) + "\n0 0 1.2 -1e-12 0\n" + line + "\n")
    with pytest.raises(MeasureError, match=r"t0\.txt:3: cannot read|not finite"):
        measure.read_wrdata(path, NAMES)


def test_wrdata_with_other_vectors_fails(tmp_path):
    path = tmp_path / "t0.txt"
    write_wrdata(path, ["v(a)", "v(z)", "i(vvdd)", "i(va)"], [[0, 0, 0, 0, 0], [1, 0, 0, 0, 0]])
    with pytest.raises(MeasureError, match=r"header"):
        measure.read_wrdata(path, NAMES)


def test_wrdata_cut_short_fails(tmp_path):
    path = tmp_path / "t0.txt"
    write_wrdata(path, NAMES, [[0, 0, 0, 0, 0], [1e-10, 0, 0, 0, 0]])
    with pytest.raises(MeasureError, match=r"before 2e-10 s"):
        measure.read_wrdata(path, NAMES, 2e-10)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"missing"):
        measure.read_wrdata(tmp_path / "t9.txt", NAMES)


def test_prints_are_read():
    assert characterise.read_prints("leak0 = 3.3e-11\nout0x0 = 1.19999\nother = x\n") == {"leak0": 3.3e-11, "out0x0": 1.19999}


@pytest.mark.parametrize("text", ["leak0 = 3.3e-11x\n", "leak0 = \n", "leak0 = 1\nleak0 = 2\n"])
def test_garbled_print_fails(text):
    with pytest.raises(CharacteriseError):
        characterise.read_prints(text)


# ------------------------------------------------------------------------------
# Side states and shared energy
# ------------------------------------------------------------------------------

def test_share_adds_up_to_the_edge_once():
    energy = measure.internal_energy(25e-15, [2e-15], 1.2)
    entries = measure.share(energy, ["X", "XN"])
    assert sum(entries.values()) == pytest.approx(25e-15 - 2e-15 * 1.44)
    assert entries["X"] == entries["XN"]
    assert measure.share(energy, ["S"]) == {"S": energy}
    with pytest.raises(MeasureError):
        measure.share(energy, [])


class Synthetic:
    """A Simulation stand-in with a 2 by 2 grid, for building tables from made-up figures."""

    def __init__(self):
        self.slews, self.loads, self.corner = (10e-12, 1e-9), (1e-15, 100e-15), TT


def synthetic_cell(name, inputs, outputs):
    trees = {pin: logic.parse(text) for pin, text in outputs.items()}
    return characterise.Cell(name, [*inputs, *outputs, "VDD", "VSS"], inputs, trees, Path("none"), 1.0, 1)


def synthetic_results(cell, figures):
    """figures(edge, slew, load) gives (delay, slew, energy) for every switching output."""
    results = {}
    for edge in characterise.edges(cell):
        moved = characterise.switching(cell, edge)
        for slew in range(2):
            for load in range(2):
                delay, output_slew, energy = figures(edge, slew, load)
                results[Point(edge, slew, load)] = {"delay": dict.fromkeys(moved, delay),
                                                    "slew": dict.fromkeys(moved, output_slew),
                                                    "energy": energy, "charge": 1e-15}
    return results


@pytest.mark.parametrize("slow", [{(1, 0): (50e-12, 90e-12), (0, 1): (70e-12, 80e-12)},
                                  {(1, 0): (70e-12, 80e-12), (0, 1): (50e-12, 90e-12)}])
def test_carry_arcs_are_split_by_side_state(slow):
    cell = synthetic_cell("FA", ["A", "B", "CI"], {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"})

    def figures(edge, slew, load):
        side = dict(edge.side)
        delay = slow.get((side.get("B"), side.get("CI")), (1e-12, 1e-12))[load]
        return delay + slew * 1e-12, 10e-12, 5e-15

    results = synthetic_results(cell, figures)
    pin = characterise.output_pin(cell, Synthetic(), results, "CO")
    carry = {logic.condition(timing.when): timing for timing in pin.timing if timing.related == "A"}
    assert sorted(carry) == ["!B&CI", "B&!CI"]
    assert {timing.sense for timing in carry.values()} == {"positive_unate"}
    for when, state in (("B&!CI", (1, 0)), ("!B&CI", (0, 1))):
        for table in (carry[when].cell_rise, carry[when].cell_fall):
            np.testing.assert_allclose(table.values, [[slow[state][0], slow[state][1]],
                                                      [slow[state][0] + 1e-12, slow[state][1] + 1e-12]])

    total = characterise.output_pin(cell, Synthetic(), results, "S")
    states = [timing for timing in total.timing if timing.related == "A"]
    assert sorted(logic.condition(timing.when) for timing in states) == ["!B&!CI", "!B&CI", "B&!CI", "B&CI"]
    assert {timing.sense for timing in states} == {"positive_unate", "negative_unate"}


def test_arc_of_one_side_state_has_no_when():
    # A moves Y only with B high and Z only with B low, so each arc has one side state
    cell = synthetic_cell("ANDOR", ["A", "B"], {"Y": "A & B", "Z": "A | B"})
    results = synthetic_results(cell, lambda edge, slew, load: (50e-12, 20e-12, 10e-15))
    for pin in ("Y", "Z"):
        found = characterise.output_pin(cell, Synthetic(), results, pin)
        assert [(timing.related, timing.when) for timing in found.timing] == [("A", {}), ("B", {})]


def test_energy_of_a_two_output_edge_is_shared():
    cell = synthetic_cell("XOR", ["A", "B"], {"X": "A ^ B", "XN": "~(A ^ B)"})
    energy = {True: 30e-15, False: 12e-15}

    def figures(edge, slew, load):
        return 50e-12, 20e-12, energy[edge.rising] + load * 1e-15

    results = synthetic_results(cell, figures)
    pins = {pin: characterise.output_pin(cell, Synthetic(), results, pin) for pin in cell.outputs}
    for side in ({"B": 0}, {"B": 1}):
        x = next(power for power in pins["X"].power if power.related == "A" and power.when == side)
        xn = next(power for power in pins["XN"].power if power.related == "A" and power.when == side)
        loads = np.array(Synthetic().loads)
        for rising in (True, False):
            # The rising output of the edge carries its load's CV^2, the falling one none
            supply = energy[rising] + np.arange(2) * 1e-15
            internal = supply - loads * 1.2 ** 2
            x_table = x.rise if (side["B"] == 0) == rising else x.fall
            xn_table = xn.fall if (side["B"] == 0) == rising else xn.rise
            assert (x_table.values + xn_table.values)[0].tolist() == pytest.approx(internal.tolist())


def test_adder_energy_is_split_by_when():
    cell = synthetic_cell("FA", ["A", "B", "CI"], {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"})
    results = synthetic_results(cell, lambda edge, slew, load: (50e-12, 20e-12, 40e-15))
    sums = characterise.output_pin(cell, Synthetic(), results, "S")
    carry = characterise.output_pin(cell, Synthetic(), results, "CO")
    alone = next(power for power in sums.power if power.related == "A" and power.when == {"B": 0, "CI": 0})
    shared = next(power for power in sums.power if power.related == "A" and power.when == {"B": 1, "CI": 0})
    assert [power.when for power in carry.power if power.related == "A"] == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    both = next(power for power in carry.power if power.related == "A" and power.when == {"B": 1, "CI": 0})
    light = 1e-15 * 1.2 ** 2
    # A rising with B=0 CI=0 lifts S alone, which takes all of the edge
    assert alone.rise.values[0, 0] == pytest.approx(40e-15 - light)
    # A rising with B=1 CI=0 drops S and lifts CO, which share it
    assert shared.fall.values[0, 0] + both.rise.values[0, 0] == pytest.approx(40e-15 - light)
    assert shared.fall.values[0, 0] == pytest.approx(both.rise.values[0, 0])


def test_input_that_moves_no_output_is_refused():
    cell = synthetic_cell("AND", ["A", "B"], {"Y": "A & B"})
    with pytest.raises(CharacteriseError, match=r"A moves no output when !B"):
        characterise.edges(cell)


# ------------------------------------------------------------------------------
# Windows and rounds
# ------------------------------------------------------------------------------

class NeverSettles:
    """Writes an output that stops at 70% of its swing, whatever the window."""

    def __init__(self, names):
        self.names, self.calls = names, 0

    def __call__(self, text, folder, budget, transients=0):
        self.calls += 1
        folder.mkdir(parents=True, exist_ok=True)
        for number, end in enumerate(re.findall(r"^tran \S+ (\S+)", text, re.M)):
            end = float(end)
            write_wrdata(folder / f"t{number}.txt", self.names,
                         [[0, 0, 1.2, 0, 0], [end / 2, 1.2, 0.84, -1e-6, 0], [end, 1.2, 0.84, 0, 0]])
        budget.transients += transients
        return ""


def test_window_doubling_is_bounded(tmp_path):
    cell = synthetic_cell("INV", ["A"], {"Y": "~A"})
    runner = NeverSettles(["v(a)", "v(y)", "i(vvdd)", "i(va)"])
    simulation = characterise.Simulation(cell, TT, runner, tmp_path, Path("/nokit"))
    point = Point(Edge("A", True, ()), 0, 0)
    with pytest.raises(CharacteriseError, match=rf"outlasted {characterise.ROUNDS} doublings"):
        simulation.run("probe", {point: 1e-10})
    assert runner.calls == characterise.ROUNDS + 1
    assert simulation.budget.transients == characterise.ROUNDS + 1


def test_window_follows_the_expected_delay():
    short = characterise.window(10e-12, 20e-12, 15e-12)
    long = characterise.window(10e-12, 400e-12, 300e-12)
    assert short < 150e-12 < 1e-9 < long
    assert characterise.stretch(10e-12, short) - characterise.middle(10e-12) == pytest.approx(
        2 * (short - characterise.middle(10e-12)))


# ------------------------------------------------------------------------------
# Cells, corners and the command line
# ------------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    found = characterise.corners(REPO / characterise.LIMITS)
    assert [corner.label for corner in found] == ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"]
    assert [corner.process for corner in found] == ["tt", "ss", "ff"]


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match=r"lacks vdd"):
        characterise.corners(path)


def test_missing_netlist_fails(tmp_path):
    root = project(tmp_path, [])
    with pytest.raises(CharacteriseError, match=r"XOR2_DCVSL_1\.spice is missing; run make extract"):
        characterise.read_cell("XOR2_DCVSL_1", root)
    result = subprocess.run([sys.executable, "-m", "seven_carry.characterise", "--root", str(root),
                             "--cells", "XOR2_DCVSL_1", "--corners", "tt"],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert "characterise:" in result.stderr and "is missing" in result.stderr
    assert not (root / "build" / "lib").exists()


def test_netlist_with_other_ports_fails(tmp_path):
    root = project(tmp_path, ["XOR2_DCVSL_1"])
    path = root / characterise.NETLIST.format(cell="XOR2_DCVSL_1")
    path.write_text(path.read_text().replace("A B X XN VDD VSS", "A B X VDD VSS"))
    with pytest.raises(CharacteriseError, match=r"are not the function table's"):
        characterise.read_cell("XOR2_DCVSL_1", root)


def test_missing_lef_fails(tmp_path):
    root = project(tmp_path, ["XOR2_DCVSL_1"])
    (root / characterise.LEF.format(cell="XOR2_DCVSL_1")).unlink()
    with pytest.raises(CharacteriseError, match=r"XOR2_DCVSL_1\.lef is missing"):
        characterise.read_cell("XOR2_DCVSL_1", root)


def test_functions_in_liberty_form():
    assert logic.liberty(logic.parse("(A & B) | (CI & (A ^ B))")) == "(A&B)|(CI&(A^B))"
    assert logic.liberty(logic.parse("~A & B ^ C")) == "(!A&B)^C"
    assert logic.liberty(logic.parse("~(A ^ B)")) == "!(A^B)"
    with pytest.raises(logic.LogicError):
        logic.parse("A & (B")


# ------------------------------------------------------------------------------
# Whole runs on netlists made from the schematics
# ------------------------------------------------------------------------------

def test_schematic_library_reads(schematic_libraries):
    _, text, cells, budgets = schematic_libraries
    assert text.startswith("/* Generated by seven_carry/characterise.py")
    assert set(cells) == {"XOR2_DCVSL_1", "FA_HYB_1"}
    assert {name: budget.transients >= 8 * 9 if name == "XOR2_DCVSL_1" else budget.transients >= 24 * 9
            for name, _, budget in budgets} == {"XOR2_DCVSL_1": True, "FA_HYB_1": True}
    adder = cells["FA_HYB_1"]
    assert float(adder["area"]) == pytest.approx(7.68 * 2.94)
    assert clean(adder.get_groups("pin", "CO")[0]["function"]) == "(A&B)|(CI&(A^B))"
    carry = [timing for timing in adder.get_groups("pin", "CO")[0].get_groups("timing") if clean(timing["related_pin"]) == "A"]
    assert sorted(clean(timing["when"]) for timing in carry) == ["!B&CI", "B&!CI"]
    assert len(adder.get_groups("leakage_power")) == 8


# ------------------------------------------------------------------------------
# Shared energy against a second simulation of the extracted netlists
# ------------------------------------------------------------------------------

TT_LIBERTY = REPO / characterise.OUTPUT / "seven_carry_tt_1p20V_25C.lib"


@pytest.fixture(scope="module")
def extracted_library():
    """The built tt Liberty, which must be newer than the extracted netlists it was characterised on."""
    netlists = [REPO / characterise.NETLIST.format(cell=cell) for cell in ("XOR2_DCVSL_1", "FA_HYB_1")]
    for path in netlists + [TT_LIBERTY]:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make all")
    for path in netlists:
        if path.stat().st_mtime > TT_LIBERTY.stat().st_mtime:
            pytest.fail(f"{path} is newer than {TT_LIBERTY}; run make lib")
    return tables.read(TT_LIBERTY)


def second_energy(folder, cell, pin, rising, side, slew, load):
    """Supply energy of one edge less leakage, from a plain deck of its own, with one load on every output."""
    kit = characterise.kit_dir().resolve()
    netlist = REPO / characterise.NETLIST.format(cell=cell)
    ports = characterise.subckt_ports(netlist, cell)
    levels = dict(side) | {pin: int(not rising)}
    lines = [f"* second simulation of one edge of {cell}",
             f".lib {kit / characterise.MODELS} mos_tt",
             f'.include "{netlist}"',
             ".temp 25", ".option klu method=gear reltol=1e-4",
             f"xdut {' '.join(port.lower() for port in ports)} {cell}", "vvdd vdd 0 1.2", "vvss vss 0 0"]
    for port in ports:
        if port == pin:
            start, stop = (0, 1.2) if rising else (1.2, 0)
            lines.append(f"v{port.lower()} {port.lower()} 0 pwl(0 {start} 100p {start} {100e-12 + slew / 0.6:.6e} {stop})")
        elif port in levels:
            lines.append(f"v{port.lower()} {port.lower()} 0 {1.2 * levels[port]}")
        elif port not in ("VDD", "VSS"):
            lines.append(f"c{port.lower()} {port.lower()} 0 {load:.6e}")
    lines += [".control", "tran 0.1p 3n 0 2p",
              "meas tran standing find i(vvdd) at=3n",
              "meas tran delivered integ i(vvdd) from=0 to=3n",
              "let energy = -1.2 * (delivered - standing * 3n)", "print energy", "quit", ".endc", ".end"]
    deck = folder / f"second_{cell}_{pin}.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = spiceinit.run(deck, folder / f"second_{cell}_{pin}")
    return float(re.search(r"^energy\s*=\s*(\S+)", output, re.M).group(1))


def entry(library, cell, pin, related, when, kind):
    """(J, slew, load) of the first grid point of one internal power table."""
    for arc in tables.power(library, tables.cell(library, cell)):
        if (arc.pin, arc.related, arc.when) == (pin, related, when) and kind in arc.tables:
            table = arc.tables[kind]
            return table.at((0, 0)) * library.energy, table.slews[0], table.loads[0]
    raise AssertionError(f"no {kind} of {pin} from {related} when {when}")


@pytest.mark.parametrize("cell, pin, rising, side, entries", [
    # A rises with B low: X rises and XN falls
    ("XOR2_DCVSL_1", "A", True, {"B": 0}, [("X", "!B", "rise_power"), ("XN", "!B", "fall_power")]),
    # A rises with B high and CI low: S falls and CO rises
    ("FA_HYB_1", "A", True, {"B": 1, "CI": 0}, [("S", "B&!CI", "fall_power"), ("CO", "B&!CI", "rise_power")]),
    # A rises with B and CI low: S rises alone
    ("FA_HYB_1", "A", True, {"B": 0, "CI": 0}, [("S", "!B&!CI", "rise_power")]),
])
def test_entries_add_up_to_a_second_simulation(extracted_library, tmp_path, cell, pin, rising, side, entries):
    found = [entry(extracted_library, cell, output, pin, when, kind) for output, when, kind in entries]
    (slew, load), = {(slew, load) for _, slew, load in found}
    total = sum(energy for energy, _, _ in found)
    rising_outputs = sum(kind == "rise_power" for _, _, kind in entries)
    wanted = second_energy(tmp_path, cell, pin, rising, side, slew, load) - rising_outputs * load * 1.2 ** 2
    assert total == pytest.approx(wanted, rel=0.02)
    others = [other for other in ("S", "CO") if cell == "FA_HYB_1" and other not in [output for output, _, _ in entries]]
    for other in others:
        with pytest.raises(AssertionError):
            entry(extracted_library, cell, other, pin, entries[0][1], "rise_power")


# ------------------------------------------------------------------------------
# Carry delay of both side states against a second simulation
# ------------------------------------------------------------------------------

def second_delay(folder, cell, pin, rising, side, output, slew, load):
    """50% delay from pin to output of one edge, from a plain deck of its own."""
    kit = characterise.kit_dir().resolve()
    netlist = REPO / characterise.NETLIST.format(cell=cell)
    ports = characterise.subckt_ports(netlist, cell)
    levels = dict(side) | {pin: int(not rising)}
    start, stop = (0, 1.2) if rising else (1.2, 0)
    lines = [f"* second simulation of the delay of one edge of {cell}",
             f".lib {kit / characterise.MODELS} mos_tt",
             f'.include "{netlist}"',
             ".temp 25", ".option klu method=gear reltol=1e-4",
             f"xdut {' '.join(port.lower() for port in ports)} {cell}", "vvdd vdd 0 1.2", "vvss vss 0 0",
             f"v{pin.lower()} {pin.lower()} 0 pwl(0 {start} 100p {start} {100e-12 + slew / 0.6:.6e} {stop})"]
    lines += [f"v{port.lower()} {port.lower()} 0 {1.2 * levels[port]}" for port in ports if port in levels and port != pin]
    lines += [f"c{port.lower()} {port.lower()} 0 {load:.6e}" for port in ports
              if port not in levels and port not in ("VDD", "VSS")]
    lines += [".control", "tran 0.1p 3n 0 1p",
              f"meas tran into when v({pin.lower()})=0.6 cross=1",
              f"meas tran out when v({output.lower()})=0.6 cross=last",
              "let delay = out - into", "print delay", "quit", ".endc", ".end"]
    deck = folder / f"delay_{cell}_{pin}_{output}.sp"
    deck.write_text("\n".join(lines) + "\n")
    output_text = spiceinit.run(deck, folder / deck.stem)
    return float(re.search(r"^delay\s*=\s*(\S+)", output_text, re.M).group(1))


def timing_entry(library, cell, pin, related, when, kind, at):
    """(s, slew, load) of one grid point of one timing table."""
    for arc in tables.timing(library, tables.cell(library, cell)):
        if (arc.pin, arc.related, arc.when) == (pin, related, when) and kind in arc.tables:
            table = arc.tables[kind]
            return table.at(at) * library.time, table.slews[at[0]], table.loads[at[1]]
    raise AssertionError(f"no {kind} of {pin} from {related} when {when}")


# A to CO of FA_HYB_1 in both side states that move CO, both edges, at 50 ps and 12 fF;
# the states differ by almost a stage, so a swapped when or edge fails the 3% bar
@pytest.mark.parametrize("side, when", [({"B": 1, "CI": 0}, "B&!CI"), ({"B": 0, "CI": 1}, "!B&CI")])
@pytest.mark.parametrize("rising, kind", [(True, "cell_rise"), (False, "cell_fall")])
def test_carry_delay_of_each_side_state(extracted_library, tmp_path, side, when, rising, kind):
    delay, slew, load = timing_entry(extracted_library, "FA_HYB_1", "CO", "A", when, kind, (1, 2))
    wanted = second_delay(tmp_path, "FA_HYB_1", "A", rising, side, "CO", slew, load)
    assert delay == pytest.approx(wanted, rel=0.03)


# ------------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------------

def small_library(values):
    table = liberty.Table((10e-12, 1e-9), (1e-15, 100e-15), np.asarray(values, float))
    timing = liberty.Timing("A", "negative_unate", {}, table, table, table, table)
    power = liberty.Power("A", {}, table, table)
    cell = liberty.Cell("INV", 4.2336, 50e-12, [({"A": 0}, 30e-12), ({"A": 1}, 70e-12)],
                        [liberty.InputPin("A", 2e-15, 2e-15, 1.9e-15)],
                        [liberty.OutputPin("Y", "!A", 100e-15, [timing], [power])])
    return liberty.Library("seven_carry_tt_1p20V_25C", 1.2, 25, [cell], 1e-9)


def test_written_library_reads_back():
    text = liberty.text(small_library([[20e-12, 300e-12], [60e-12, 340e-12]]))
    library = parse_liberty(text)
    assert float(library["nom_voltage"]) == 1.2
    assert float(library["slew_lower_threshold_pct_rise"]) == 20
    cell = library.get_groups("cell", "INV")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(50)
    assert [clean(group["when"]) for group in cell.get_groups("leakage_power")] == ["!A", "A"]
    pin = cell.get_groups("pin", "A")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.002)
    rise = cell.get_groups("pin", "Y")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
    np.testing.assert_allclose(rise.get_array("values"), [[0.02, 0.3], [0.06, 0.34]])


def test_writer_refuses_a_missing_entry():
    with pytest.raises(liberty.LibertyError, match=r"not a finite number"):
        liberty.text(small_library([[20e-12, np.nan], [60e-12, 340e-12]]))
    with pytest.raises(liberty.LibertyError, match=r"holds \(2, 3\) values for 2 by 2 points"):
        liberty.text(small_library([[20e-12, 300e-12, 1e-12], [60e-12, 340e-12, 1e-12]]))


def test_settle_grows_only_the_unsettled_and_stops_after_its_rounds():
    calls = []

    def simulate(runs, round_number):
        calls.append(dict(runs))
        return round_number

    def read(folder, number, key, end):
        if key == "slow" and end < 8:
            raise Unsettled(f"ends at {end}")
        if key == "never":
            raise Unsettled("never")
        return end

    results, unsettled = measure.settle({"fast": 1, "slow": 1, "never": 1}, simulate, read, lambda key, end: 2 * end, 4)
    assert results == {"fast": 1, "slow": 8}
    assert list(unsettled) == ["never"] and str(unsettled["never"]) == "never"
    assert calls == [{"fast": 1, "slow": 1, "never": 1}, {"slow": 2, "never": 2}, {"slow": 4, "never": 4},
                     {"slow": 8, "never": 8}, {"never": 16}]
