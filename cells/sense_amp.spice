* StrongARM sense amplifier, SR latch and Q driver
.subckt sense_amp BL BLB SAE Q VDD VSS
* tail
Mtail tail SAE VSS VSS sg13_lv_nmos w=1.50u l=0.13u
* input pair, 0.36 um2 each for offset under 12 mV sigma
Min_t x_t BL tail VSS sg13_lv_nmos w=1.20u l=0.30u
Min_b x_b BLB tail VSS sg13_lv_nmos w=1.20u l=0.30u
* cross-coupled pair, longer than minimum to lower its offset
Mln_t out_t out_b x_t VSS sg13_lv_nmos w=0.80u l=0.20u
Mln_b out_b out_t x_b VSS sg13_lv_nmos w=0.80u l=0.20u
Mlp_t out_t out_b VDD VDD sg13_lv_pmos w=0.80u l=0.20u
Mlp_b out_b out_t VDD VDD sg13_lv_pmos w=0.80u l=0.20u
* reset while SAE is low
Mrs_ot out_t SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
Mrs_ob out_b SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
Mrs_xt x_t SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
Mrs_xb x_b SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u

* NAND SR latch, out_t low (BL high) sets it
Mst_n1 hold out_t st_n VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_n2 st_n hold_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mst_p1 hold out_t VDD VDD sg13_lv_pmos w=0.30u l=0.13u
Mst_p2 hold hold_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
Mrt_n1 hold_b out_b rt_n VSS sg13_lv_nmos w=0.30u l=0.13u
Mrt_n2 rt_n hold VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mrt_p1 hold_b out_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
Mrt_p2 hold_b hold VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* Q driver, 10 fF load
Mq_n Q hold_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
Mq_p Q hold_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends sense_amp
