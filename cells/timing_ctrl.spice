* self-timed access control
.subckt timing_ctrl CLK CEQ WEQ LVMODE WPULSE RWLF PCH_B WLEN WDEN SAE WSTART RRST VDD VSS
* dummy register toggling on every edge, so start tracks the input registers
Xtq tq_b CLK tq VDD VSS input_reg
Xtqi tq tq_b VDD VSS inv wn=0.60u wp=1.20u
* three long stages, so the start pulse on a falling tq is no runt at 0.81 V
Xt2a tq_b t2a VDD VSS delay_inv
Xt2b t2a t2b VDD VSS delay_inv
Xt2 t2b t2 VDD VSS delay_inv
Xt3 t2 t3 VDD VSS inv
Xt4 t3 t4 VDD VSS inv
Xst tq t3 tq_b t4 start_b VDD VSS aoi22
Xsti start_b start VDD VSS inv

* access latch, set by start with CE, cleared by done
Xgo start CEQ go_b VDD VSS nand2
Xa1 go_b act_b act VDD VSS nand2
Xa2 act done_b act_b VDD VSS nand2
Xwi WEQ weq_b VDD VSS inv
Xrd act weq_b rd_b VDD VSS nand2
Xrdi rd_b rd VDD VSS inv
Xwr act WEQ wr_b VDD VSS nand2
Xwri wr_b wr VDD VSS inv
Xlv LVMODE lv_b VDD VSS inv

* word line closed, set at the end of the read chain or of the write pulse
Xo1 wloff_set_b wloff_b wloff VDD VSS nand2
Xo2 wloff start_b wloff_b VDD VSS nand2
Xos rd sense_go wstart_late wpulse_b wloff_set_b VDD VSS aoi22
Xwpi WPULSE wpulse_b VDD VSS inv

* read chain, bitline development before sense
Xr1 rd r1 VDD VSS delay_pair
Xr2 r1 r2 VDD VSS delay_pair
Xr3 r2 r3 VDD VSS delay_pair
Xr4 r3 r4 VDD VSS delay_pair
Xr5 r4 r5 VDD VSS delay_pair
Xr6 r5 r6 VDD VSS delay_pair
Xrm r2 lv_b r6 LVMODE sense_go_b VDD VSS aoi22
Xrmi sense_go_b sense_go VDD VSS inv

* WLEN on a read until the chain ends, and on WPULSE
Xwl rd wloff_b WPULSE VDD wlen_b VDD VSS aoi22
Xwlo wlen_b WLEN VDD VSS inv wn=1.00u wp=2.00u

* sense enable for 16 columns, held until done
Xsa rd wloff sae_b VDD VSS nand2
Xsa1 sae_b sae1 VDD VSS inv wn=0.40u wp=0.80u
Xsa2 sae1 sae2 VDD VSS inv wn=1.00u wp=2.00u
Xsa3 sae2 SAE VDD VSS inv wn=2.50u wp=5.00u
* shortest SAE width, so the latches resolve before precharge
Xsd1 SAE saed1 VDD VSS delay_pair
Xsd2 saed1 saed2 VDD VSS delay_pair
Xsdm saed1 lv_b saed2 LVMODE saed_b VDD VSS aoi22

* write: drivers first, then the pulse once the bitlines are low
Xwd1 wr_b wd1 VDD VSS inv wn=0.40u wp=0.80u
Xwd2 wd1 wd2 VDD VSS inv wn=1.00u wp=2.00u
Xwd3 wd2 WDEN VDD VSS inv wn=2.50u wp=5.00u
Xwf1 wr wf1 VDD VSS inv
Xwf2 wf1 wf2 VDD VSS inv
Xw1 wr w1 VDD VSS delay_pair
Xwm wf2 lv_b w1 LVMODE wsdone_b VDD VSS aoi22
Xws wsdone_b wr_b wstart_i VDD VSS nor2
Xwsb wstart_i wstart_ib VDD VSS inv
Xwso wstart_ib WSTART VDD VSS inv
* wloff may only follow a pulse that has had time to start, 1.5 ns at ss and 0.81 V
Xwl1 WSTART wsl1 VDD VSS delay_pair
Xwl2 wsl1 wsl2 VDD VSS delay_pair
Xwl3 wsl2 wsl3 VDD VSS delay_pair
Xwl4 wsl3 wsl4 VDD VSS delay_pair
Xwlm wsl2 lv_b wsl4 LVMODE wstart_late_b VDD VSS aoi22
Xwli wstart_late_b wstart_late VDD VSS inv

* done once the far replica word line is low
Xf1 RWLF rwlf_low1 VDD VSS inv wn=0.60u wp=0.30u
Xf2 rwlf_low1 rwlf_high VDD VSS inv
Xf3 rwlf_high rwlf_low VDD VSS inv
Xen weq_b saed_b en VDD VSS nand2
Xen2 en start_b en2_b VDD VSS nand2
* done only inside an access, so a new access never meets a done left from idle
Xen3 en2_b act_b en2 VDD VSS nor2
Xdn wloff rwlf_low en2 done_b VDD VSS nand3

* precharge released for the access, replica reset while idle
Xp1 act_b p1 VDD VSS inv wn=0.40u wp=0.80u
Xp2 p1 p2 VDD VSS inv wn=1.00u wp=2.00u
Xp3 p2 PCH_B VDD VSS inv wn=2.50u wp=5.00u
Xrr1 act_b rr1 VDD VSS inv
Xrr2 rr1 RRST VDD VSS inv
.ends timing_ctrl
