* static master-slave register, 18 devices
.subckt input_reg D CLK Q VDD VSS
* local clock inverter
Mckn clkb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mckp clkb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* master, transparent while CLK is low
Mtm_n D clkb m VSS sg13_lv_nmos w=0.30u l=0.13u
Mtm_p D CLK m VDD sg13_lv_pmos w=0.30u l=0.13u
Mim_n mb m VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Mim_p mb m VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* weak keeper, long so D through 1 kohm overrides it
Mfm_n1 fmn mb VSS VSS sg13_lv_nmos w=0.15u l=0.26u
Mfm_n2 m CLK fmn VSS sg13_lv_nmos w=0.15u l=0.13u
Mfm_p1 fmp mb VDD VDD sg13_lv_pmos w=0.15u l=0.26u
Mfm_p2 m clkb fmp VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while CLK is high
Mts_n mb CLK s VSS sg13_lv_nmos w=0.30u l=0.13u
Mts_p mb clkb s VDD sg13_lv_pmos w=0.30u l=0.13u
* output stage drives up to four decoder gates
Mis_n Q s VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Mis_p Q s VDD VDD sg13_lv_pmos w=0.90u l=0.13u
Mfs_n1 fsn Q VSS VSS sg13_lv_nmos w=0.15u l=0.26u
Mfs_n2 s clkb fsn VSS sg13_lv_nmos w=0.15u l=0.13u
Mfs_p1 fsp Q VDD VDD sg13_lv_pmos w=0.15u l=0.26u
Mfs_p2 s CLK fsp VDD sg13_lv_pmos w=0.15u l=0.13u
.ends input_reg
