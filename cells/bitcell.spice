.subckt bitcell BL BLB WL VDD VSS
* access, kept narrow for word-line load
Mpg_t BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u
Mpg_b BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u
* cell ratio 1.6, read stability at 0.81 V
Mpd_t q qb VSS VSS sg13_lv_nmos w=0.32u l=0.13u
Mpd_b qb q VSS VSS sg13_lv_nmos w=0.32u l=0.13u
* long pull-up, pull-up ratio 0.24 for VWL at sf and 0.81 V
Mpu_t q qb VDD VDD sg13_lv_pmos w=0.15u l=0.40u
Mpu_b qb q VDD VDD sg13_lv_pmos w=0.15u l=0.40u
.ends bitcell
