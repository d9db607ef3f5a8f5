* row decoder, AND predecode of A1:A0 and A3:A2, 16 word-line drivers
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
Mi0n a0_b A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mi0p a0_b A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mi1n a1_b A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mi1p a1_b A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mi2n a2_b A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mi2p a2_b A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
Mi3n a3_b A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mi3p a3_b A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* low predecode, pl<k> high for A1:A0 = k
Xl0 a0_b a1_b pl0 VDD VSS predecode_and2
Xl1 A0 a1_b pl1 VDD VSS predecode_and2
Xl2 a0_b A1 pl2 VDD VSS predecode_and2
Xl3 A0 A1 pl3 VDD VSS predecode_and2

* high predecode, ph<k> high for A3:A2 = k
Xh0 a2_b a3_b ph0 VDD VSS predecode_and2
Xh1 A2 a3_b ph1 VDD VSS predecode_and2
Xh2 a2_b A3 ph2 VDD VSS predecode_and2
Xh3 A2 A3 ph3 VDD VSS predecode_and2

* word-line drivers, row = 4 * high + low
Xw0 pl0 ph0 WLEN WL0 VDD VSS wl_driver
Xw1 pl1 ph0 WLEN WL1 VDD VSS wl_driver
Xw2 pl2 ph0 WLEN WL2 VDD VSS wl_driver
Xw3 pl3 ph0 WLEN WL3 VDD VSS wl_driver
Xw4 pl0 ph1 WLEN WL4 VDD VSS wl_driver
Xw5 pl1 ph1 WLEN WL5 VDD VSS wl_driver
Xw6 pl2 ph1 WLEN WL6 VDD VSS wl_driver
Xw7 pl3 ph1 WLEN WL7 VDD VSS wl_driver
Xw8 pl0 ph2 WLEN WL8 VDD VSS wl_driver
Xw9 pl1 ph2 WLEN WL9 VDD VSS wl_driver
Xw10 pl2 ph2 WLEN WL10 VDD VSS wl_driver
Xw11 pl3 ph2 WLEN WL11 VDD VSS wl_driver
Xw12 pl0 ph3 WLEN WL12 VDD VSS wl_driver
Xw13 pl1 ph3 WLEN WL13 VDD VSS wl_driver
Xw14 pl2 ph3 WLEN WL14 VDD VSS wl_driver
Xw15 pl3 ph3 WLEN WL15 VDD VSS wl_driver
.ends row_decoder

* NAND2 and inverter, drives four NAND3 inputs
.subckt predecode_and2 A B Y VDD VSS
Mn1 y_b A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
Mn2 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
Mp1 y_b A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Mp2 y_b B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
Mon Y y_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Mop Y y_b VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends predecode_and2
