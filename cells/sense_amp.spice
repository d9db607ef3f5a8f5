* StrongARM sense amplifier, SR latch and Q driver
.subckt sense_amp BL BLB SAE Q VDD VSS
* tail
Mtail tail SAE VSS VSS sg13_lv_nmos w=3.00u l=0.13u
* input pair, 1.17 um2 each within the bitline budget, wide so that its overdrive stays low
Min_t x_t BL tail VSS sg13_lv_nmos w=7.80u l=0.15u
Min_b x_b BLB tail VSS sg13_lv_nmos w=7.80u l=0.15u
* gate capacitors on x_t and x_b, so the pair integrates longer before the latch fires
Mcx_t VSS x_t VSS VSS sg13_lv_nmos w=4.00u l=0.50u
Mcx_b VSS x_b VSS VSS sg13_lv_nmos w=4.00u l=0.50u
* cross-coupled pair, NMOS wide for its mismatch and short to keep out_t and out_b light
Mln_t out_t out_b x_t VSS sg13_lv_nmos w=3.00u l=0.25u
Mln_b out_b out_t x_b VSS sg13_lv_nmos w=3.00u l=0.25u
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

* NOR SR latch, set_t high (BL high) sets hold, wide hold_b pull-up because a falling Q
* passes both gates
Mst_n1 hold_b set_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_n2 hold_b hold VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_p1 st_p set_t VDD VDD sg13_lv_pmos w=1.20u l=0.13u
Mst_p2 hold_b hold st_p VDD sg13_lv_pmos w=1.20u l=0.13u
Mrt_n1 hold set_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mrt_n2 hold hold_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* rt_p1 matches st_p1 so that set_t and set_b carry equal gates, and rt_p2 stays small to keep
* hold_b light
Mrt_p1 rt_p set_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
Mrt_p2 hold hold_b rt_p VDD sg13_lv_pmos w=0.60u l=0.13u

* Q driver, 10 fF load
Mq_n Q hold_b VSS VSS sg13_lv_nmos w=1.00u l=0.13u
Mq_p Q hold_b VDD VDD sg13_lv_pmos w=1.40u l=0.13u
.ends sense_amp
