* self-timed access control
.subckt timing_ctrl CLK CEQ WEQ LVMODE WPULSE RDONE_B RWL_LOW PCH_B WLEN WDEN SAE WSTART RRST VDD VSS
* dummy register toggling on every edge, so start tracks the input registers
Xtq tq_b CLK tq VDD VSS input_reg
Xtqi tq tq_b VDD VSS inv wn=0.60u wp=1.20u
* three long stages, so the start pulse on a falling tq is no runt at 0.81 V; fed from their own
* inverter to keep their load off tq_b
Xt1 tq t1 VDD VSS inv
Xt2a t1 t2a VDD VSS delay_inv
Xt2b t2a t2b VDD VSS delay_inv
Xt2 t2b t2 VDD VSS delay_inv
Xt3 t2 t3 VDD VSS inv
Xt4 t3 t4 VDD VSS inv
Xst tq t3 tq_b t4 start_b VDD VSS aoi22 wn=1.00u wp=2.00u

* access latch, set by start with CE in one gate, cleared by done
Xce CEQ ceq_b VDD VSS inv
Xa1 act_b start_b ceq_b act VDD VSS oai21 wn=1.00u wp=4.00u
Xa2 act done_b act_b VDD VSS nand2
Xwi WEQ weq_b VDD VSS inv
Xrd act weq_b rd_b VDD VSS nand2
Xrdi rd_b rd VDD VSS inv
Xwr act WEQ wr_b VDD VSS nand2 wn=2.00u wp=2.00u
Xwri wr_b wr VDD VSS inv wn=0.60u wp=1.20u
Xlv LVMODE lv_b VDD VSS inv

* read chain, bitline development before sense: two stages in the 1.2 V mode, which make up for WLEN's
* wire up the decoder and along the strip
Xr1 rd r1 VDD VSS inv
Xr2 r1 r2 VDD VSS inv
* in the 0.9 V mode a long NMOS, started by WLEN, discharges rdev: the delay follows the NMOS current of
* the cells, so it is longest where the cells are weakest, and the PMOS of the gates, fast at sf, no longer
* cuts it short; rdev is recharged only while idle, so the sense stays on until done
Mdp rdev rd VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* 0.3/0.7 um sets the delay: the worst column of 40 samples gets 127.2 mV at sf and 109.1 mV at ss, and
* longer would hold the latches at ss later still
Mdn rdev WLEN dn1 VSS sg13_lv_nmos w=0.30u l=0.70u
* off while idle and in a write, so no current flows against Mdp
Mds dn1 rd VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* gate capacitor on rdev, the load that Mdn discharges
Mdc VSS rdev VSS VSS sg13_lv_nmos w=1.00u l=0.60u
* NMOS wide against its PMOS, so the trip point follows the NMOS threshold more than the PMOS one
Xdv rdev rdev_b VDD VSS inv wn=1.00u wp=0.60u
Xrm r2 lv_b rdev_b LVMODE sense_go_b VDD VSS aoi22

* WLEN from the access latch on a read and a write alike, in one gate; a read holds it until the sense
* delay, a write until WPULSE has come and gone, or until the window ends if no pulse has come
Mwn_act wlen_b act wn1 VSS sg13_lv_nmos w=4.00u l=0.13u
Mwn_rd wn1 weq_b wn2 VSS sg13_lv_nmos w=4.00u l=0.13u
Mwn_sg wn2 sense_go_b VSS VSS sg13_lv_nmos w=4.00u l=0.13u
Mwn_wr wn1 WEQ wn6 VSS sg13_lv_nmos w=3.00u l=0.13u
Mwn_dk wn6 RDONE_B wn3 VSS sg13_lv_nmos w=4.00u l=0.13u
Mwn_pu wn3 WPULSE VSS VSS sg13_lv_nmos w=3.00u l=0.13u
Mwn_sn wn3 seen_b wn4 VSS sg13_lv_nmos w=3.00u l=0.13u
Mwn_wl wn4 wr_late_b VSS VSS sg13_lv_nmos w=3.00u l=0.13u
Mwp_act wlen_b act VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* WPULSE next to the output, so the stack above it is already high when a pulse ends
Mwp_rd wp1 weq_b VDD VDD sg13_lv_pmos w=5.00u l=0.13u
* Mwp_sg and Mwp_wr wide, so that a read's word line falls soon after SAE and the cells stop pulling the
* bitlines down while the latches decide
Mwp_sg wp1 sense_go_b VDD VDD sg13_lv_pmos w=7.20u l=0.13u
Mwp_wr wlen_b WEQ wp1 VDD sg13_lv_pmos w=4.80u l=0.13u
Mwp_sn wp2 seen_b wp1 VDD sg13_lv_pmos w=5.00u l=0.13u
Mwp_wl wp2 wr_late_b wp1 VDD sg13_lv_pmos w=3.60u l=0.13u
Mwp_pu wlen_b WPULSE wp2 VDD sg13_lv_pmos w=5.00u l=0.13u
* a write also ends straight from the replica's completion, two gates before WLEN, and not through the
* pulse latch and the stack above
Mwp_dk wlen_b RDONE_B VDD VDD sg13_lv_pmos w=12.00u l=0.13u
Xwlo wlen_b WLEN VDD VSS inv wn=6.00u wp=10.00u

* pulse seen in this access, cleared while idle
Xwpi WPULSE wpulse_b VDD VSS inv
Xsn1 wpulse_b seen_b seen VDD VSS nand2
Xsn2 seen act seen_b VDD VSS nand2

* write window, longer than WSTART to WPULSE, so a pulse that never comes still ends the access
Xwl1 wr wrl1 VDD VSS delay_pair
Xwli wrl1 wr_late_b VDD VSS inv

* sense enable for 16 columns, held until done
Xsa rd_b sense_go_b sae_pre VDD VSS nor2 wn=0.40u wp=1.20u
Xsa1 sae_pre sae1 VDD VSS inv wn=1.20u wp=2.40u
Xsa2 sae1 SAE VDD VSS inv wn=4.00u wp=8.00u
* shortest SAE width, so the latches resolve before precharge
Xsd1 SAE saed1 VDD VSS delay_pair
Xsd2 saed1 saed2 VDD VSS delay_pair
Xsdm saed1 lv_b saed2 LVMODE saed_b VDD VSS aoi22
Xsdi saed_b saed VDD VSS inv

* write drivers and pulse start together with the word line
Xwdn act WEQ done_b wden_b VDD VSS nand3 wn=1.50u wp=1.50u
Xwd wden_b WDEN VDD VSS inv wn=3.00u wp=6.00u
Xws wr_b WSTART VDD VSS inv wn=0.60u wp=1.20u

* write done once the pulse has ended, or the window has passed with no pulse
Xwg seen_b wr_late_b WPULSE wdone VDD VSS aoi21
Xdn rd saed wr wdone dn_b VDD VSS aoi22
Xdni dn_b dn VDD VSS inv
* done once the replica word line is low, after the sense delay, the write pulse, or at once when the
* replica has flipped, which comes well before the pulse latch's own WPULSE
Xrd1 RDONE_B rdone VDD VSS inv
Xdone RWL_LOW dn rdone done_b VDD VSS oai21 wn=3.00u wp=3.00u

* precharge released for the access as WDEN rises, and back as soon as done, ahead of the access latch;
* replica reset while idle
Xpc act done_b pch VDD VSS nand2 wn=1.50u wp=3.00u
Xpch pch PCH_B VDD VSS inv wn=8.00u wp=6.00u
Xrr act RRST VDD VSS inv wn=1.20u wp=3.00u
.ends timing_ctrl
