from pathlib import Path

import pytest

from margin import netlist

CELLS = netlist.parse((Path(__file__).parent / "cases" / "cells.spice").read_text())
UM = 1e-6


def microns(widths):
    return {(model, round(length / UM, 4)): round(width / UM, 4) for (model, length), width in widths.items()}


def test_gate_load_sums_the_gates_of_a_port():
    assert microns(netlist.gate_load(CELLS, "column", "PCH_B")) == {("sg13_lv_pmos", 0.13): 2.6}


def test_gate_load_follows_instances_and_their_parameters():
    assert microns(netlist.gate_load(CELLS, "column", "WDEN")) == {("sg13_lv_nmos", 0.13): 0.5,
                                                                   ("sg13_lv_pmos", 0.13): 1.0}


def test_gate_load_keeps_lengths_apart():
    assert microns(netlist.gate_load(CELLS, "column", "BL")) == {}
    assert microns(netlist.gate_load(CELLS, "inv", "A")) == {("sg13_lv_nmos", 0.13): 0.3,
                                                            ("sg13_lv_pmos", 0.13): 0.6}


def test_gate_load_reads_instances_renamed_by_signoff():
    assert microns(netlist.gate_load(CELLS, "control", "CLK")) == {("sg13_lv_nmos", 0.13): 1.0,
                                                                   ("sg13_lv_pmos", 0.13): 2.0}


def test_driver_is_the_inverter_on_the_port():
    stage = netlist.driver(CELLS, "control", "PCH_B")
    assert stage.input == "p1"
    assert dict(stage.params) == {"wn": "2.50u", "wp": "5.00u"}


def test_driver_may_be_a_nor_with_its_port_input_held_low():
    stage = netlist.driver(CELLS, "control", "WLEN")
    assert stage.input == "w1"
    assert stage.nodes("wlen_in") == ["0", "wlen_in"]
    assert dict(stage.params) == {"wn": "1.00u", "wp": "4.00u"}


def test_a_port_without_an_inverter_driver_fails():
    with pytest.raises(netlist.NetlistError, match="driven by 0 inverters"):
        netlist.driver(CELLS, "control", "SAE")


def test_missing_cells_and_ports_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.gate_load(CELLS, "sense_amp", "SAE")
    with pytest.raises(netlist.NetlistError):
        netlist.gate_load(CELLS, "column", "Q")


@pytest.mark.parametrize("text, value", [("0.9u", 0.9e-6), ("45f", 45e-15), ("1e-06", 1e-6), ("2meg", 2e6)])
def test_numbers_with_suffixes(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_a_word_is_not_a_number():
    with pytest.raises(netlist.NetlistError):
        netlist.number("wide")


EXTRACTED = (Path(__file__).parent / "cases" / "extracted.spice").read_text()


def test_capacitors_are_summed_on_a_net_with_coupling_to_ground():
    cells = netlist.parse(EXTRACTED)
    assert netlist.net_capacitance(cells, "array_16x16", "BLB15") == pytest.approx(14e-15)
    assert netlist.net_capacitance(cells, "bitcell", "bl") == pytest.approx(0.4e-15)


def test_a_capacitor_set_by_a_parameter_is_refused_where_a_total_needs_it():
    cells = netlist.parse(".subckt c1 A B D\nC1 A B {cload}\nC2 D 0 1f\n.ends c1\n")
    assert netlist.net_capacitance(cells, "c1", "D") == pytest.approx(1e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.net_capacitance(cells, "c1", "A")
