import pytest

from margin import MarginError, decks, netlist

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
