welltimed-sram line_caps: bitline and word-line capacitance of the far column and row
Vdd vdd 0 {vdd}
* KLU stops at the first time point of this deck, at pch_b; the Sparse solver runs it
.option sparse

* precharge on until 1 ns and from 6 to 7 ns, released in between for each bitline in turn
Vpch pch_src 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd})
Rpch pch_src PCH_B 1k
* 5 uA drawn from BL15, then from BLB15, while the precharge is off
Ibl BL15 0 PWL(0 0 1.5n 0 1.51n 5u 5.5n 5u 5.51n 0)
Iblb BLB15 0 PWL(0 0 7.5n 0 7.51n 5u 11.5n 5u 11.51n 0)
* 5 uA into WL15 from 12 ns, the other word lines held low
Iwl 0 WL15 PWL(0 0 12n 0 12.01n 5u)
* keeps WL15 defined at the operating point, 1 nA at the supply against 5 uA
Rwl WL15 0 1g
Vbl0 BL0 vdd 0
Vblb0 BLB0 vdd 0
Vbl1 BL1 vdd 0
Vblb1 BLB1 vdd 0
Vbl2 BL2 vdd 0
Vblb2 BLB2 vdd 0
Vbl3 BL3 vdd 0
Vblb3 BLB3 vdd 0
Vbl4 BL4 vdd 0
Vblb4 BLB4 vdd 0
Vbl5 BL5 vdd 0
Vblb5 BLB5 vdd 0
Vbl6 BL6 vdd 0
Vblb6 BLB6 vdd 0
Vbl7 BL7 vdd 0
Vblb7 BLB7 vdd 0
Vbl8 BL8 vdd 0
Vblb8 BLB8 vdd 0
Vbl9 BL9 vdd 0
Vblb9 BLB9 vdd 0
Vbl10 BL10 vdd 0
Vblb10 BLB10 vdd 0
Vbl11 BL11 vdd 0
Vblb11 BLB11 vdd 0
Vbl12 BL12 vdd 0
Vblb12 BLB12 vdd 0
Vbl13 BL13 vdd 0
Vblb13 BLB13 vdd 0
Vbl14 BL14 vdd 0
Vblb14 BLB14 vdd 0
Vwl0 WL0 0 0
Vwl1 WL1 0 0
Vwl2 WL2 0 0
Vwl3 WL3 0 0
Vwl4 WL4 0 0
Vwl5 WL5 0 0
Vwl6 WL6 0 0
Vwl7 WL7 0 0
Vwl8 WL8 0 0
Vwl9 WL9 0 0
Vwl10 WL10 0 0
Vwl11 WL11 0 0
Vwl12 WL12 0 0
Vwl13 WL13 0 0
Vwl14 WL14 0 0

Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vdd 0 array_16x16
* the extracted column strip under the array, write drivers and sense amplifiers off
Xstrip BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vdd 0 column_periphery
.ic v(WL15)=0

.control
option num_threads=1
save v(BL15) v(BLB15) v(WL15) v(vdd)
* a 50 ps print step gives BLB15 and WL15 of a 10 ps one to four digits and BL15 within 1.4%, at a
* quarter of the time with the extracted strip
tran 50p 30n
let supply = v(vdd)[0]
let bl_top = supply - 0.05
let bl_bottom = supply - 0.25
let wl_low = 0.1 * supply
let wl_high = 0.9 * supply
meas tran t_bl1 when v(BL15)=$&bl_top fall=1
meas tran t_bl2 when v(BL15)=$&bl_bottom fall=1
meas tran t_blb1 when v(BLB15)=$&bl_top fall=1 from=7.5n
meas tran t_blb2 when v(BLB15)=$&bl_bottom fall=1 from=7.5n
meas tran t_wl1 when v(WL15)=$&wl_low rise=1 from=12n
meas tran t_wl2 when v(WL15)=$&wl_high rise=1 from=12n
* 5 uA over the swing, in fF
let bl_ff = 5e-6 * (t_bl2 - t_bl1) / 0.2 * 1e15
let blb_ff = 5e-6 * (t_blb2 - t_blb1) / 0.2 * 1e15
let wl_ff = 5e-6 * (t_wl2 - t_wl1) / (0.8 * supply) * 1e15
echo "bl_ff = $&bl_ff"
echo "blb_ff = $&blb_ff"
echo "wl_ff = $&wl_ff"
quit 0
.endc
.end
