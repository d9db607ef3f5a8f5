welltimed-sram sa_offset: input-referred offset of the StrongARM sense amplifier in both modes
.option klu
* BL - BLB of each trial, and the bitline common mode below the supply at sense enable
.param split_1v2 = 0
.param split_0v9 = 0
.param droop = 0.1
* data of the read before, held by the SR latch
.param previous = 1

* 1.2 V mode
Vdd vdd 0 {vdd}
Vbl_1v2 bl_1v2_src 0 {vdd - droop + split_1v2 / 2}
Rbl_1v2 bl_1v2_src BL_1V2 1k
Vblb_1v2 blb_1v2_src 0 {vdd - droop - split_1v2 / 2}
Rblb_1v2 blb_1v2_src BLB_1V2 1k
Vsae_1v2 sae_1v2_src 0 PWL(0 0 0.2n 0 0.25n {vdd})
Rsae_1v2 sae_1v2_src SAE_1V2 1k
Xsa_1v2 BL_1V2 BLB_1V2 SAE_1V2 Q_1V2 vdd 0 sense_amp
Cq_1v2 Q_1V2 0 10f
.ic v(xsa_1v2.hold)={vdd * previous} v(xsa_1v2.hold_b)={vdd * (1 - previous)}
* bitline wire and cells seen by the inputs
Xcbl_1v2 BL_1V2 0 cparasitic c=30f
Xcblb_1v2 BLB_1V2 0 cparasitic c=30f

* 0.9 V mode
Vdd_low vdd_low 0 {vdd_low}
Vbl_0v9 bl_0v9_src 0 {vdd_low - droop + split_0v9 / 2}
Rbl_0v9 bl_0v9_src BL_0V9 1k
Vblb_0v9 blb_0v9_src 0 {vdd_low - droop - split_0v9 / 2}
Rblb_0v9 blb_0v9_src BLB_0V9 1k
Vsae_0v9 sae_0v9_src 0 PWL(0 0 0.2n 0 0.25n {vdd_low})
Rsae_0v9 sae_0v9_src SAE_0V9 1k
Xsa_0v9 BL_0V9 BLB_0V9 SAE_0V9 Q_0V9 vdd_low 0 sense_amp
Cq_0v9 Q_0V9 0 10f
.ic v(xsa_0v9.hold)={vdd_low * previous} v(xsa_0v9.hold_b)={vdd_low * (1 - previous)}
Xcbl_0v9 BL_0V9 0 cparasitic c=30f
Xcblb_0v9 BLB_0V9 0 cparasitic c=30f

.control
option num_threads=1
save v(xsa_1v2.out_t) v(xsa_1v2.out_b) v(xsa_0v9.out_t) v(xsa_0v9.out_b) v(vdd) v(vdd_low)

* the SR latch loads out_t and out_b unequally, so the threshold is found after
* each previous result and its mean is the offset
let threshold_1v2 = vector(2)
let threshold_0v9 = vector(2)
let failed = 0
let pass = 0
while pass < 2
  let previous_now = 1 - pass
  alterparam previous = $&previous_now
  let low_1v2 = -0.15
  let high_1v2 = 0.15
  let low_0v9 = -0.15
  let high_0v9 = 0.15
  let trial = 0
  while trial < 13
    if trial = 0
      let split_now_1v2 = low_1v2
      let split_now_0v9 = low_0v9
    end
    if trial = 1
      let split_now_1v2 = high_1v2
      let split_now_0v9 = high_0v9
    end
    if trial > 1
      let split_now_1v2 = (low_1v2 + high_1v2) / 2
      let split_now_0v9 = (low_0v9 + high_0v9) / 2
    end
    alterparam split_1v2 = $&split_now_1v2
    alterparam split_0v9 = $&split_now_0v9
    reset
    tran 10p 2.2n
    let gap_1v2 = -9
    let gap_0v9 = -9
    let supply_1v2 = -9
    let supply_0v9 = -9
    let outputs_1v2 = v(xsa_1v2.out_b) - v(xsa_1v2.out_t)
    let outputs_0v9 = v(xsa_0v9.out_b) - v(xsa_0v9.out_t)
    meas tran gap_1v2 find outputs_1v2 at=2.2n
    meas tran gap_0v9 find outputs_0v9 at=2.2n
    meas tran supply_1v2 find v(vdd) at=2.2n
    meas tran supply_0v9 find v(vdd_low) at=2.2n
    if (gap_1v2 < -8) | (gap_0v9 < -8) | (supply_1v2 < 0) | (supply_0v9 < 0)
      echo "sa_offset: a measure failed in trial $&trial"
      quit 1
    end
    * BL has won when out_t fell; both bounds must resolve fully and the right way round
    if trial < 2
      let want = 2 * trial - 1
      if (gap_1v2 * want < 0.5 * supply_1v2) | (gap_0v9 * want < 0.5 * supply_0v9)
        let failed = 1
      end
    end
    if trial > 1
      if gap_1v2 > 0
        let high_1v2 = split_now_1v2
      else
        let low_1v2 = split_now_1v2
      end
      if gap_0v9 > 0
        let high_0v9 = split_now_0v9
      else
        let low_0v9 = split_now_0v9
      end
    end
    destroy all
    let trial = trial + 1
  end
  let threshold_1v2[pass] = (low_1v2 + high_1v2) / 2
  let threshold_0v9[pass] = (low_0v9 + high_0v9) / 2
  let pass = pass + 1
end
if failed > 0
  echo "sa_offset: a threshold lies outside +-150 mV, or a strobe did not resolve"
  quit 1
end
let offset_mv = mean(threshold_1v2) * 1000
let offset_0v9_mv = mean(threshold_0v9) * 1000
let hysteresis_mv = (threshold_1v2[1] - threshold_1v2[0]) / 2 * 1000
let hysteresis_0v9_mv = (threshold_0v9[1] - threshold_0v9[0]) / 2 * 1000
echo "offset_mv = $&offset_mv"
echo "offset_0v9_mv = $&offset_0v9_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_0v9_mv = $&hysteresis_0v9_mv"
quit 0
.endc
.end
