* control logic gates shared by timing_ctrl and write_pulse_gen

.subckt inv A Y VDD VSS wn=0.30u wp=0.60u
Mn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends inv

* long-channel inverter, about 4 gate delays each
.subckt delay_inv A Y VDD VSS
Mn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.60u
Mp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.60u
.ends delay_inv

* two delay inverters, non-inverting
.subckt delay_pair A Y VDD VSS
X1 A mid VDD VSS delay_inv
X2 mid Y VDD VSS delay_inv
.ends delay_pair

.subckt nand2 A B Y VDD VSS wn=0.60u wp=0.60u
Mn1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand2

.subckt nand3 A B C Y VDD VSS wn=0.90u wp=0.60u
Mn1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u
Mn3 n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand3

.subckt nor2 A B Y VDD VSS wn=0.30u wp=1.20u
Mn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor2

* Y = !((A & B) | (C & D))
.subckt aoi22 A B C D Y VDD VSS wn=0.60u wp=1.20u
Mn1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mn3 Y C n2 VSS sg13_lv_nmos w={wn} l=0.13u
Mn4 n2 D VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp3 Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u
Mp4 Y D p1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends aoi22

* Y = !(A & (B | C))
.subckt oai21 A B C Y VDD VSS wn=0.60u wp=1.20u
Mn1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mn3 n1 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 Y B p1 VDD sg13_lv_pmos w={wp} l=0.13u
Mp3 p1 C VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends oai21

* Y = !((A & B) | C)
.subckt aoi21 A B C Y VDD VSS wn=0.60u wp=1.20u
Mn1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u
Mn2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mn3 Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
Mp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp2 p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u
Mp3 Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends aoi21
