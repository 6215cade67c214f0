# ------------------------------------------------------------------------------
# test_schematic.py   block CDL from structural Verilog
# ------------------------------------------------------------------------------

import pytest

from seven_carry.schematic import SchematicError, block_cdl, main

from conftest import CASES, REPO

PAIR = CASES / "schematic" / "pair.v"
CELLS = REPO / "cells"


def edited(tmp_path, old, new):
    text = PAIR.read_text()
    assert old in text
    path = tmp_path / "pair.v"
    path.write_text(text.replace(old, new))
    return path


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".SUBCKT {name} ")))
    return lines[start:lines.index(".ENDS", start) + 1]


def test_ports_in_header_order_then_supplies():
    text = block_cdl(PAIR, CELLS)
    assert subckt(text, "pair")[0] == ".SUBCKT pair Y A HI VDD VSS"


def test_instances_follow_the_cell_port_order():
    body = subckt(block_cdl(PAIR, CELLS), "pair")
    assert "Xfirst A mid VDD VSS INV_1" in body
    assert "Xsecond mid Y VDD VSS INV_1" in body


def test_open_pin_gets_its_own_net():
    body = subckt(block_cdl(PAIR, CELLS), "pair")
    assert "Xtie HI tie_LO VDD VSS TIEHILO" in body


def test_each_used_cell_once():
    text = block_cdl(PAIR, CELLS)
    assert text.count(".SUBCKT INV_1 ") == 1
    assert text.count(".SUBCKT TIEHILO ") == 1
    assert ".SUBCKT FA_HYB_1 " not in text


def test_every_block_writes():
    for verilog in sorted((REPO / "blocks").glob("*/*.v")):
        assert ".ENDS" in block_cdl(verilog, CELLS)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        block_cdl(edited(tmp_path, "INV_1 second", "INV_9 second"), CELLS)


def test_unknown_pin_fails(tmp_path):
    with pytest.raises(SchematicError, match="no pin Z"):
        block_cdl(edited(tmp_path, ".Y(Y)", ".Z(Y)"), CELLS)


def test_nets_differing_in_case_fail(tmp_path):
    with pytest.raises(SchematicError, match="differ only in case"):
        block_cdl(edited(tmp_path, ".A(mid))", ".A(a))"), CELLS)


def test_supply_port_fails(tmp_path):
    with pytest.raises(SchematicError, match="supply name"):
        block_cdl(edited(tmp_path, "module pair (Y, A, HI)", "module pair (Y, A, VDD)"), CELLS)


def test_garbled_verilog_fails(tmp_path):
    with pytest.raises(SchematicError, match="no net, port or bit"):
        block_cdl(edited(tmp_path, "INV_1 first (.A(A), .Y(mid));", "INV_1 first (.A(A) .Y(mid)"), CELLS)


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(SchematicError, match="cannot read"):
        block_cdl(tmp_path / "none.v", CELLS)


def test_command_line_fails_with_one_line(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--verilog", str(tmp_path / "none.v"), "-o", str(tmp_path / "out.cdl")])
    assert str(stop.value).startswith("schematic: cannot read")
