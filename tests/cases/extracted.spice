.subckt bitcell BL BLB WL VDD VSS
X0 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 BL VSS 0.3f
Cw1 BL WL 0.1f
Cw2 WL VSS 1f
Cw3 BLB VSS 0.4f
.ends bitcell
.subckt array_16x16 BL15 BLB15 WL15 VDD VSS
X0 xr15c15_q WL15 BL15 VSS sg13_lv_nmos w=0.2u l=0.13u
C0 BL15 VSS 7f
C1 BLB15 BLB14 6f
C2 BLB15 VSS 8f
C3 WL15 VSS 20f
C4 WL15 BL15 1f
.ends array_16x16
