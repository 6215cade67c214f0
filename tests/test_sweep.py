# ------------------------------------------------------------------------------
# test_sweep.py   settling search, power and PDP of the RCA4 sweep
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from seven_carry import measure, spiceinit, sweep
from seven_carry.measure import MeasureError, Unsettled
from seven_carry.sweep import NoCrossing, Point, Schedule, SweepError

from conftest import CASES, REPO

SWEEP = CASES / "sweep"
VDD = 1.0


# ------------------------------------------------------------------------------
# Synthetic adder
# ------------------------------------------------------------------------------

class Synthetic:
    """Waves of an adder whose switching outputs ramp linearly over twice their delay.

    Every edge draws charge from the supply as a triangle over the same span,
    on top of a steady leakage. delay maps an event name to its delay.
    """

    def __init__(self, delay, charge=10e-15, leakage=0.0, samples=20001):
        self.delay, self.charge, self.leakage, self.samples = delay, charge, leakage, samples
        self.calls = []

    def __call__(self, vdd, schedule, events, tag):
        self.calls.append((vdd, schedule.slot, tag))
        time = np.union1d(np.linspace(0, schedule.end, self.samples),
                          [schedule.middle(number) for number in range(schedule.count)])
        outputs = {pin: np.full_like(time, events[0].before[pin] * vdd) for pin in sweep.OUTPUTS}
        supply = np.full_like(time, self.leakage)

        for number in range(schedule.count):
            event = events[number % len(events)]
            delay, middle = self.delay[event.name], schedule.middle(number)
            share = np.clip((time - middle) / (2 * delay), 0, 1)
            slot = time >= schedule.start(number)
            for pin in sweep.OUTPUTS:
                outputs[pin][slot] = vdd * (event.before[pin] + (event.after[pin] - event.before[pin]) * share[slot])
            supply += self.charge / delay * np.clip(1 - np.abs(time - middle - delay) / delay, 0, None)

        columns = {"time": time, sweep.SUPPLY: -supply}
        columns |= {sweep.column(pin): outputs[pin] for pin in sweep.OUTPUTS}
        return measure.Waves(columns, f"synthetic {tag}"), 0.5


def every(delay):
    return {event.name: delay for event in sweep.EVENTS}


def settling_limit(window):
    """Largest delay whose outputs end a window within RAIL_SHARE of their rail."""
    return (window - sweep.RAMP / 2) / (2 * (1 - sweep.RAIL_SHARE))


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_between_samples():
    time, volts = [0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 0.8, 1.2]
    assert sweep.crossing(time, volts, 0.6, 0.0) == pytest.approx(1 + 0.4 / 0.6)
    assert sweep.crossing(time, volts, 0.6, 0.0, rising=True) == pytest.approx(1 + 0.4 / 0.6)
    with pytest.raises(NoCrossing):
        sweep.crossing(time, volts, 0.6, 0.0, rising=False)
    assert sweep.crossing(time, volts[::-1], 0.6, 0.0, rising=False) == pytest.approx(1 + 0.2 / 0.6)


def test_crossing_after_start_only():
    time, volts = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert sweep.crossing(time, volts, 0.5, 0.0) == pytest.approx(0.5)
    assert sweep.crossing(time, volts, 0.5, 0.6) == pytest.approx(1.5)
    assert sweep.crossing(time, volts, 0.5, 0.6, rising=True) == pytest.approx(2.5)
    with pytest.raises(NoCrossing):
        sweep.crossing(time, volts, 0.5, 2.6)


def test_first_and_last_crossing_in_both_orders():
    time, volts = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 1.0]
    assert sweep.crossing(time, volts, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert sweep.crossing(time, volts, 0.5, 0.0, rising=True, last=True) == pytest.approx(2.5)
    time, volts = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.0, 0.0, 1.0]
    assert sweep.crossing(time, volts, 0.5, 0.0, rising=True) == pytest.approx(1.5)
    assert sweep.crossing(time, volts, 0.5, 0.0, rising=True, last=True) == pytest.approx(3.5)


def test_never_crossing_fails_and_gives_no_zero():
    time, volts = np.linspace(0, 1e-9, 11), np.full(11, 0.499)
    with pytest.raises(NoCrossing, match=r"does not rise through 0\.5 .* ends there at 0\.499"):
        sweep.crossing(time, volts, 0.5, 0.0, rising=True)
    assert issubclass(NoCrossing, MeasureError) and issubclass(NoCrossing, Unsettled)


def test_crossing_just_past_the_window():
    time, volts = [0.0, 1.0, 1.0002], [0.0, 0.0, 1.0]
    # the crossing lies at 1.0001
    with pytest.raises(NoCrossing):
        sweep.crossing(time, volts, 0.5, 0.0, stop=1.0)
    with pytest.raises(NoCrossing):
        sweep.crossing(time, volts, 0.5, 0.0, stop=1.00009)
    assert sweep.crossing(time, volts, 0.5, 0.0, stop=1.00011) == pytest.approx(1.0001)


@pytest.mark.parametrize("time, volts, message", [
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "not finite"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], "backwards"),
    ([0.0, 1.0], [0.0, 0.5, 1.0], "shape"),
    ([0.0], [0.0], "two samples"),
])
def test_bad_waveform_fails(time, volts, message):
    with pytest.raises(MeasureError, match=message):
        sweep.crossing(time, volts, 0.5, 0.0)


def test_average_over_a_span_between_samples():
    time, amperes = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    # 0.75 + 2 + 0.75 over 2
    assert sweep.average(time, amperes, 0.5, 2.5) == pytest.approx(1.75)
    assert sweep.average(time, amperes, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="outside"):
        sweep.average(time, amperes, 1.0, 3.5)
    with pytest.raises(MeasureError, match="outside"):
        sweep.average(time, amperes, 2.0, 1.0)


# ------------------------------------------------------------------------------
# Events and schedule
# ------------------------------------------------------------------------------

def test_events_ripple_the_carry():
    names = [event.name for event in sweep.EVENTS]
    assert names == ["CIr", "CIf", "B0r", "B0f"]
    for event in sweep.EVENTS:
        assert set(event.switching) == {"S0", "S1", "S2", "S3", "CO"}
    assert sweep.EVENTS[0].after == {"S0": 0, "S1": 0, "S2": 0, "S3": 0, "CO": 1}


def test_states_that_move_two_inputs_fail():
    rest = dict.fromkeys(sweep.INPUTS, 0)
    with pytest.raises(SweepError, match="differ in 2 inputs"):
        sweep.events([rest, rest | {"A0": 1, "B0": 1}])
    with pytest.raises(SweepError, match="differ in 0 inputs"):
        sweep.events([rest, rest])
    with pytest.raises(SweepError, match="does not set exactly"):
        sweep.events([rest, {"A0": 1}])


def test_schedule_needs_room_for_an_edge():
    with pytest.raises(SweepError, match="no room"):
        Schedule(2 * sweep.RAMP, 4)
    schedule = Schedule(1e-9, 4)
    assert schedule.end == pytest.approx(sweep.LEAD + 4e-9)
    assert schedule.middle(1) == pytest.approx(sweep.LEAD + 1e-9 + sweep.RAMP / 2)


def test_deck_moves_one_input_an_edge():
    text = sweep.deck(0.8, Schedule(1e-9, 8), sweep.EVENTS, "/h.spice", "/n.spice", "title")
    lines = text.splitlines()
    assert lines[0] == "* title; written by seven_carry/sweep.py"
    assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
    assert "xrca4 a0 a1 a2 a3 b0 b1 b2 b3 ci s0 s1 s2 s3 co vdd vss rca4" in lines
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sources["vvdd"] == "vvdd vdd 0 0.8"
    # CI and B0 each rise and fall twice over two cycles
    for name in ("vci", "vb0"):
        values = [float(word) for word in sources[name].split("pwl(")[1].rstrip(")").split()[1::2]]
        assert sum(1 for old, new in zip(values, values[1:]) if old != new) == 4
    assert sources["va0"].endswith(f"pwl(0.000000000e+00 0.8 {Schedule(1e-9, 8).end:.9e} 0.8)")


# ------------------------------------------------------------------------------
# Settling search
# ------------------------------------------------------------------------------

def test_worst_delay_in_both_orders():
    delays = {"CIr": 100e-12, "CIf": 300e-12, "B0r": 200e-12, "B0f": 150e-12}
    for chosen in (delays, dict(zip(delays, reversed(list(delays.values()))))):
        simulate = Synthetic(chosen)
        point = sweep.settle(VDD, 2e-9, simulate)
        worst = max(chosen, key=chosen.get)
        assert point.worst == worst
        assert point.delay == pytest.approx(chosen[worst], rel=1e-3)


def test_settles_in_the_first_window():
    simulate = Synthetic(every(500e-12))
    point = sweep.settle(VDD, 2e-9, simulate)
    assert not point.missed and point.windows == [2e-9]
    assert point.delay == pytest.approx(500e-12, rel=1e-3)
    assert [tag for _, _, tag in simulate.calls] == ["search0"]


def test_rail_share_just_past_the_limit():
    window = 2e-9
    limit = settling_limit(window)
    inside = sweep.settle(VDD, window, Synthetic(every(0.99 * limit)), doublings=0)
    outside = sweep.settle(VDD, window, Synthetic(every(1.01 * limit)), doublings=0)
    assert not inside.missed
    assert outside.missed and outside.delay is None
    assert "not within 10% of" in outside.miss


def test_crossing_just_past_the_window_doubles_it():
    window = 2e-9
    # the outputs cross 1 ps after the window of each edge ends
    delay = window - sweep.RAMP / 2 + 1e-12
    simulate = Synthetic(every(delay))
    point = sweep.settle(VDD, window, simulate)
    assert point.windows == [window, 2 * window]
    assert point.delay == pytest.approx(delay, rel=1e-3)


def test_doubling_ends_in_a_listed_miss():
    simulate = Synthetic(every(1e-3))
    point = sweep.settle(VDD, 1e-9, simulate, doublings=3)
    assert point.missed and point.delay is None
    assert point.windows == [1e-9, 2e-9, 4e-9, 8e-9]
    assert len(simulate.calls) == 4
    assert point.miss.startswith("not settled in 4 windows up to 8e-09 s")
    assert point.energy is None and point.pdp is None

    lines = sweep.figures([point])
    assert "delay_ps_1p00 = failed" in lines and "pdp_fj_1p00 = failed" in lines
    assert "windows_1p00 = 4" in lines and "vdd_least_pdp = failed" in lines
    assert not any(line.split(" = ")[1] in ("0", "0.0") for line in lines)


def test_no_doubling_below_zero():
    with pytest.raises(SweepError):
        sweep.settle(VDD, 1e-9, Synthetic(every(1e-10)), doublings=-1)


def test_unreadable_waves_are_no_miss():
    def simulate(vdd, schedule, events, tag):
        return measure.Waves({"time": np.array([0.0, schedule.end])}, "short"), 0.1

    with pytest.raises(MeasureError, match="no vector"):
        sweep.settle(VDD, 1e-9, simulate)


# ------------------------------------------------------------------------------
# Windows of the sweep
# ------------------------------------------------------------------------------

def test_first_two_points_start_from_the_fixed_window():
    assert sweep.next_window([], 1.2) == sweep.FIRST_WINDOW
    assert sweep.next_window([Point(1.2, [2e-9], delay=5e-10)], 1.0) == sweep.FIRST_WINDOW


def test_window_from_the_extrapolated_delay():
    points = [Point(1.2, [2e-9], delay=1e-9), Point(1.0, [2e-9], delay=2e-9)]
    # log delay linear in VDD: 4 ns at 0.8 V, 8 ns at 0.6 V
    assert sweep.next_window(points, 0.8) == pytest.approx(4 * 4e-9)
    assert sweep.next_window(points, 0.6) == pytest.approx(4 * 8e-9)
    # a delay that falls with VDD is not extrapolated below the point above
    falling = [Point(1.2, [2e-9], delay=2e-9), Point(1.0, [2e-9], delay=1e-9)]
    assert sweep.next_window(falling, 0.8) == pytest.approx(4 * 1e-9)


def test_window_after_a_miss_goes_on_from_its_last():
    points = [Point(1.2, [2e-9], delay=1e-9), Point(1.0, [2e-9], delay=2e-9),
              Point(0.8, [1e-8, 2e-8], miss="not settled")]
    assert sweep.next_window(points, 0.6) == pytest.approx(4e-8)


def test_points_out_of_order_fail():
    points = [Point(1.0, [2e-9], delay=1e-9), Point(1.2, [2e-9], delay=2e-9)]
    with pytest.raises(SweepError, match="falling VDD"):
        sweep.next_window(points, 0.8)


def test_sweep_runs_from_the_top_down():
    simulate = Synthetic(every(300e-12))
    points = sweep.sweep((0.8, 1.2), simulate)
    assert [point.vdd for point in points] == [1.2, 0.8]
    assert [tag for _, _, tag in simulate.calls] == ["search0", "power", "search0", "power"]
    with pytest.raises(SweepError, match="distinct"):
        sweep.sweep((1.2, 1.2), simulate)
    with pytest.raises(SweepError, match="distinct"):
        sweep.sweep((1.2, 0.0), simulate)


# ------------------------------------------------------------------------------
# Power and PDP
# ------------------------------------------------------------------------------

def test_pdp_is_half_the_energy_of_one_operation():
    charge, leakage, delay = 10e-15, 1e-6, 400e-12
    point = sweep.settle(VDD, 2e-9, Synthetic(every(delay), charge, leakage))
    simulate = Synthetic(every(delay), charge, leakage)
    sweep.measure_power(point, simulate)
    assert simulate.calls == [(VDD, 2 * point.delay, "power")]
    assert point.period == pytest.approx(2 * point.delay)
    assert point.energy == pytest.approx(VDD * (charge + leakage * point.period), rel=1e-3)
    assert point.pdp == pytest.approx(point.energy / 2)


def test_pdp_across_a_window_step():
    window, charge, leakage = 2e-9, 10e-15, 5e-6
    limit = settling_limit(window)
    points = []
    for delay in (0.98 * limit, 1.02 * limit):
        point = sweep.settle(VDD, window, Synthetic(every(delay), charge, leakage))
        sweep.measure_power(point, Synthetic(every(delay), charge, leakage))
        points.append(point)
    below, above = points
    assert below.windows == [window] and above.windows == [window, 2 * window]
    assert above.pdp == pytest.approx(below.pdp, rel=0.05)

    # averaged over the search window instead, half the energy of an edge jumps with the step
    def window_pdp(point):
        last = point.windows[-1]
        schedule = Schedule(last, len(sweep.EVENTS))
        waves, _ = Synthetic(every(point.delay), charge, leakage)(VDD, schedule, sweep.EVENTS, "check")
        return VDD * sweep.average(waves.time, -waves[sweep.SUPPLY], sweep.LEAD, schedule.end) * last / 2

    assert window_pdp(above) > 1.2 * window_pdp(below)


def test_outputs_that_do_not_follow_the_period_are_a_miss():
    point = sweep.settle(VDD, 2e-9, Synthetic(every(300e-12)))
    sweep.measure_power(point, Synthetic(every(900e-12)))
    assert point.missed and point.power is None
    assert "at a period of" in point.miss
    assert "pdp_fj_1p00 = failed" in sweep.figures([point])


def test_least_pdp_in_both_orders_and_without_misses():
    def point(vdd, pdp):
        return Point(vdd, [1e-9], delay=1e-9, period=2e-9, power=pdp / 1e-9)

    high, low = point(1.2, 40e-15), point(0.8, 20e-15)
    assert sweep.least_pdp([high, low]) is low
    high, low = point(1.2, 20e-15), point(0.8, 40e-15)
    assert sweep.least_pdp([high, low]) is high
    missed = Point(0.4, [1e-9], miss="not settled")
    assert sweep.least_pdp([high, low, missed]) is high
    with pytest.raises(SweepError, match="every point is a miss"):
        sweep.least_pdp([missed])


def test_figures_of_a_point():
    point = Point(0.8, [2e-9, 4e-9], delay=2e-9, worst="CIf", period=4e-9, power=8e-6, cpu=3.0)
    lines = sweep.figures([point])
    assert lines == ["delay_ps_0p80 = 2000", "power_uw_0p80 = 8", "energy_fj_0p80 = 32", "pdp_fj_0p80 = 16",
                     "windows_0p80 = 2", "vdd_least_pdp = 0.8", "sweep_cpu_s = 3"]


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_garbled_output_line_fails():
    with pytest.raises(MeasureError, match=r"garbled\.txt:4: cannot read"):
        sweep.read_waves(SWEEP / "garbled.txt", 3e-9)


def test_waves_of_a_run_are_read():
    waves = sweep.read_waves(SWEEP / "waves.txt", 3e-9)
    assert waves.time[-1] == pytest.approx(3e-9)
    assert waves[sweep.column("CO")][-1] == pytest.approx(0.8)


@pytest.mark.parametrize("case, end, message", [
    ("waves.txt", 4e-9, "before 4e-09 s"),
    ("missing_column.txt", 3e-9, "header"),
    ("no_such_file.txt", 3e-9, "missing"),
])
def test_unreadable_waves_fail(case, end, message):
    with pytest.raises(MeasureError, match=message):
        sweep.read_waves(SWEEP / case, end)


# ------------------------------------------------------------------------------
# Stand-in netlist
# ------------------------------------------------------------------------------

def test_stand_in_chains_four_adders():
    text = sweep.stand_in(REPO / sweep.BLOCK_VERILOG, REPO / "cells")
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by seven_carry/sweep.py")
    assert ".SUBCKT rca4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS" in lines
    assert "Xfa0 A0 B0 CI S0 c1 VDD VSS FA_HYB_1" in lines
    assert "Xfa3 A3 B3 c3 S3 CO VDD VSS FA_HYB_1" in lines
    assert not any(line.startswith("M") for line in lines)


def test_stand_in_of_a_wrong_file_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        sweep.stand_in(tmp_path / "none.v", REPO / "cells")
    wrong = tmp_path / "wrong.v"
    wrong.write_text("module pair (A, Y);\n  input A;\n  output Y;\n  INV_1 first (.A(A), .Y(Y));\nendmodule\n")
    with pytest.raises(SweepError, match="holds no module rca4"):
        sweep.stand_in(wrong, REPO / "cells")
    reordered = tmp_path / "rca4.v"
    reordered.write_text((REPO / sweep.BLOCK_VERILOG).read_text().replace("(A0, A1,", "(A1, A0,"))
    with pytest.raises(SweepError, match="has ports A1 A0"):
        sweep.stand_in(reordered, REPO / "cells")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

@pytest.fixture
def stand_in(pdk_root, tmp_path):
    """Header of the tt models and the stand-in netlist, as signoff would hand them over."""
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(sweep.stand_in(REPO / sweep.BLOCK_VERILOG, REPO / "cells"))
    return header, netlist


def test_search_and_power_of_the_stand_in(stand_in, tmp_path):
    simulate = sweep.Spice(*stand_in, tmp_path / "sweep")
    point = sweep.settle(1.2, 2e-9, simulate, doublings=0)
    assert not point.missed, point.miss
    assert point.worst in {event.name for event in sweep.EVENTS}
    sweep.measure_power(point, simulate)
    assert not point.missed, point.miss
    assert point.power > 0 and point.pdp == pytest.approx(point.energy / 2)
    assert (tmp_path / "sweep" / "1p20" / "search0" / "deck.sp").is_file()
    assert (tmp_path / "sweep" / "1p20" / "power" / ".spiceinit").is_file()


def test_spice_failure_is_an_error(stand_in, tmp_path):
    header, _ = stand_in
    empty = tmp_path / "empty.spice"
    empty.write_text("* no rca4 here\n")
    with pytest.raises(SweepError, match="ngspice"):
        sweep.Spice(header, empty, tmp_path / "sweep")(1.2, Schedule(1e-9, 4), sweep.EVENTS, "search0")
    with pytest.raises(SweepError, match="netlist .* is missing"):
        sweep.Spice(header, tmp_path / "none.spice", tmp_path / "sweep")


def test_step_failure_is_run_once_more(monkeypatch, stand_in, tmp_path):
    runs = []

    def run_timed(deck, folder, pdk_root=None):
        runs.append(deck.read_text())
        (folder / "ngspice.log").write_text(log)
        if len(runs) in failing:
            raise spiceinit.SpiceError("ngspice on deck.sp exited with 0: tran simulation(s) aborted")
        schedule = Schedule(1e-9, 4)
        rows = [" ".join(["time", *sweep.COLUMNS])] + [f"{time:.6e}" + " 0" * len(sweep.COLUMNS) for time in (0, schedule.end)]
        (folder / "waves.txt").write_text("\n".join(rows) + "\n")
        return "", 1.0

    monkeypatch.setattr(spiceinit, "run_timed", run_timed)
    simulate = sweep.Spice(*stand_in, tmp_path / "sweep")
    step = re.compile(r"^tran \S+ \S+ 0 (\S+)$", re.M)

    log, failing = "doAnalyses: TRAN:  Timestep too small; time = 2.402e-08\n", {1}
    waves, cpu = simulate(1.2, Schedule(1e-9, 4), sweep.EVENTS, "search0")
    assert len(runs) == 2 and cpu == 1.0
    assert float(step.search(runs[1])[1]) == pytest.approx(sweep.RETRY_STEP * float(step.search(runs[0])[1]))
    assert (tmp_path / "sweep" / "1p20" / "search0-retry" / "waves.txt").is_file()

    runs.clear()
    failing = {1, 2}
    with pytest.raises(SweepError, match="also with a largest step"):
        simulate(1.2, Schedule(1e-9, 4), sweep.EVENTS, "search1")

    runs.clear()
    log, failing = "Error: singular matrix\n", {1}
    with pytest.raises(SweepError, match="aborted"):
        simulate(1.2, Schedule(1e-9, 4), sweep.EVENTS, "search2")
    assert len(runs) == 1


def bench(environment):
    return subprocess.run([sys.executable, str(REPO / "benches" / "rca4_sweep.py")], cwd=REPO,
                          env=environment, capture_output=True, text=True)


def test_bench_needs_signoff_variables():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = bench(environment)
    assert result.returncode == 1 and "SIGNOFF_HEADER" in result.stderr and not result.stdout


def test_bench_runs_at_tt_only(stand_in, tmp_path):
    header, netlist = stand_in
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="ss")
    result = bench(environment)
    assert result.returncode == 1 and "tt only" in result.stderr and not result.stdout
