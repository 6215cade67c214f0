# ------------------------------------------------------------------------------
# test_verilog.py   functional Verilog models and their Icarus bench
# ------------------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from seven_carry import verilog
from seven_carry.functions import FUNCTIONS
from seven_carry.verilog import VerilogError, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
CELLS = ["INV_1", "TAP", "TIEHILO", "FILL1", "FILL2", "FA_HYB_1"]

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


def simulate(folder, models, text):
    """(checks, errors, output) of one bench run on the given model files."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(text)
    compiled = subprocess.run([iverilog, "-g2005", "-Wall", "-o", "bench.vvp", "bench.v", *map(str, models)],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    run = subprocess.run([vvp, "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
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
# Committed models
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_writer_matches_committed_model(cell):
    committed = ROOT / "cells" / cell / f"{cell}.v"
    assert committed.is_file(), f"{committed} is missing"
    assert model(cell, cdl_of(cell)) == committed.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_command_line_writes_committed_model(cell, tmp_path):
    out = tmp_path / "verilog" / f"{cell}.v"
    run = subprocess.run([sys.executable, "-m", "seven_carry.verilog", "--cell", cell,
                          "--cdl", f"cells/{cell}/{cell}.cdl", "-o", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_model_form(cell):
    text = model(cell, cdl_of(cell))
    lines = text.splitlines()
    assert lines[0] == (f"// Generated by seven_carry/verilog.py from seven_carry/functions.py "
                        f"and {cell}.cdl; do not edit.")
    assert lines[1] == "`timescale 1ns/1ps"
    assert module_ports(text, cell) == PORTS[cell]
    assert "VDD" not in text and "VSS" not in text
    assert str(ROOT) not in text
    outputs = [port for port in PORTS[cell] if port not in EQUATIONS.get(cell, ([], None))[0]]
    for output in outputs:
        assert len(re.findall(rf"^\s*assign {output}\s*=", text, re.M)) == 1
    assert len(re.findall(r"^\s*assign ", text, re.M)) == len(outputs)


def test_every_cell_folder_has_a_function():
    folders = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.cdl"))
    assert folders == sorted(CELLS)
    assert set(folders) <= set(FUNCTIONS)


def test_ports_follow_cdl_order():
    text = model("TIEHILO", CASES / "TIEHILO_low_first.cdl")
    assert module_ports(text, "TIEHILO") == ["LO", "HI"]
    assert text.index("assign LO") < text.index("assign HI")
    assert module_ports(model("INV_1", CASES / "INV_1_supplies_first.cdl"), "INV_1") == ["A", "Y"]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["INV_1", "TIEHILO"])
def test_committed_model_matches_equation(cell, tmp_path):
    inputs, equation = EQUATIONS[cell]
    text = bench(cell, PORTS[cell], inputs, equation)
    checks, errors, output = simulate(tmp_path, [ROOT / "cells" / cell / f"{cell}.v"], text)
    assert (checks, errors) == (vectors(cell), 0), output


@pytest.mark.parametrize("cell", sorted(STUBS))
def test_table_function_of_later_cells(cell, tmp_path):
    stub, ports = STUBS[cell]
    path = write_model(tmp_path / "model", cell, model(cell, CASES / stub))
    inputs, equation = EQUATIONS[cell]
    checks, errors, output = simulate(tmp_path / "run", [path], bench(cell, ports, inputs, equation))
    assert (checks, errors) == (vectors(cell), 0), output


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


def test_bench_catches_one_wrong_vector(tmp_path):
    text = model("FA_HYB_1", CASES / "FA_HYB_1_ports.cdl")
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
def test_bad_cdl_raises(case, message):
    with pytest.raises(VerilogError, match=message):
        model("INV_1", CASES / case)


def test_missing_cdl_raises(tmp_path):
    with pytest.raises(VerilogError, match="no such CDL file"):
        model("INV_1", tmp_path / "INV_1.cdl")


def test_wrong_subckt_raises():
    with pytest.raises(VerilogError, match="holds .SUBCKT TIEHILO, not INV_1"):
        model("INV_1", cdl_of("TIEHILO"))


def test_cell_without_function_raises():
    with pytest.raises(VerilogError, match="NOCELL has no entry"):
        model("NOCELL", cdl_of("INV_1"))


@pytest.mark.parametrize("function, message", [
    ("!A",       r"'!A' is not a name"),
    ("~A + A",   r"'\+ A' is not a name"),
    ("1'b2",     r"is not a name"),
    ("  ",       r"the function is empty"),
    ("~Y",       r"outputs Y are read by the function table"),
    ("~A & C",   r"input C of the function table is missing"),
])
def test_bad_function_raises(function, message):
    with pytest.raises(VerilogError, match=message):
        model("INV_1", cdl_of("INV_1"), {"INV_1": {"Y": function}})


def test_command_line_reports_error(tmp_path, capsys):
    out = tmp_path / "INV_1.v"
    code = verilog.main(["--cell", "INV_1", "--cdl", str(tmp_path / "none.cdl"), "-o", str(out)])
    assert code == 1
    assert "none.cdl: no such CDL file" in capsys.readouterr().err
    assert not out.exists()
