welltimed-sram array_read: read current of the far cell through the array, 0.9 V mode
Vdd vdd 0 {vdd_low}

* far column: write a 0 into row 15, then hold BL15 at the supply and read
Vbl bl_src 0 PWL(0 0 2n 0 2.05n {vdd_low})
Rbl bl_src bl15 10
Vblb blb15 vdd 0
Vwl wl_src 0 PWL(0 0 0.5n 0 0.55n {vdd_low})
Rwl wl_src wl15 100

* other columns precharged, other rows off
Vbl0 bl0 vdd 0
Vblb0 blb0 vdd 0
Vbl1 bl1 vdd 0
Vblb1 blb1 vdd 0
Vbl2 bl2 vdd 0
Vblb2 blb2 vdd 0
Vbl3 bl3 vdd 0
Vblb3 blb3 vdd 0
Vbl4 bl4 vdd 0
Vblb4 blb4 vdd 0
Vbl5 bl5 vdd 0
Vblb5 blb5 vdd 0
Vbl6 bl6 vdd 0
Vblb6 blb6 vdd 0
Vbl7 bl7 vdd 0
Vblb7 blb7 vdd 0
Vbl8 bl8 vdd 0
Vblb8 blb8 vdd 0
Vbl9 bl9 vdd 0
Vblb9 blb9 vdd 0
Vbl10 bl10 vdd 0
Vblb10 blb10 vdd 0
Vbl11 bl11 vdd 0
Vblb11 blb11 vdd 0
Vbl12 bl12 vdd 0
Vblb12 blb12 vdd 0
Vbl13 bl13 vdd 0
Vblb13 blb13 vdd 0
Vbl14 bl14 vdd 0
Vblb14 blb14 vdd 0
Vwl0 wl0 0 0
Vwl1 wl1 0 0
Vwl2 wl2 0 0
Vwl3 wl3 0 0
Vwl4 wl4 0 0
Vwl5 wl5 0 0
Vwl6 wl6 0 0
Vwl7 wl7 0 0
Vwl8 wl8 0 0
Vwl9 wl9 0 0
Vwl10 wl10 0 0
Vwl11 wl11 0 0
Vwl12 wl12 0 0
Vwl13 wl13 0 0
Vwl14 wl14 0 0

Xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array_16x16

.control
option num_threads=1
save i(Vbl) v(bl15)
tran 10p 4n
meas tran icell find i(Vbl) at=3.9n
let icell_ua = abs(icell) * 1e6
echo "icell_ua = $&icell_ua"
quit 0
.endc
.end
