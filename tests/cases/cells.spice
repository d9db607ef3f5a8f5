* gate-load and driver cases for margin.netlist
.subckt inv A Y VDD VSS wn=0.30u wp=0.60u
Mn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends inv

.subckt column BL BLB PCH_B WDEN VDD VSS
Mpre_t BL PCH_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
Mpre_b BLB PCH_B VDD VDD sg13_lv_pmos w = 1.00u l = 0.13u
Meq BL PCH_B BLB VDD sg13_lv_pmos
+ w=0.60u l=0.13u
Xbuf WDEN wden_b VDD VSS inv wn=0.50u wp=1.00u
Mw BL wden_b VSS VSS sg13_lv_nmos w=2.00u l=0.26u
.ends column

.subckt control CLK KILL PCH_B SAE WLEN VDD VSS
Xp1 CLK p1 VDD VSS inv
Xp2 p1 PCH_B VDD VSS inv wn=2.50u wp=5.00u
Xw1 CLK w1 VDD VSS inv
Xw2 KILL w1 WLEN VDD VSS nor2 wn=1.00u wp=4.00u
XMs1 SAE CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMs2 SAE CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ends control

.subckt nor2 A B Y VDD VSS wn=0.30u wp=1.20u
Mn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor2

* a second definition is ignored, as ngspice does
.subckt inv A Y VDD VSS
Mn Y A VSS VSS sg13_lv_nmos w=9u l=0.13u
.ends inv
