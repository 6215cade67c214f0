# ------------------------------------------------------------------------------
# test_placed.py   routed blocks against their netlists and tap rows
# ------------------------------------------------------------------------------

import pytest

from seven_carry import placed
from seven_carry.placed import PlacedError
from seven_carry.template import CELL_SITES, template

from conftest import CASES, REPO

T = template()
TAP_WIDTH = CELL_SITES["TAP"] * T.site_width
PITCH = 2 * T.tap_distance
INSERTED = {"TAP", "FILL1", "FILL2"}
BLOCKS = sorted(folder.name for folder in (REPO / "blocks").iterdir() if (folder / "config.mk").is_file())
PAIR = CASES / "blocks" / "pair"

# Two rows of 100 sites with taps at the largest pitch that the template
# allows, 39.36 um. It is kept here, since DEF files are not committed.
PAIR_DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 5880 ) ;
ROW ROW_0 seven_carry_site 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 seven_carry_site 0 2940 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 11 ;
    - PHY_EDGE_ROW_0_Left_0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;
    - PHY_EDGE_ROW_0_Right_0 TAP + SOURCE DIST + FIXED ( 47040 0 ) FN ;
    - PHY_EDGE_ROW_1_Left_1 TAP + SOURCE DIST + FIXED ( 0 2940 ) FS ;
    - PHY_EDGE_ROW_1_Right_1 TAP + SOURCE DIST + FIXED ( 47040 2940 ) S ;
    - TAP_TAPCELL_ROW_0_2 TAP + SOURCE DIST + FIXED ( 19680 0 ) N ;
    - TAP_TAPCELL_ROW_1_3 TAP + SOURCE DIST + FIXED ( 39360 2940 ) FS ;
    - FILLER_0_1 FILL2 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - FILLER_1_1 FILL1 + SOURCE DIST + PLACED ( 960 2940 ) FS ;
    - first INV_1 + PLACED ( 4800 0 ) N ;
    - second INV_1 + PLACED ( 9600 0 ) N ;
    - tie TIEHILO + PLACED ( 4800 2940 ) FS ;
END COMPONENTS
PINS 5 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 5040 0 ) N ;
    - LO + NET LO + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 6000 5880 ) S ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 10800 0 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 4 ;
    - A ( PIN A ) ( first A ) + USE SIGNAL
      + ROUTED Metal2 ( 5040 0 ) ( * 1200 ) ;
    - LO ( PIN LO ) ( tie LO ) + USE SIGNAL ;
    - Y ( PIN Y ) ( second Y ) + USE SIGNAL ;
    - mid ( first Y ) ( second A ) + USE SIGNAL
      + ROUTED Metal2 ( 6000 1200 ) ( 10080 * ) ;
END NETS
END DESIGN
"""


def edited(tmp_path, text, *changes, suffix):
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"edited{suffix}"
    path.write_text(text)
    return path


def pair_def(tmp_path, *changes):
    return placed.read_def(edited(tmp_path, PAIR_DEF, *changes, suffix=".def"))


def pair_verilog(tmp_path, *changes):
    return placed.read_verilog(edited(tmp_path, PAIR.with_suffix(".v").read_text(), *changes, suffix=".v"))


# ------------------------------------------------------------------------------
# Routed blocks of the project
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    read = {}

    def block(name):
        if name not in read:
            odb = REPO / "build" / "block" / name / "6_final.odb"
            if not odb.is_file():
                pytest.fail(f"{odb} does not exist: run make block")
            read[name] = placed.read_odb(odb, tmp_path_factory.mktemp(name))
        return read[name]

    return block


def test_blocks_are_found():
    assert {"rca4", "adders"} <= set(BLOCKS)


@pytest.mark.parametrize("name", BLOCKS)
def test_routed_instances_equal_netlist(routed, name):
    netlist = placed.read_verilog(REPO / "blocks" / name / f"{name}.v")
    assert placed.netlist_misses(netlist, routed(name), INSERTED) == []


@pytest.mark.parametrize("name", BLOCKS)
def test_routed_rows_start_and_end_with_taps(routed, name):
    block = routed(name)
    assert len(block.rows) > 1
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == []


# ------------------------------------------------------------------------------
# Netlist comparison
# ------------------------------------------------------------------------------

def test_pair_matches(tmp_path):
    block, netlist = pair_def(tmp_path), placed.read_verilog(PAIR.with_suffix(".v"))
    assert len(netlist.masters) == 3
    assert netlist.nets["mid"] == {("first", "Y"), ("second", "A")}
    assert netlist.nets["A"] == {("PIN", "A"), ("first", "A")}
    assert placed.netlist_misses(netlist, block, INSERTED) == []


def test_added_buffer_is_found(tmp_path):
    block = pair_def(tmp_path, ("COMPONENTS 11 ;", "COMPONENTS 12 ;\n    - buffer INV_1 + PLACED ( 14400 0 ) N ;"))
    netlist = placed.read_verilog(PAIR.with_suffix(".v"))
    assert placed.netlist_misses(netlist, block, INSERTED) == ["buffer (INV_1) is not in the netlist"]


def test_removed_instance_is_found(tmp_path):
    block = pair_def(tmp_path, ("    - tie TIEHILO + PLACED ( 4800 2940 ) FS ;\n", ""),
                     ("    - LO ( PIN LO ) ( tie LO ) + USE SIGNAL ;", "    - LO ( PIN LO ) + USE SIGNAL ;"))
    misses = placed.netlist_misses(placed.read_verilog(PAIR.with_suffix(".v")), block, INSERTED)
    assert "tie (TIEHILO) is not in the block" in misses


def test_swapped_master_is_found(tmp_path):
    block = pair_def(tmp_path, ("- second INV_1", "- second INV_4"))
    misses = placed.netlist_misses(placed.read_verilog(PAIR.with_suffix(".v")), block, INSERTED)
    assert misses == ["second is INV_4 in the block and INV_1 in the netlist"]


def test_moved_connection_is_found(tmp_path):
    block = pair_def(tmp_path, ("( first Y ) ( second A )", "( first Y )"),
                     ("( PIN A ) ( first A )", "( PIN A ) ( first A ) ( second A )"))
    misses = placed.netlist_misses(placed.read_verilog(PAIR.with_suffix(".v")), block, INSERTED)
    assert misses == ["the block joins PIN/A, first/A, second/A, which the netlist does not",
                      "the block joins first/Y, which the netlist does not",
                      "the netlist joins PIN/A, first/A, which the block does not",
                      "the netlist joins first/Y, second/A, which the block does not"]


def test_renamed_net_is_no_miss(tmp_path):
    block = pair_def(tmp_path, ("- mid ( first Y )", "- net7 ( first Y )"))
    assert placed.netlist_misses(placed.read_verilog(PAIR.with_suffix(".v")), block, INSERTED) == []


def test_other_top_is_found(tmp_path):
    block = pair_def(tmp_path, ("DESIGN pair ;", "DESIGN other ;"))
    misses = placed.netlist_misses(placed.read_verilog(PAIR.with_suffix(".v")), block, INSERTED)
    assert misses == ["the block is other, the netlist pair"]


def test_bus_bits_are_read(tmp_path):
    netlist = pair_verilog(tmp_path, ("(.A(mid), .Y(Y))", "(.A(mid), .Y(bus [2]))"),
                           ("  wire mid;", "  wire mid;\n  wire [3:0] bus;"))
    assert netlist.nets["bus[2]"] == {("second", "Y")}


@pytest.mark.parametrize("statement", ["assign Y = mid", "INV_1 third (.A(1'b0), .Y())",
                                       "INV_1 fourth (.A({mid, A}), .Y())", "INV_1 fifth (A, Y)"])
def test_unsupported_verilog_fails(tmp_path, statement):
    with pytest.raises(PlacedError):
        pair_verilog(tmp_path, ("endmodule", f"  {statement};\nendmodule"))


def test_duplicate_instance_fails(tmp_path):
    with pytest.raises(PlacedError, match="twice"):
        pair_verilog(tmp_path, ("endmodule", "  INV_1 first (.A(Y), .Y());\nendmodule"))


def test_two_modules_fail(tmp_path):
    with pytest.raises(PlacedError, match="exactly one module"):
        pair_verilog(tmp_path, ("endmodule", "endmodule\nmodule other (A);\n  input A;\nendmodule"))


# ------------------------------------------------------------------------------
# Tap rows
# ------------------------------------------------------------------------------

def test_pair_taps_pass_at_the_pitch(tmp_path):
    block = pair_def(tmp_path)
    assert [row.end for row in block.rows] == [48000, 48000]
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == []


def test_tap_one_site_past_the_pitch_fails(tmp_path):
    block = pair_def(tmp_path, ("FIXED ( 39360 2940 )", "FIXED ( 39840 2940 )"))
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == [
        "row ROW_1: taps at x = 0.0 and 39.84 um lie 39.84 um apart, more than 39.36 um"]


def test_wide_gap_is_found_first_or_last(tmp_path):
    first = pair_def(tmp_path, ("FIXED ( 19680 0 )", "FIXED ( 40320 0 )"))
    last = pair_def(tmp_path, ("FIXED ( 19680 0 )", "FIXED ( 6720 0 )"))
    assert [miss.split(":")[0] for miss in placed.tap_misses(first, "TAP", TAP_WIDTH, PITCH)] == ["row ROW_0"]
    assert [miss.split(":")[0] for miss in placed.tap_misses(last, "TAP", TAP_WIDTH, PITCH)] == ["row ROW_0"]


def test_row_without_start_tap_fails(tmp_path):
    block = pair_def(tmp_path, ("TAP + SOURCE DIST + FIXED ( 0 2940 )", "FILL2 + SOURCE DIST + PLACED ( 0 2940 )"))
    misses = placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH)
    assert misses[0] == "row ROW_1 does not start with a TAP"


def test_row_without_end_tap_fails(tmp_path):
    block = pair_def(tmp_path, ("FIXED ( 47040 0 )", "FIXED ( 46560 0 )"))
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == ["row ROW_0 does not end with a TAP"]


def test_row_without_taps_fails(tmp_path):
    block = pair_def(tmp_path, *[(f"- {name} TAP", f"- {name} FILL2") for name in
                                 ("PHY_EDGE_ROW_1_Left_1", "PHY_EDGE_ROW_1_Right_1", "TAP_TAPCELL_ROW_1_3")])
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == ["row ROW_1 does not start with a TAP",
                                                                 "row ROW_1 does not end with a TAP"]


def test_block_without_rows_fails(tmp_path):
    block = pair_def(tmp_path, ("ROW ROW_0", "# ROW ROW_0"), ("ROW ROW_1", "# ROW ROW_1"))
    assert placed.tap_misses(block, "TAP", TAP_WIDTH, PITCH) == ["the block has no row"]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    with pytest.raises(PlacedError, match="cannot read"):
        placed.read_def(tmp_path / "none.def")
    with pytest.raises(PlacedError, match="cannot read"):
        placed.read_verilog(tmp_path / "none.v")
    with pytest.raises(PlacedError, match="does not exist"):
        placed.read_odb(tmp_path / "none.odb", tmp_path)


def test_cut_def_fails(tmp_path):
    path = tmp_path / "cut.def"
    path.write_text(PAIR_DEF.split("NETS 4")[0])
    with pytest.raises(PlacedError, match="cut off"):
        placed.read_def(path)


def test_garbled_odb_fails(tmp_path):
    path = tmp_path / "garbled.odb"
    path.write_bytes(b"not a database")
    with pytest.raises(PlacedError, match="could not write"):
        placed.read_odb(path, tmp_path / "export")


def test_def_without_components_fails(tmp_path):
    with pytest.raises(PlacedError, match="no component"):
        pair_def(tmp_path, ("COMPONENTS 11 ;", "COMPONENTS 0 ;\nEND COMPONENTS\nOLD 11 ;"),
                 ("END COMPONENTS\nPINS", "END OLD\nPINS"))
