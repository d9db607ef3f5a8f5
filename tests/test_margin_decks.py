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


TWO_COLUMNS = """
.subckt bitcell BL BLB WL VDD VSS
X0 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 BL VSS 0.3f
Cw1 BL WL 0.1f
Cw2 WL VSS 1f
Cw3 BLB VSS 0.4f
.ends bitcell
.subckt array_16x16 BL13 BL14 BLB14 BL15 BLB15 WL15 VDD VSS
C0 BL15 VSS 7f
C1 BLB15 BLB14 6f
C2 BLB15 VSS 8f
C3 BL14 BL13 5f
C4 BL14 VSS 9f
C5 BLB14 VSS 10f
C6 WL15 BL15 1f
.ends array_16x16
.subckt precharge_write BL BLB PCH_B WDEN D VDD VSS
C0 BL VSS 1f
C1 BLB VSS 1f
.ends precharge_write
.subckt sense_amp BL BLB SAE Q VDD VSS
C0 BL VSS 2f
C1 BLB VSS 2f
.ends sense_amp
.subckt column_periphery BL14 BLB14 BL15 BLB15 VDD VSS
C0 BL15 VSS 3.5f
C1 BLB15 BLB14 2f
C2 BLB15 VSS 2f
C3 BL14 VSS 3.5f
C4 BLB14 VSS 2f
.ends column_periphery
"""


def test_a_capacitor_between_two_held_bitlines_stays_between_them():
    ground, couplings = decks.bitline_wire(netlist.parse(TWO_COLUMNS), (14, 15), strip=False)
    assert couplings == [("blb14", "blb15", pytest.approx(6e-15))]
    assert ground["blb15"] == pytest.approx(8e-15 - 0.4e-15)
    assert ground["blb14"] == pytest.approx(10e-15 - 0.4e-15)
    # the coupling to column 13, which the slice does not hold, goes to ground
    assert ground["bl14"] == pytest.approx(14e-15 - 0.4e-15)
    assert ground["bl15"] == pytest.approx(8e-15 - 0.4e-15)


def test_a_lone_column_counts_its_neighbours_coupling_to_ground():
    ground, couplings = decks.bitline_wire(netlist.parse(TWO_COLUMNS), (15,), strip=False)
    assert couplings == []
    assert ground["blb15"] == pytest.approx(14e-15 - 0.4e-15)


def test_the_strip_adds_its_wire_beyond_the_units_and_its_couplings():
    ground, couplings = decks.bitline_wire(netlist.parse(TWO_COLUMNS), (14, 15))
    assert couplings == [("blb14", "blb15", pytest.approx(8e-15))]
    assert ground["bl15"] == pytest.approx(8e-15 + 3.5e-15 - 0.4e-15 - 3e-15)
    # the units carry 3 fF of BLB15's 4 fF in the strip, 2 fF of it now between the lines
    assert ground["blb15"] == pytest.approx(8e-15 + 2e-15 - 0.4e-15 - 3e-15)


def test_units_heavier_than_the_extracted_line_are_refused():
    heavy = TWO_COLUMNS.replace("C2 BLB15 VSS 8f", "C2 BLB15 VSS 1f")
    with pytest.raises(MarginError):
        decks.bitline_wire(netlist.parse(heavy), (14, 15))


def test_a_schematic_bitcell_takes_no_bitline_wire():
    cells = netlist.parse(".subckt bitcell BL BLB WL VDD VSS\nM1 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends bitcell\n")
    assert decks.bitline_wire(cells, (14, 15)) == ({}, [])


def test_the_neighbour_is_written_and_read_beside_the_far_column():
    lines = decks.far_row_and_column(netlist.parse(TWO_COLUMNS), "d", neighbour="dn")
    text = "\n".join(lines)
    assert "Xnear nbl nblb wl vdd 0 bitcell" in text
    assert "Xpwn nbl nblb pch_b wden dn vdd 0 precharge_write" in text
    assert "Xcouple_blb14_blb15 nblb blb cparasitic c=8f" in text
    states = decks.initial_state(False, False, False, neighbour=True)
    assert ".ic v(xnear.q)={supply} v(xnear.qb)=0" in states
