* self-timed write pulse, ended by the replica write-completion cell
.subckt write_pulse_gen WSTART RRST LVMODE WLEN WPULSE RWL RBL RBLB RQB VDD VSS
* set pulse on the rising edge of WSTART only, blocked while clear is held
Xs1 WSTART ws1 VDD VSS inv
Xs2 ws1 ws2 VDD VSS inv
Xs3 ws2 ws3 VDD VSS inv
Xs4 ws3 ws4 VDD VSS inv
Xs5 ws4 ws5 VDD VSS inv
Xsp WSTART ws5 clear_b set_b VDD VSS nand3

* pulse latch, reset by level so a flipped replica gives no pulse
Xl1 set_b wpulse_b pulse_int VDD VSS nand2
Xl2 pulse_int clear_b wpulse_b VDD VSS nand2
Xo1 wpulse_b wpulse_i VDD VSS inv wn=0.50u wp=1.00u
Xo2 wpulse_i wpulse_bb VDD VSS inv wn=0.50u wp=1.00u
Xo3 wpulse_bb WPULSE VDD VSS inv wn=1.00u wp=2.00u

* completion detector on the replica storage node
Xd1 RQB det_b VDD VSS inv wn=0.30u wp=0.60u
Xd2 det_b det VDD VSS inv

* margin stages, two delay pairs in the 0.9 V mode only
Xm1 det m1 VDD VSS delay_pair
Xm2 m1 m2 VDD VSS delay_pair
Xlv LVMODE lv_b VDD VSS inv
Xmux det lv_b m2 LVMODE clear_b VDD VSS aoi22

* replica word line from WLEN, or write-back in idle until m1 settles low
Xwb1 RRST m1 wb_b1 VDD VSS nand2
Xwb2 RRST det wb_b2 VDD VSS nand2
Xwb3 wb_b1 wb_b2 wb_n VDD VSS nand2
Xwb4 wb_n wb_b VDD VSS inv
Xwb5 wb_b WB VDD VSS inv wn=1.00u wp=2.00u
Xrw1 WLEN WB rwl_en_b VDD VSS nor2
Xrw2 rwl_en_b rwl_en VDD VSS inv
Xrwd VDD VDD rwl_en RWL VDD VSS wl_driver

* replica bitline drivers, the same stack as a data column
Mrb_pre RBL WPULSE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mrb_en RBL WPULSE rbs VSS sg13_lv_nmos w=2.00u l=0.13u
Mrb_d rbs VDD VSS VSS sg13_lv_nmos w=2.00u l=0.13u
Mrbb_pre RBLB WB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mrbb_en RBLB WB rbbs VSS sg13_lv_nmos w=2.00u l=0.13u
Mrbb_d rbbs VDD VSS VSS sg13_lv_nmos w=2.00u l=0.13u
.ends write_pulse_gen
