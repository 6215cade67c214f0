# ------------------------------------------------------------------------------
# test_compare.py   kit comparison bench and its second checks
# ------------------------------------------------------------------------------

import json
import os
from pathlib import Path

import numpy as np
import pytest

from seven_carry import compare, measure, tables
from seven_carry.characterise import Edge
from seven_carry.compare import CompareError, Design, Instance
from seven_carry.measure import Unsettled

from conftest import CASES, REPO

VDD = 1.2


def inverter():
    return Design("INV", "library", ["A"], ["Y"], [Instance("dut", "INV_1", {"A": "A", "Y": "Y"})],
                  compare.from_functions({"Y": "~A"}))


def waves(time, pin, output, supply, pin_current=None):
    """Waves of the inverter design as the bench names its vectors."""
    columns = {"time": np.asarray(time, float), "v(dut_a)": np.asarray(pin, float), "v(out_y)": np.asarray(output, float),
               "i(vvdd)": -np.asarray(supply, float),
               "i(vpin_a)": np.zeros(len(time)) if pin_current is None else np.asarray(pin_current, float)}
    return measure.Waves(columns)


# ------------------------------------------------------------------------------
# Figures of one transient
# ------------------------------------------------------------------------------

def test_figures_of_a_settled_edge():
    time = np.linspace(0, 1e-9, 1001)
    pin = np.clip((time - 100e-12) / 50e-12, 0, 1) * VDD
    output = VDD - np.clip((time - 140e-12) / 40e-12, 0, 1) * VDD
    supply = np.where((time > 100e-12) & (time < 200e-12), 1e-4, 0.0)
    figures = compare.trial_figures(inverter(), Edge("A", True, ()), waves(time, pin, output, supply, supply / 2), VDD)
    assert figures["delay"]["Y"] == pytest.approx(35e-12, abs=0.5e-12)
    assert figures["energy"] == pytest.approx(VDD * 1e-4 * 100e-12, rel=0.02)
    assert figures["pin_charge"] == pytest.approx(0.5e-4 * 100e-12, rel=0.02)


def test_crossing_just_past_the_window_fails():
    time = np.linspace(0, 1e-9, 1001)
    pin = np.clip((time - 100e-12) / 50e-12, 0, 1) * VDD
    # The output is still at 50.8% of VDD when the window ends
    output = VDD - np.clip((time - 140e-12) / 1.743e-9, 0, 1) * VDD
    with pytest.raises(Unsettled):
        compare.trial_figures(inverter(), Edge("A", True, ()), waves(time, pin, output, np.zeros(1001)), VDD)


def test_output_that_never_switches_fails():
    design = Design("XOR", "library", ["A", "B"], ["X", "XN"], [], compare.from_functions({"X": "A ^ B", "XN": "~(A ^ B)"}))
    time = np.linspace(0, 1e-9, 1001)
    rise = np.clip((time - 100e-12) / 50e-12, 0, 1) * VDD
    columns = {"time": time, "v(dut_a)": rise, "v(dut_b)": np.zeros(1001), "v(out_x)": rise,
               "v(out_xn)": np.full(1001, VDD), "i(vvdd)": np.zeros(1001), "i(vpin_a)": np.zeros(1001),
               "i(vpin_b)": np.zeros(1001)}
    with pytest.raises(Unsettled, match="XN"):
        compare.trial_figures(design, Edge("A", True, (("B", 0),)), measure.Waves(columns), VDD)


# ------------------------------------------------------------------------------
# Windows that never settle
# ------------------------------------------------------------------------------

class StuckRunner:
    """Writes an output that never leaves its rail, in every trial of every round."""

    def __init__(self):
        self.rounds = 0

    def __call__(self, text, folder, budget, transients=0):
        self.rounds += 1
        Path(folder).mkdir(parents=True, exist_ok=True)
        names = ["v(dut_a)", "v(out_y)", "i(vvdd)", "i(vpin_a)"]
        for number in range(text.count("\ntran ")):
            end = float([line for line in text.splitlines() if line.startswith("tran ")][number].split()[2])
            time = np.linspace(0, end, 50)
            rows = np.column_stack([time, np.clip(time / end * 10, 0, 1) * VDD, np.full(50, VDD), np.zeros(50), np.zeros(50)])
            lines = [" ".join(["time", *names])] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
            (Path(folder) / f"t{number}.txt").write_text("\n".join(lines) + "\n")
        return ""


def test_edge_that_never_settles_fails_after_the_last_doubling(tmp_path, monkeypatch):
    design = inverter()
    bench = compare.Bench(design, VDD, tmp_path, tmp_path, StuckRunner())
    monkeypatch.setattr(bench, "header", lambda: ["* stand-in header"])
    with pytest.raises(CompareError, match=f"outlasted {compare.ROUNDS} doublings"):
        bench.run()
    assert bench.runner.rounds == compare.ROUNDS + 1


# ------------------------------------------------------------------------------
# Driver ports
# ------------------------------------------------------------------------------

def header_with_driver(tmp_path, driver):
    netlists = {compare.DRIVER: CASES / "compare" / driver, "INV_1": CASES / "compare" / "INV_1.spice"}
    return compare.Bench(inverter(), VDD, tmp_path, tmp_path, StuckRunner(), netlists=netlists).header()


def test_driver_ports_map_by_name(tmp_path):
    lines = header_with_driver(tmp_path, "driver_reordered.spice")
    assert f"xdriver_a vss driven_a vdd drive_a {compare.DRIVER}" in lines


def test_driver_with_other_port_names_fails_in_one_line(tmp_path):
    with pytest.raises(CompareError) as error:
        header_with_driver(tmp_path, "driver_other_ports.spice")
    message = str(error.value)
    assert "\n" not in message
    assert message.startswith(f"driver {compare.DRIVER} has no port A, Y")


def test_driver_with_a_port_the_bench_lacks_fails(tmp_path):
    with pytest.raises(CompareError, match=f"driver {compare.DRIVER} has ports EN that the bench does not drive"):
        header_with_driver(tmp_path, "driver_extra_port.spice")


# ------------------------------------------------------------------------------
# Worst and mean
# ------------------------------------------------------------------------------

def two_trials(first, second):
    """Results of the two inverter edges with the given (delay, energy, pin charge) each."""
    found = {}
    for trial, (delay, energy, charge) in zip((Edge("A", True, ()), Edge("A", False, ())), (first, second)):
        found[trial] = {"delay": {"Y": delay}, "slew": {"Y": 10e-12}, "pin_slew": 20e-12, "energy": energy,
                        "pin_charge": charge}
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_picked_in_either_order(order):
    figures = [(40e-12, 8e-15, 3.0e-15), (55e-12, 17e-15, 3.3e-15)]
    if order:
        figures.reverse()
    result = compare.summary(inverter(), two_trials(*figures), VDD)
    assert result["worst_delay"] == 55e-12
    assert result["mean_delay"] == pytest.approx(47.5e-12)
    assert result["worst_energy"] == 17e-15
    assert result["mean_energy"] == pytest.approx(12.5e-15)
    assert result["pin_capacitance"]["A"] == pytest.approx(3.3e-15 / VDD)
    assert result["worst_arc"] == ("Af to Y" if order == 0 else "Ar to Y")


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError):
        compare.worst([], key=lambda value: value)


# ------------------------------------------------------------------------------
# Targets and the pending list
# ------------------------------------------------------------------------------

RATIO = compare.Target("FA", "KIT", "worst_delay_1p2", "ratio", most=1.2)
SHARE = compare.Target("FA", "KIT", "metal2_free", "value", least=0.5)


@pytest.mark.parametrize("target, mine, theirs, met", [
    (RATIO, 120.0, 100.0, True),
    (RATIO, 120.1, 100.0, False),
    (SHARE, 0.5, None, True),
    (SHARE, 0.499, None, False),
])
def test_target_at_and_just_past_its_limit(target, mine, theirs, met):
    figures = {"FA": {target.figure: mine}, "KIT": {} if theirs is None else {target.figure: theirs}}
    assert compare.judge(target, figures)[1] is met


def test_target_without_its_figure_fails():
    with pytest.raises(CompareError):
        compare.judge(RATIO, {"FA": {"worst_delay_1p2": 1.0}, "KIT": {}})


def test_pending_rows_must_follow_the_targets(tmp_path):
    assert compare.check_pending({"compare:FA:sites"}, ["compare:FA:sites"]) == []
    assert compare.check_pending({"compare:FA:sites"}, []) == ["compare:FA:sites is not met and has no row in signoff/pending"]
    assert compare.check_pending(set(), ["compare:FA:sites"]) == [
        "compare:FA:sites stands in signoff/pending but its target is met or unknown"]
    listed = tmp_path / "pending"
    listed.write_text("# open items\ncompare:FA:sites   38 sites\nunbuilt:X   not built\n")
    assert compare.pending_keys(listed) == ["compare:FA:sites"]
    with pytest.raises(CompareError):
        compare.pending_keys(tmp_path / "missing")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        compare.ports_of(tmp_path, "INV_1")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / compare.NETLIST.format(cell="INV_1")
    path.parent.mkdir(parents=True)
    path.write_text("* INV_1 without its subcircuit line\nM1 Y A VSS VSS sg13_lv_nmos\n")
    with pytest.raises(CompareError, match="no .subckt INV_1"):
        compare.ports_of(tmp_path, "INV_1")


def test_mapped_adder_reads():
    text = (CASES / "compare" / "kit_fa.v").read_text()
    instances = compare.read_mapped(text, "kit_fa", ["A", "B", "CI", "S", "CO"])
    assert sorted(instance.cell for instance in instances) == ["sg13g2_a21o_1", "sg13g2_and2_1",
                                                               "sg13g2_xor2_1", "sg13g2_xor2_1"]
    outputs = {instance.nets.get("X") for instance in instances}
    assert {"S", "CO"} <= outputs


@pytest.mark.parametrize("change, message", [
    (("  sg13g2_and2_1 _2_ (", "  assign co = a;\n  sg13g2_and2_1 _2_ ("), "assign"),
    (("sg13g2_and2_1 _2_ (", "sg13g2_and2_1 _2_ ( .A(a) .B(ci) );\n  nand "), "could be read"),
    (("module kit_fa", "module other"), "no module kit_fa"),
], ids=["assign", "garbled instance", "other module"])
def test_garbled_mapped_adder_fails(change, message):
    text = (CASES / "compare" / "kit_fa.v").read_text().replace(*change)
    with pytest.raises(CompareError, match=message):
        compare.read_mapped(text, "kit_fa", ["A", "B", "CI", "S", "CO"])


# ------------------------------------------------------------------------------
# Metal2 tracks
# ------------------------------------------------------------------------------

def lef_with(rects):
    body = "".join(f"      RECT {x1:.3f} 0.500 {x2:.3f} 2.000 ;\n" for x1, x2 in rects)
    return (f"MACRO CELL\n  SIZE 1.920 BY 2.940 ;\n  OBS\n    LAYER Metal2 ;\n{body}  END\nEND CELL\n")


# Tracks at 0.24, 0.72, 1.20 and 1.68 um, each reaching 0.10 + 0.21 um to either side
@pytest.mark.parametrize("rects, free", [
    ([], 4),
    ([(0.549, 0.56)], 2),
    ([(0.551, 0.56)], 3),
    ([(0.40, 0.409)], 3),
    ([(0.40, 0.411)], 2),
    ([(0.70, 0.80)], 3),
])
def test_metal2_tracks_free(tmp_path, rects, free):
    path = tmp_path / "CELL.lef"
    path.write_text(lef_with(rects))
    assert compare.free_tracks(path, "CELL", {"Mn_a": 0.20, "Mn_b": 0.21}) == (free, 4)


# ------------------------------------------------------------------------------
# Second checks of the bench's figures, on the run of make compare
# ------------------------------------------------------------------------------

RESULTS = REPO / compare.RUNS / "results.json"


@pytest.fixture(scope="module")
def results():
    if not RESULTS.is_file():
        pytest.fail(f"{RESULTS} is missing; run make compare")
    return json.loads(RESULTS.read_text())


def trial(results, design, name):
    return next(found for found in results["summaries"][f"{design}@1.2"]["trials"] if found["trial"] == name)


def test_inverter_energy_against_cv2(results):
    """A full cycle of INV_1 charges its load and its pin once from the supply, and more only by the
    cells' own drains and the crossing current."""
    rising_output, falling_output = trial(results, "INV_1", "Af"), trial(results, "INV_1", "Ar")
    pin = results["figures"]["INV_1"]["pin_a"]
    hand = (compare.LOAD + pin) * VDD ** 2
    cycle = rising_output["energy"] + falling_output["energy"]
    assert 1.0 <= cycle / hand <= 1.5
    # The supply charges the load only on the edge that lifts the output
    assert rising_output["energy"] > compare.LOAD * VDD ** 2 > falling_output["energy"]


def test_kit_delay_against_its_liberty(results):
    """A to X of sg13g2_xor2_1 with B low, both edges, at the pin slew that the bench measured and 10 fF."""
    library = tables.read(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / compare.KIT_LIBERTY)
    arc = next(arc for arc in tables.timing(library, tables.cell(library, "sg13g2_xor2_1"))
               if (arc.pin, arc.related, arc.when) == ("X", "A", "!B"))
    for name, head, other in (("Ar_B0", "cell_rise", "cell_fall"), ("Af_B0", "cell_fall", "cell_rise")):
        found = trial(results, "sg13g2_xor2_1", name)
        wanted = tables.interpolate(arc.tables[head], found["pin_slew"], compare.LOAD) * library.time
        swapped = tables.interpolate(arc.tables[other], found["pin_slew"], compare.LOAD) * library.time
        assert found["delay"]["X"] == pytest.approx(wanted, rel=0.05)
        assert abs(swapped - wanted) > 0.1 * wanted
