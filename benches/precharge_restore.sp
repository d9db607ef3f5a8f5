welltimed-sram precharge_restore: restore of a written-low bitline through one precharge_write
Vdd vdd 0 {vdd}

* 35 fF a line, the plan's bitline budget; BL starts written low, BLB high
Xcbl BL 0 cparasitic c=35f
Xcblb BLB 0 cparasitic c=35f
.ic v(BL)=0 v(BLB)={vdd}

* write driver off, precharge released until it falls at 0.5 ns
Vwden WDEN 0 0
Vd D 0 0
Vpch pch_src 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Rpch pch_src PCH_B 1k

Xpw BL BLB PCH_B WDEN D vdd 0 precharge_write

.control
option num_threads=1
save v(BL) v(BLB) v(PCH_B) v(vdd)
tran 5p 4n
let supply = v(vdd)[0]
let half = supply / 2
let restored = supply - 0.01
let t_pch = -1
let t_bl = -1
meas tran t_pch when v(PCH_B)=$&half fall=1
meas tran t_bl when v(BL)=$&restored rise=1
if (t_pch < 0) | (t_bl < 0)
  echo "precharge_restore: the precharge edge or the restore was not found"
  quit 1
end
let restore_ns = (t_bl - t_pch) * 1e9
echo "restore_ns = $&restore_ns"
quit 0
.endc
.end
