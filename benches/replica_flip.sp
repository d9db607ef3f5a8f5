welltimed-sram replica_flip: flip time of the joined replica cells, 0.9 V mode
Vdd vdd 0 {vdd_low}

* reset holds RQB low, then RBL is pulled low and RWL rises
Vrst rst_src 0 PWL(0 {vdd_low} 1n {vdd_low} 1.05n 0)
Rrst rst_src rrst 1k
Vbl rbl_src 0 PWL(0 {vdd_low} 1.5n {vdd_low} 1.55n 0)
Rbl rbl_src rbl 1k
Vblb rblb_src 0 {vdd_low}
Rblb rblb_src rblb 1k
Vwl rwl_src 0 PWL(0 0 2n 0 2.05n {vdd_low})
Rwl rwl_src rwl 1k

Xrep rwl rbl rblb rq rqb rrst vdd 0 replica_column

.control
option num_threads=1
save v(rwl) v(rqb) v(vdd)
tran 5p 5n
let half = v(vdd)[0] / 2
meas tran t_wl when v(rwl)=$&half rise=1
meas tran t_flip when v(rqb)=$&half rise=1
let flip_ns = (t_flip - t_wl) * 1e9
echo "flip_ns = $&flip_ns"
quit 0
.endc
.end
