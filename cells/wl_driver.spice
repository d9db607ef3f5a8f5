* word-line driver, NAND3 of two predecode lines and WLEN, one inverter
.subckt wl_driver PA PB WLEN WL VDD VSS
* stack of three, WLEN nearest the rail because it switches last
Mn1 sel_b PA n1 VSS sg13_lv_nmos w=1.20u l=0.13u
Mn2 n1 PB n2 VSS sg13_lv_nmos w=1.20u l=0.13u
Mn3 n2 WLEN VSS VSS sg13_lv_nmos w=1.20u l=0.13u
* wide enough to end the pulse quickly, since the word-line fall is part of P
Mp1 sel_b PA VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mp2 sel_b PB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mp3 sel_b WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u

* 16 access gates and wire, about 13 fF
Mdn WL sel_b VSS VSS sg13_lv_nmos w=1.60u l=0.13u
Mdp WL sel_b VDD VDD sg13_lv_pmos w=2.40u l=0.13u
.ends wl_driver
