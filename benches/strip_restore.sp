welltimed-sram strip_restore: restore of the last column with all 16 columns of the strip switching
Vdd vdd 0 {vdd}

* every BL written low and every BLB high, 35 fF a line; PCH_B driven from the west end
.ic v(BL0)=0 v(BL1)=0 v(BL2)=0 v(BL3)=0 v(BL4)=0 v(BL5)=0 v(BL6)=0 v(BL7)=0
+ v(BL8)=0 v(BL9)=0 v(BL10)=0 v(BL11)=0 v(BL12)=0 v(BL13)=0 v(BL14)=0 v(BL15)=0
Vwden WDEN 0 0
Vsae SAE 0 0
Vpch pch_src 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Rpch pch_src PCH_B 1k

Xcbl0 BL0 0 cparasitic c=35f
Xcblb0 BLB0 0 cparasitic c=35f
Xcbl1 BL1 0 cparasitic c=35f
Xcblb1 BLB1 0 cparasitic c=35f
Xcbl2 BL2 0 cparasitic c=35f
Xcblb2 BLB2 0 cparasitic c=35f
Xcbl3 BL3 0 cparasitic c=35f
Xcblb3 BLB3 0 cparasitic c=35f
Xcbl4 BL4 0 cparasitic c=35f
Xcblb4 BLB4 0 cparasitic c=35f
Xcbl5 BL5 0 cparasitic c=35f
Xcblb5 BLB5 0 cparasitic c=35f
Xcbl6 BL6 0 cparasitic c=35f
Xcblb6 BLB6 0 cparasitic c=35f
Xcbl7 BL7 0 cparasitic c=35f
Xcblb7 BLB7 0 cparasitic c=35f
Xcbl8 BL8 0 cparasitic c=35f
Xcblb8 BLB8 0 cparasitic c=35f
Xcbl9 BL9 0 cparasitic c=35f
Xcblb9 BLB9 0 cparasitic c=35f
Xcbl10 BL10 0 cparasitic c=35f
Xcblb10 BLB10 0 cparasitic c=35f
Xcbl11 BL11 0 cparasitic c=35f
Xcblb11 BLB11 0 cparasitic c=35f
Xcbl12 BL12 0 cparasitic c=35f
Xcblb12 BLB12 0 cparasitic c=35f
Xcbl13 BL13 0 cparasitic c=35f
Xcblb13 BLB13 0 cparasitic c=35f
Xcbl14 BL14 0 cparasitic c=35f
Xcblb14 BLB14 0 cparasitic c=35f
Xcbl15 BL15 0 cparasitic c=35f
Xcblb15 BLB15 0 cparasitic c=35f

* data held low; the sense amplifiers idle with SAE low
Xstrip BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B WDEN SAE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vdd 0 column_periphery

.control
option num_threads=1
save v(BL15) v(PCH_B) v(vdd)
tran 5p 4n
let supply = v(vdd)[0]
let half = supply / 2
let restored = supply - 0.01
let t_pch = -1
let t_bl = -1
meas tran t_pch when v(PCH_B)=$&half fall=1
meas tran t_bl when v(BL15)=$&restored rise=1
if (t_pch < 0) | (t_bl < 0)
  echo "strip_restore: the precharge edge or the restore of BL15 was not found"
  quit 1
end
let restore_ns = (t_bl - t_pch) * 1e9
echo "restore_ns = $&restore_ns"
quit 0
.endc
.end
