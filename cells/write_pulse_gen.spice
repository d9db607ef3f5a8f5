* self-timed write pulse, ended by the replica write-completion cell
.subckt write_pulse_gen WSTART RRST LVMODE WLEN WDEN WPULSE RDONE_B RWL_LOW RWL RBL RBLB RQ VDD VSS
* set on the rising edge of WSTART only, blocked while RRST is high
Xrri RRST rrst_b VDD VSS inv wn=0.60u wp=1.20u
* two long stages, so the set pulse outlasts the latch at 0.81 V; clear has priority if they overlap
Xs1 WSTART ws1 VDD VSS inv
Xs2 ws1 ws2 VDD VSS delay_inv
Xs3 ws2 ws3 VDD VSS delay_inv
Xsp WSTART ws3 rrst_b set_b VDD VSS nand3

* pulse latch, cleared by level with priority over set; the replica's clear comes straight in, RRST and
* the backstop through one gate
Xl1 set_b wpulse_b pulse_int VDD VSS nand2 wn=1.00u wp=1.50u
Xl2 pulse_int RDONE_B hold_b wpulse_b VDD VSS nand3 wn=3.00u wp=2.40u
Xh1 rrst_b bs_b hold VDD VSS nand2
Xh2 hold hold_b VDD VSS inv
Xo1 wpulse_b WPULSE VDD VSS inv wn=2.00u wp=4.00u

* completion detector on rq, the node that the write pulls down through the access devices, so its edge
* is sharp and a read, which leaves rq high, never trips it. Its threshold sits 0.05 to 0.2 V above the
* cell's own trip point; the static write margin drives rq on through the trip point well within the loop
* delay that follows. RDONE_B ends WLEN in timing_ctrl directly, across the macro, and clears the pulse
* latch.
Xd1 RQ rdone VDD VSS inv wn=0.50u wp=2.00u
Xd2 rdone RDONE_B VDD VSS inv wn=5.00u wp=3.00u
* rq pulled back up while RRST resets RQB, because the replica's long pull-ups alone take about 1 ns to
* restore it
Mrq RQ rrst_b VDD VDD sg13_lv_pmos w=0.50u l=0.13u
Xlv LVMODE lv_b VDD VSS inv

* backstop, a delay on the pulse's own level, for a replica that never flips: about twice the longest
* WPULSE of a flipping replica at ss in each mode
Xbsi wpulse_b wpulse_copy VDD VSS inv
Xb1 wpulse_copy b1 VDD VSS delay_pair
Xb2 b1 b2 VDD VSS delay_pair
Xb3 b2 b3 VDD VSS delay_pair
Xb4 b3 b4 VDD VSS delay_pair
Xbm b2 lv_b b4 LVMODE bs_late_b VDD VSS aoi22
Xbi bs_late_b bs_late VDD VSS inv
Xbs wpulse_copy bs_late bs_b VDD VSS nand2

* replica word line, a copy of the row driver
Xrwd VDD VDD WLEN RWL VDD VSS wl_driver
* replica word line low, a low threshold so that precharge never meets an open word line
Xrl RWL RWL_LOW VDD VSS inv wn=4.80u wp=2.40u

* replica bitlines precharged while idle and pulled by the data columns' stack; WDEN is taken at its far
* end and through two stages more, so RBL falls after the data bitlines at every corner and sample
Xrp1 rrst_b rpch VDD VSS inv
Xrp2 rpch rpch_b VDD VSS inv wn=0.60u wp=1.20u
Xre1 WDEN rwden_b VDD VSS inv wn=0.60u wp=1.20u
Xre2 rwden_b rwden VDD VSS inv wn=1.20u wp=2.40u
Xrpw RBL RBLB rpch_b rwden VSS VDD VSS precharge_write
.ends write_pulse_gen
