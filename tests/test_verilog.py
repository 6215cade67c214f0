# ------------------------------------------------------------------------------
# test_verilog.py   functional Verilog models and their Icarus bench
# ------------------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from seven_carry import liberty, verilog
from seven_carry.functions import FUNCTIONS
from seven_carry.verilog import VerilogError, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
CELLS = ["INV_1", "TAP", "TIEHILO", "FILL1", "FILL2", "XOR2_DCVSL_1", "FA_HYB_1"]
TT_LIBERTY = ROOT / "build" / "lib" / "seven_carry_tt_1p20V_25C.lib"

# ------------------------------------------------------------------------------
# Expected ports and equations
# ------------------------------------------------------------------------------

# Written here from the cell descriptions, not read from functions.py.
PORTS = {
    "INV_1":   ["A", "Y"],
    "TIEHILO": ["HI", "LO"],
    "TAP":     [],
    "FILL1":   [],
    "FILL2":   [],
    "XOR2_DCVSL_1": ["A", "B", "X", "XN"],
    "FA_HYB_1": ["A", "B", "CI", "S", "CO"],
}

EQUATIONS = {
    "INV_1":        (["A"],             lambda A: {"Y": 1 - A}),
    "TIEHILO":      ([],                lambda: {"HI": 1, "LO": 0}),
    "FA_HYB_1":     (["A", "B", "CI"],  lambda A, B, CI: {"S": (A + B + CI) % 2, "CO": int(A + B + CI >= 2)}),
    "XOR2_DCVSL_1": (["A", "B"],        lambda A, B: {"X": int(A != B), "XN": int(A == B)}),
}

# port stubs in tests/cases for cells whose schematic is still to come
STUBS = {
    "FA_HYB_1":     ("FA_HYB_1_ports.cdl",     ["A", "B", "CI", "S", "CO"]),
    "XOR2_DCVSL_1": ("XOR2_DCVSL_1_ports.cdl", ["A", "B", "X", "XN"]),
}


def cdl_of(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def built_liberty():
    if not TT_LIBERTY.is_file():
        pytest.fail(f"{TT_LIBERTY} is missing; run make lib")
    return TT_LIBERTY


def stub_liberty(schematic_libraries):
    return schematic_libraries[0] / "build" / "lib" / TT_LIBERTY.name


def module_ports(text, cell):
    match = re.search(rf"^module {cell}(?: \(([^)]*)\))?;$", text, re.M)
    assert match, f"no module {cell} header in\n{text}"
    return [port.strip() for port in (match.group(1) or "").split(",") if port.strip()]


# ------------------------------------------------------------------------------
# Icarus bench
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Icarus bench cannot run")
    return path


def bench(cell, ports, inputs, equation):
    """A testbench that drives every input vector and counts wrong outputs."""
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"  {'reg ' if port in inputs else 'wire'} {port};" for port in ports]
    lines += ["  integer checks = 0;", "  integer errors = 0;", "",
              f"  {cell} dut ({', '.join(ports)});", "", "  initial begin"]
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        shown = " ".join(f"{port}={value}" for port, value in values.items())
        lines += [f"    {port} = 1'b{value};" for port, value in values.items()]
        lines.append("    #1;")
        expected = equation(**values)
        assert sorted(expected) == sorted(port for port in ports if port not in inputs)
        for output, value in expected.items():
            lines.append("    checks = checks + 1;")
            lines.append(f"    if ({output} !== 1'b{value}) begin errors = errors + 1; "
                         f"$display(\"MISMATCH {shown} {output}=%b expected {value}\", {output}); end")
    lines += ["    $display(\"RESULT checks=%0d errors=%0d\", checks, errors);", "    $finish;", "  end",
              "endmodule", ""]
    return "\n".join(lines)


def simulate(folder, models, text, specify=True):
    """(checks, errors, output) of one bench run on the given model files, path delays on unless asked."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(text)
    flags = ["-g2005", "-Wall"] + (["-gspecify"] if specify else [])
    compiled = subprocess.run([iverilog, *flags, "-o", "bench.vvp", "bench.v", *map(str, models)],
                              cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    run = subprocess.run([vvp, "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    result = re.search(r"^RESULT checks=(\d+) errors=(\d+)$", run.stdout, re.M)
    assert result, f"the bench printed no result:\n{run.stdout}{run.stderr}"
    return int(result.group(1)), int(result.group(2)), run.stdout


def vectors(cell):
    inputs, equation = EQUATIONS[cell]
    return 2 ** len(inputs) * len(equation(**dict.fromkeys(inputs, 0)))


def write_model(folder, cell, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.v"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Liberty cases
# ------------------------------------------------------------------------------

SLEWS = (10e-12, 70e-12, 150e-12)
LOADS = (2e-15, 12e-15)


def grid(offset):
    """Delays in seconds whose picoseconds name their place: 10 x slew index + load index + offset."""
    return liberty.Table(SLEWS, LOADS, np.array([[10 * slew + load + offset for load in range(2)]
                                                 for slew in range(3)], float) * 1e-12 + 10e-12)


def arc(related, sense="negative_unate", when=None, offset=0):
    return liberty.Timing(related, sense, when or {}, grid(offset), grid(50), grid(offset + 1), grid(50))


def write_liberty(folder, cell, outputs, inputs, edit=None):
    """A tt Liberty of one cell from the project's writer, optionally edited as text."""
    pins = [liberty.OutputPin(pin, function, 150e-15, timing) for pin, (function, timing) in outputs.items()]
    found = liberty.Cell(cell, 4.2336, 50e-12, [], [liberty.InputPin(pin, 2e-15, 2e-15, 2e-15) for pin in inputs], pins)
    text = liberty.text(liberty.Library("seven_carry_tt_1p20V_25C", 1.2, 25, [found], 1.5e-9))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / TT_LIBERTY.name
    path.write_text(edit(text) if edit else text)
    return path


def inverter_liberty(folder, edit=None):
    return write_liberty(folder, "INV_1", {"Y": ("!A", [arc("A")])}, ["A"], edit)


def xor_liberty(folder, edit=None):
    both = [arc("A", "positive_unate", {"B": 0}, 0), arc("A", "negative_unate", {"B": 1}, 2), arc("A", "non_unate", None, 4)]
    return write_liberty(folder, "XOR2_DCVSL_1", {"X": ("A^B", [*both, arc("B", "non_unate", None, 6)]),
                                                  "XN": ("!(A^B)", [arc("A", "non_unate"), arc("B", "non_unate")])},
                         ["A", "B"], edit)


PATH = re.compile(r"^\s*(?:if \((.*?)\)\s*|(ifnone)\s+)?\((\w+) => (\w+)\)\s*= \(([^,]+), ([^)]+)\);$", re.M)


def specify_paths(text):
    """[(condition, related, pin, rise, fall)] of a model, condition None or 'ifnone' where there is no if."""
    return [(match.group(1) or match.group(2), match.group(3), match.group(4), float(match.group(5)), float(match.group(6)))
            for match in PATH.finditer(text)]


# ------------------------------------------------------------------------------
# Committed models
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_writer_matches_committed_model(cell):
    committed = ROOT / "cells" / cell / f"{cell}.v"
    assert committed.is_file(), f"{committed} is missing"
    assert model(cell, cdl_of(cell), built_liberty()) == committed.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_command_line_writes_committed_model(cell, tmp_path):
    out = tmp_path / "verilog" / f"{cell}.v"
    run = subprocess.run([sys.executable, "-m", "seven_carry.verilog", "--cell", cell,
                          "--cdl", f"cells/{cell}/{cell}.cdl", "--liberty", str(built_liberty()), "-o", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_model_form(cell):
    text = model(cell, cdl_of(cell), built_liberty())
    lines = text.splitlines()
    assert lines[0] == (f"// Generated by seven_carry/verilog.py from seven_carry/functions.py, "
                        f"{cell}.cdl and seven_carry_tt_1p20V_25C.lib; do not edit.")
    timed = cell in ("INV_1", "XOR2_DCVSL_1", "FA_HYB_1")
    assert lines[3 if timed else 1] == "`timescale 1ns/1ps"
    assert ("specify" in text) == timed
    assert module_ports(text, cell) == PORTS[cell]
    assert "VDD" not in text and "VSS" not in text
    assert str(ROOT) not in text
    outputs = [port for port in PORTS[cell] if port not in EQUATIONS.get(cell, ([], None))[0]]
    for output in outputs:
        assert len(re.findall(rf"^\s*assign {output}\s*=", text, re.M)) == 1
    assert len(re.findall(r"^\s*assign ", text, re.M)) == len(outputs)


def test_every_cell_folder_has_a_function():
    # a cell joins CELLS with its layout script; a schematic may come first
    drawn = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.py"))
    schematics = {path.parent.name for path in (ROOT / "cells").glob("*/*.cdl")}
    assert drawn == sorted(CELLS)
    assert set(drawn) <= schematics <= set(FUNCTIONS)


def test_ports_follow_cdl_order(tmp_path):
    text = model("TIEHILO", CASES / "TIEHILO_low_first.cdl", built_liberty())
    assert module_ports(text, "TIEHILO") == ["LO", "HI"]
    assert text.index("assign LO") < text.index("assign HI")
    text = model("INV_1", CASES / "INV_1_supplies_first.cdl", inverter_liberty(tmp_path))
    assert module_ports(text, "INV_1") == ["A", "Y"]


# ------------------------------------------------------------------------------
# Path delays against the Liberty
# ------------------------------------------------------------------------------

def nearest(values, target):
    distances = [abs(value - target) for value in values]
    return distances.index(min(distances))


def assert_named_entries(text, path, cell):
    """Every specify delay is the entry that the header names, of the timing group its condition picks."""
    library = parse_liberty(Path(path).read_text())
    assert str(library["time_unit"]).strip('"') == "1ns" and library["capacitive_load_unit"] == [1, "pf"]
    point = re.search(r"values\[(\d+)\]\[(\d+)\] of each table,\n// at (\S+) ps input slew and (\S+) fF load", text)
    assert point, "the header names no table entry"
    slew, load = int(point.group(1)), int(point.group(2))

    groups = {}
    for pin in library.get_groups("cell", cell)[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            condition = timing.get("sdf_cond")
            key = (str(condition).strip('"') if condition is not None else None, str(timing["related_pin"]).strip('"'), pin.args[0])
            assert key not in groups
            groups[key] = timing

    paths = specify_paths(text)
    assert len(paths) == len(groups) > 0
    for condition, related, pin, rise, fall in paths:
        timing = groups[(None if condition == "ifnone" else condition, related, pin)]
        for head, delay in (("cell_rise", rise), ("cell_fall", fall)):
            table = timing.get_groups(head)[0]
            slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
            assert (nearest(slews, 0.1), nearest(loads, 0.01)) == (slew, load)
            assert float(point.group(3)) == pytest.approx(slews[slew] * 1e3)
            assert float(point.group(4)) == pytest.approx(loads[load] * 1e3)
            assert delay == table.get_array("values")[slew][load], f"{head} of {pin} from {related} if {condition}"


def test_committed_delays_are_named_entries():
    text = (ROOT / "cells" / "INV_1" / "INV_1.v").read_text()
    assert "values[3][3] of each table" in text
    assert_named_entries(text, built_liberty(), "INV_1")


@pytest.mark.parametrize("cell", sorted(STUBS))
def test_later_cells_delays_are_named_entries(cell, schematic_libraries):
    text = model(cell, CASES / STUBS[cell][0], stub_liberty(schematic_libraries))
    assert re.search(r"^\s*if \(", text, re.M), "the schematic Liberty gives these cells conditional arcs"
    assert_named_entries(text, stub_liberty(schematic_libraries), cell)


def test_named_entry_check_catches_a_neighbour(schematic_libraries):
    text = model("XOR2_DCVSL_1", CASES / STUBS["XOR2_DCVSL_1"][0], stub_liberty(schematic_libraries))
    first = specify_paths(text)[0]
    moved = text.replace(f"{first[3]:.6g}", "9.99", 1)
    with pytest.raises(AssertionError):
        assert_named_entries(moved, stub_liberty(schematic_libraries), "XOR2_DCVSL_1")


def test_delays_of_a_written_case(tmp_path):
    text = model("INV_1", cdl_of("INV_1"), inverter_liberty(tmp_path))
    # 70 ps and 12 fF are the grid point nearest 100 ps and 10 fF: entry [1][1], 10 + 11 and 10 + 12 ps
    assert "values[1][1] of each table,\n// at 70 ps input slew and 12 fF load" in text
    assert specify_paths(text) == [(None, "A", "Y", 0.021, 0.022)]
    assert_named_entries(text, tmp_path / TT_LIBERTY.name, "INV_1")


def test_conditions_and_default_arc(tmp_path):
    text = model("XOR2_DCVSL_1", CASES / STUBS["XOR2_DCVSL_1"][0], xor_liberty(tmp_path))
    assert specify_paths(text) == [
        ("B == 1'b0", "A", "X", 0.021, 0.022),
        ("B == 1'b1", "A", "X", 0.023, 0.024),
        ("ifnone", "A", "X", 0.025, 0.026),
        (None, "B", "X", 0.027, 0.028),
        (None, "A", "XN", 0.021, 0.022),
        (None, "B", "XN", 0.021, 0.022),
    ]
    assert "    if (B == 1'b0) (A => X)  = (0.021, 0.022);" in text
    assert "    ifnone         (A => X)  = (0.025, 0.026);" in text
    assert "                   (B => XN) = (0.021, 0.022);" in text


def test_time_unit_of_picoseconds(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "TIME", 1e-12)
    path = inverter_liberty(tmp_path, lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    assert '"21, 22"' in path.read_text()
    assert specify_paths(model("INV_1", cdl_of("INV_1"), path)) == [(None, "A", "Y", 0.021, 0.022)]


def test_condition_text():
    from liberty.boolean_functions import parse_boolean_function as parse
    assert verilog.condition(parse("!B&CI"), ["A", "B", "CI"]) == "B == 1'b0 && CI == 1'b1"
    assert verilog.condition(parse("CI&!B"), ["A", "B", "CI"]) == "B == 1'b0 && CI == 1'b1"
    assert verilog.condition(parse("A|(B^CI)"), ["A", "B", "CI"]) == "A == 1'b1 || (B == 1'b1 ^ CI == 1'b1)"
    assert verilog.condition(parse("!(A&B)"), ["A", "B"]) == "!(A == 1'b1 && B == 1'b1)"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["INV_1", "TIEHILO", "XOR2_DCVSL_1", "FA_HYB_1"])
@pytest.mark.parametrize("specify", [True, False])
def test_committed_model_matches_equation(cell, specify, tmp_path):
    inputs, equation = EQUATIONS[cell]
    text = bench(cell, PORTS[cell], inputs, equation)
    checks, errors, output = simulate(tmp_path, [ROOT / "cells" / cell / f"{cell}.v"], text, specify)
    assert (checks, errors) == (vectors(cell), 0), output


@pytest.mark.parametrize("cell", sorted(STUBS))
def test_table_function_of_later_cells(cell, tmp_path, schematic_libraries):
    stub, ports = STUBS[cell]
    path = write_model(tmp_path / "model", cell, model(cell, CASES / stub, stub_liberty(schematic_libraries)))
    inputs, equation = EQUATIONS[cell]
    checks, errors, output = simulate(tmp_path / "run", [path], bench(cell, ports, inputs, equation))
    assert (checks, errors) == (vectors(cell), 0), output


def test_path_delay_takes_effect(tmp_path):
    text = (ROOT / "cells" / "INV_1" / "INV_1.v").read_text()
    (_, _, _, rise, fall), = specify_paths(text)
    # Icarus rounds the delays to the 1 ps precision of the timescale
    probes = [(round(delay * 1000) + step) / 1000 for delay in (rise, fall) for step in (-1, 1)]
    lines = ["`timescale 1ns/1ps", "module bench;", "  reg A;", "  wire Y;", "  INV_1 dut (A, Y);", "  initial begin",
             "    A = 1'b1;", "    #1 A = 1'b0;", f"    #{probes[0]} $display(\"EARLY %b\", Y);",
             f"    #{probes[1] - probes[0]:.3f} $display(\"LATE %b\", Y);", f"    #{1 - probes[1]:.3f} A = 1'b1;",
             f"    #{probes[2]} $display(\"EARLY %b\", Y);", f"    #{probes[3] - probes[2]:.3f} $display(\"LATE %b\", Y);",
             "    $display(\"RESULT checks=0 errors=0\");", "    $finish;", "  end", "endmodule", ""]
    output = simulate(tmp_path, [ROOT / "cells" / "INV_1" / "INV_1.v"], "\n".join(lines))[2]
    assert re.findall(r"^(EARLY|LATE) (\w)$", output, re.M) == [("EARLY", "0"), ("LATE", "1"), ("EARLY", "1"), ("LATE", "0")]


def test_cells_without_logic_elaborate(tmp_path):
    empty = [cell for cell in CELLS if not PORTS[cell]]
    text = "`timescale 1ns/1ps\nmodule bench;\n" + "".join(f"  {cell} u_{cell} ();\n" for cell in empty)
    text += "  initial begin\n    $display(\"RESULT checks=0 errors=0\");\n    $finish;\n  end\nendmodule\n"
    models = [ROOT / "cells" / cell / f"{cell}.v" for cell in empty]
    assert simulate(tmp_path, models, text)[:2] == (0, 0)


@pytest.mark.parametrize("cell", ["INV_1", "TIEHILO"])
def test_bench_catches_inverted_function(cell, tmp_path):
    text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    inverted, count = re.subn(r"^(\s*assign \w+\s*=\s*)(.+);$", r"\1~(\2);", text, flags=re.M)
    assert count == len(EQUATIONS[cell][1](**dict.fromkeys(EQUATIONS[cell][0], 0)))
    path = write_model(tmp_path / "model", cell, inverted)
    inputs, equation = EQUATIONS[cell]
    checks, errors, output = simulate(tmp_path / "run", [path], bench(cell, PORTS[cell], inputs, equation))
    assert checks == errors == vectors(cell)
    assert output.count("MISMATCH") == errors


def test_bench_catches_one_wrong_vector(tmp_path, schematic_libraries):
    text = model("FA_HYB_1", CASES / "FA_HYB_1_ports.cdl", stub_liberty(schematic_libraries))
    wrong = text.replace("(A & B) | (CI & (A ^ B))", "(A & B) | CI")
    assert wrong != text
    path = write_model(tmp_path / "model", "FA_HYB_1", wrong)
    stub, ports = STUBS["FA_HYB_1"]
    inputs, equation = EQUATIONS["FA_HYB_1"]
    checks, errors, output = simulate(tmp_path / "run", [path], bench("FA_HYB_1", ports, inputs, equation))
    assert (checks, errors) == (vectors("FA_HYB_1"), 1)
    assert "MISMATCH A=0 B=0 CI=1 CO=1 expected 0" in output


def test_bench_catches_undriven_output(tmp_path):
    text = (ROOT / "cells" / "INV_1" / "INV_1.v").read_text()
    path = write_model(tmp_path / "model", "INV_1", re.sub(r"^\s*assign .*\n", "", text, flags=re.M))
    inputs, equation = EQUATIONS["INV_1"]
    checks, errors, output = simulate(tmp_path / "run", [path], bench("INV_1", PORTS["INV_1"], inputs, equation))
    assert checks == errors == 2
    assert "Y=z" in output


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate(tmp_path, [], "")


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("INV_1_extra_input.cdl",     r"signal ports B are not in the function table"),
    ("INV_1_extra_output.cdl",    r"signal ports Z are not in the function table"),
    ("INV_1_no_output.cdl",       r"output Y of the function table is missing"),
    ("INV_1_no_input.cdl",        r"input A of the function table is missing"),
    ("INV_1_output_as_input.cdl", r"Y is Y:I, the function table needs Y:O"),
    ("INV_1_input_as_supply.cdl", r"A is A:B, the function table needs A:I"),
    ("INV_1_bad_direction.cdl",   r"direction of A is 'X', not I, O or B"),
    ("INV_1_no_direction.cdl",    r"direction of A is '', not I, O or B"),
    ("INV_1_unknown_pin.cdl",     r"\.PININFO does not match the ports \(Q\)"),
    ("INV_1_no_pininfo.cdl",      r"has no \*\.PININFO line"),
    ("INV_1_no_subckt.cdl",       r"has no \.SUBCKT line"),
])
def test_bad_cdl_raises(case, message, tmp_path):
    with pytest.raises(VerilogError, match=message):
        model("INV_1", CASES / case, inverter_liberty(tmp_path))


def test_missing_cdl_raises(tmp_path):
    with pytest.raises(VerilogError, match="no such CDL file"):
        model("INV_1", tmp_path / "INV_1.cdl", inverter_liberty(tmp_path))


def test_wrong_subckt_raises(tmp_path):
    with pytest.raises(VerilogError, match="holds .SUBCKT TIEHILO, not INV_1"):
        model("INV_1", cdl_of("TIEHILO"), inverter_liberty(tmp_path))


def test_cell_without_function_raises(tmp_path):
    with pytest.raises(VerilogError, match="NOCELL has no entry"):
        model("NOCELL", cdl_of("INV_1"), inverter_liberty(tmp_path))


@pytest.mark.parametrize("function, message", [
    ("!A",       r"'!A' is not a name"),
    ("~A + A",   r"'\+ A' is not a name"),
    ("1'b2",     r"is not a name"),
    ("  ",       r"the function is empty"),
    ("~Y",       r"outputs Y are read by the function table"),
    ("~A & C",   r"input C of the function table is missing"),
])
def test_bad_function_raises(function, message, tmp_path):
    with pytest.raises(VerilogError, match=message):
        model("INV_1", cdl_of("INV_1"), inverter_liberty(tmp_path), {"INV_1": {"Y": function}})


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(VerilogError, match=r"seven_carry_tt_1p20V_25C\.lib is missing; run make lib"):
        model("INV_1", cdl_of("INV_1"), tmp_path / TT_LIBERTY.name)


def test_garbled_liberty_raises():
    with pytest.raises(VerilogError, match=r"garbled\.lib cannot be read as Liberty"):
        model("INV_1", cdl_of("INV_1"), CASES / "garbled.lib")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cell (INV_1)", "cell (INV_2)"),            r"has no cell INV_1"),
    (lambda text: re.sub(r"(?s)      timing \(\) \{.*?\n      \}\n", "", text), r"has no timing group of Y from A"),
    (lambda text: re.sub(r"(?s)        cell_fall \(.*?\n        \}\n", "", text), r"timing of Y from A has no cell_fall"),
    (lambda text: text.replace('related_pin : "A"', 'related_pin : "B"'),    r"B to Y is not an input to output"),
    (lambda text: text.replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "A&C";'),
     r"when reads C, which are not inputs"),
    (lambda text: text.replace("variable_1 : input_net_transition", "variable_1 : input_voltage"),
     r"is over input_voltage and total_output_net_capacitance"),
    (lambda text: text.replace('"0.011, 0.012", \\', '"0.011", \\', 1),     r"cannot be read|holds .* values for 3 by 2 points"),
    (lambda text: text.replace('"0.011, 0.012", \\', '"0.011, nan", \\', 1), r"not a finite number|cannot be read"),
    (lambda text: text.replace('time_unit : "1ns";', ""),                   r"time_unit is '', not a unit of s"),
    (lambda text: text.replace("cell_rise (delay_3x2)", "cell_rise (delay_9x9)"), r"names template delay_9x9"),
])
def test_bad_liberty_raises(edit, message, tmp_path):
    path = inverter_liberty(tmp_path, edit)
    assert path.read_text() != inverter_liberty(tmp_path / "plain").read_text()
    with pytest.raises(VerilogError, match=message):
        model("INV_1", cdl_of("INV_1"), path)


def test_tables_on_two_grids_raise(tmp_path):
    def moved(text, start):
        return text[:start] + text[start:].replace('index_2 ("0.002, 0.012")', 'index_2 ("0.002, 0.02")')

    # the last timing group of the file, XN from B, on loads of its own
    path = xor_liberty(tmp_path / "group", lambda text: moved(text, text.rindex("timing ()")))
    with pytest.raises(VerilogError, match=r"XOR2_DCVSL_1: the timing tables lie on more than one grid"):
        model("XOR2_DCVSL_1", CASES / STUBS["XOR2_DCVSL_1"][0], path)
    path = xor_liberty(tmp_path / "fall", lambda text: moved(text, text.rindex("cell_fall (")))
    with pytest.raises(VerilogError, match=r"XN from B: cell_rise and cell_fall are on different grids"):
        model("XOR2_DCVSL_1", CASES / STUBS["XOR2_DCVSL_1"][0], path)


def test_command_line_reports_error(tmp_path, capsys):
    out = tmp_path / "INV_1.v"
    code = verilog.main(["--cell", "INV_1", "--cdl", str(tmp_path / "none.cdl"), "--liberty", str(TT_LIBERTY), "-o", str(out)])
    assert code == 1
    assert "none.cdl: no such CDL file" in capsys.readouterr().err
    assert not out.exists()


def test_command_line_reports_missing_liberty(tmp_path, capsys):
    out = tmp_path / "INV_1.v"
    code = verilog.main(["--cell", "INV_1", "--cdl", str(cdl_of("INV_1")), "--liberty", str(tmp_path / "none.lib"), "-o", str(out)])
    assert code == 1
    assert "none.lib is missing; run make lib" in capsys.readouterr().err
    assert not out.exists()
