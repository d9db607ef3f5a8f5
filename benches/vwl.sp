welltimed-sram vwl: static word-line write margin of one bitcell
.param vwl_step = 1m

Vdd vdd 0 {vdd}
* cell holds q = 1, BL held low to write a 0
Vbl bl 0 0
Vblb blb vdd 0
* both access devices swept together, WL = vsweep * vdd
Vsweep vsweep 0 0
Ewl wl 0 vsweep 0 {vdd}

Xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
option num_threads=1
dc Vsweep 0 1 1m
let diff = v(xcell.q) - v(xcell.qb)
meas dc flip_frac when diff=0 fall=1
if flip_frac < 0.001
  echo "vwl: cell held no data at WL = 0"
  quit 1
end
let vdd_now = v(vdd)[0]
let vwl = vdd_now * (1 - flip_frac) * 1000
echo "vwl_mv = $&vwl"
quit 0
.endc
.end
