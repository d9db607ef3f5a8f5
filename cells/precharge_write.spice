* column precharge, equaliser and write driver
.subckt precharge_write BL BLB PCH_B WDEN D VDD VSS
* restores 35 fF within 2 ns at ss, 1.08 V
Mpre_t BL PCH_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mpre_b BLB PCH_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Meq BL PCH_B BLB VDD sg13_lv_pmos w=0.60u l=0.13u

* data complement
Mdi_n d_b D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mdi_p d_b D VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* stacked pull-downs, bitline to 10% in about 0.2 ns at ss, 1.08 V
Mwt_en BL WDEN wt VSS sg13_lv_nmos w=2.00u l=0.13u
Mwt_d wt d_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u
Mwb_en BLB WDEN wb VSS sg13_lv_nmos w=2.00u l=0.13u
Mwb_d wb D VSS VSS sg13_lv_nmos w=2.00u l=0.13u
.ends precharge_write
