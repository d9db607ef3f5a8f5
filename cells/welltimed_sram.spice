* welltimed-sram top level, 16 words x 16 bits
.subckt welltimed_sram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE VDD VSS

* input registers
Xrce CE CLK CEQ VDD VSS input_reg
Xrwe WE CLK WEQ VDD VSS input_reg
Xra0 A0 CLK AQ0 VDD VSS input_reg
Xra1 A1 CLK AQ1 VDD VSS input_reg
Xra2 A2 CLK AQ2 VDD VSS input_reg
Xra3 A3 CLK AQ3 VDD VSS input_reg
Xrd0 D0 CLK DQ0 VDD VSS input_reg
Xrd1 D1 CLK DQ1 VDD VSS input_reg
Xrd2 D2 CLK DQ2 VDD VSS input_reg
Xrd3 D3 CLK DQ3 VDD VSS input_reg
Xrd4 D4 CLK DQ4 VDD VSS input_reg
Xrd5 D5 CLK DQ5 VDD VSS input_reg
Xrd6 D6 CLK DQ6 VDD VSS input_reg
Xrd7 D7 CLK DQ7 VDD VSS input_reg
Xrd8 D8 CLK DQ8 VDD VSS input_reg
Xrd9 D9 CLK DQ9 VDD VSS input_reg
Xrd10 D10 CLK DQ10 VDD VSS input_reg
Xrd11 D11 CLK DQ11 VDD VSS input_reg
Xrd12 D12 CLK DQ12 VDD VSS input_reg
Xrd13 D13 CLK DQ13 VDD VSS input_reg
Xrd14 D14 CLK DQ14 VDD VSS input_reg
Xrd15 D15 CLK DQ15 VDD VSS input_reg

* control and self-timed write pulse
Xctl CLK CEQ WEQ LVMODE WPULSE RDONE_B RWL_LOW PCH_B WLEN WDEN SAE WSTART RRST VDD VSS timing_ctrl
Xwpg WSTART RRST LVMODE WLEN WDEN WPULSE RDONE_B RWL_LOW RWL RBL RBLB RQ VDD VSS write_pulse_gen
Xrep RWL RBL RBLB RQ RQB RRST VDD VSS replica_column

* rows
Xdec AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS array_16x16

* columns
Xcol BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B WDEN SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS column_periphery


* wire between blocks that are not drawn together, 0.21 fF a micrometre (the mean of the extracted array's
* far BL and BLB) times the length read off the floorplan; the slices take their line loads from this list

* clock pin across the 23 registers, 40 um
Xwire_clk CLK VSS cparasitic c=8.40f

* control corner to the row decoder, 8 um, and along the column strip to the replica's word-line driver, 62 um
Xwire_wlen WLEN VSS cparasitic c=14.70f
* control corner to the west end of the column strip, 8 um, and WDEN on from its east end to the replica, 3 um
Xwire_pch_b PCH_B VSS cparasitic c=1.68f
Xwire_wden WDEN VSS cparasitic c=2.31f
Xwire_sae SAE VSS cparasitic c=1.68f

* along the column strip between timing_ctrl and write_pulse_gen under the replica column, 62 um
Xwire_wstart WSTART VSS cparasitic c=13.02f
Xwire_wpulse WPULSE VSS cparasitic c=13.02f
Xwire_rwl_low RWL_LOW VSS cparasitic c=13.02f
* the same, and up the replica column, 54 um, to its reset device and to the detector at its north end
Xwire_rrst RRST VSS cparasitic c=24.36f
Xwire_rdone_b RDONE_B VSS cparasitic c=24.36f

* the replica column to its word-line driver, precharge and driver below it, 3 um, and to the detector and
* rq's reset device at its north end, 2 um
Xwire_rwl RWL VSS cparasitic c=0.63f
Xwire_rbl RBL VSS cparasitic c=0.63f
Xwire_rblb RBLB VSS cparasitic c=0.63f
Xwire_rq RQ VSS cparasitic c=0.42f

* address registers to the predecoders, 10 um
Xwire_aq0 AQ0 VSS cparasitic c=2.10f
Xwire_aq1 AQ1 VSS cparasitic c=2.10f
Xwire_aq2 AQ2 VSS cparasitic c=2.10f
Xwire_aq3 AQ3 VSS cparasitic c=2.10f

* data registers along the south edge of the column strip, 9.6 um to column 0 and a pitch of 3.18 um a column
Xwire_dq0 DQ0 VSS cparasitic c=2.02f
Xwire_dq1 DQ1 VSS cparasitic c=2.68f
Xwire_dq2 DQ2 VSS cparasitic c=3.35f
Xwire_dq3 DQ3 VSS cparasitic c=4.02f
Xwire_dq4 DQ4 VSS cparasitic c=4.69f
Xwire_dq5 DQ5 VSS cparasitic c=5.35f
Xwire_dq6 DQ6 VSS cparasitic c=6.02f
Xwire_dq7 DQ7 VSS cparasitic c=6.69f
Xwire_dq8 DQ8 VSS cparasitic c=7.36f
Xwire_dq9 DQ9 VSS cparasitic c=8.03f
Xwire_dq10 DQ10 VSS cparasitic c=8.69f
Xwire_dq11 DQ11 VSS cparasitic c=9.36f
Xwire_dq12 DQ12 VSS cparasitic c=10.03f
Xwire_dq13 DQ13 VSS cparasitic c=10.70f
Xwire_dq14 DQ14 VSS cparasitic c=11.37f
Xwire_dq15 DQ15 VSS cparasitic c=12.03f
.ends welltimed_sram
