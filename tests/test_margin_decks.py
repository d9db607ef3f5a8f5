from pathlib import Path

import pytest

from margin import MarginError, decks, netlist

EXTRACTED = (Path(__file__).parent / "cases" / "extracted.spice").read_text()

CELLS = netlist.parse("""
.subckt cell BL WL VDD VSS
Mpg BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u
Mpu q q VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Xcw WL VSS cparasitic c=0.45f
.ends cell
.subckt outer A VDD VSS
Xin A A VDD VSS cell
.ends outer
.subckt sized A VDD VSS wn=0.3u
Mn A A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends sized
""")


def test_a_copy_multiplies_devices_and_wire():
    lines = decks.copies(CELLS, "cell", "row", ["vdd", "wl", "vdd", "0"], 15)
    assert lines == ["Xrow_mpg vdd wl row_q 0 sg13_lv_nmos w=0.20u l=0.13u m=15",
                     "Xrow_mpu row_q row_q vdd vdd sg13_lv_pmos w=0.15u l=0.40u m=15",
                     "Xrow_cw wl 0 cparasitic c=6.75e-15"]


@pytest.mark.parametrize("cell", ["outer", "sized"])
def test_only_leaf_cells_with_fixed_sizes_are_copied(cell):
    with pytest.raises(MarginError):
        decks.copies(CELLS, cell, "x", ["a", "vdd", "0"], 2)


def test_the_far_lines_take_the_array_wire_less_the_far_cell():
    cells = netlist.parse(EXTRACTED)
    wire = decks.array_wire(cells)
    assert wire["bl"] == pytest.approx(8e-15 - 0.4e-15)
    assert wire["blb"] == pytest.approx(14e-15 - 0.4e-15)
    assert wire["wl"] == pytest.approx(21e-15 - 1.1e-15)


def test_an_extracted_bitcell_without_its_array_is_refused():
    cells = netlist.parse(EXTRACTED.split(".subckt array_16x16")[0])
    with pytest.raises(MarginError):
        decks.array_wire(cells)


def test_a_schematic_bitcell_takes_no_wire():
    cells = netlist.parse(".subckt bitcell BL BLB WL VDD VSS\nM1 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends bitcell\n")
    assert decks.array_wire(cells) == {}


def test_lone_cells_on_every_line_leave_only_the_wire_beyond_them():
    cells = netlist.parse(EXTRACTED)
    # 20 lone cells carry all of BL's 8 fF and more than WL's 21 fF, but not BLB's 14 fF
    wire = decks.array_wire(cells, drawn=20)
    assert wire == {"blb": pytest.approx(14e-15 - 20 * 0.4e-15)}
