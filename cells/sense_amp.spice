* StrongARM sense amplifier, SR latch and Q driver
.subckt sense_amp BL BLB SAE Q VDD VSS
* tail
Mtail tail SAE VSS VSS sg13_lv_nmos w=3.00u l=0.13u
* input pair, 0.72 um2 each, 6.5 mV sigma for the pair
Min_t x_t BL tail VSS sg13_lv_nmos w=2.40u l=0.30u
Min_b x_b BLB tail VSS sg13_lv_nmos w=2.40u l=0.30u
* cross-coupled NMOS, long and wide because it dominated the offset of the first cut
Mln_t out_t out_b x_t VSS sg13_lv_nmos w=2.00u l=0.35u
Mln_b out_b out_t x_b VSS sg13_lv_nmos w=2.00u l=0.35u
Mlp_t out_t out_b VDD VDD sg13_lv_pmos w=0.80u l=0.20u
Mlp_b out_b out_t VDD VDD sg13_lv_pmos w=0.80u l=0.20u
* reset while SAE is low
Mrs_ot out_t SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mrs_ob out_b SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mrs_xt x_t SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mrs_xb x_b SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* equal fixed loads on out_t and out_b, so the latch state gives no hysteresis
Mbt_n set_t out_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mbt_p set_t out_t VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Mbb_n set_b out_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mbb_p set_b out_b VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* NOR SR latch, set_t high (BL high) sets hold
Mst_n1 hold_b set_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_n2 hold_b hold VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_p1 st_p set_t VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mst_p2 hold_b hold st_p VDD sg13_lv_pmos w=0.60u l=0.13u
Mrt_n1 hold set_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mrt_n2 hold hold_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mrt_p1 rt_p set_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mrt_p2 hold hold_b rt_p VDD sg13_lv_pmos w=0.60u l=0.13u

* Q driver, 10 fF load
Mq_n Q hold_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
Mq_p Q hold_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends sense_amp
