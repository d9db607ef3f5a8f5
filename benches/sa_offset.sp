welltimed-sram sa_offset: input-referred offset of the StrongARM sense amplifier in both modes
.option klu
* bitline common mode below the supply at sense enable
.param droop = 0.1
* data of the read before, held by the SR latch
.param previous = 1

* 1.2 V mode
Vdd vdd 0 {vdd}
Vbl_1v2 bl_1v2_src 0 {vdd - droop}
Rbl_1v2 bl_1v2_src BL_1V2 1k
Vblb_1v2 blb_1v2_src 0 {vdd - droop}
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
Vbl_0v9 bl_0v9_src 0 {vdd_low - droop}
Rbl_0v9 bl_0v9_src BL_0V9 1k
Vblb_0v9 blb_0v9_src 0 {vdd_low - droop}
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
save v(xsa_1v2.out_t) v(xsa_1v2.out_b) v(xsa_0v9.out_t) v(xsa_0v9.out_b) v(vdd) v(vdd_low) v(bl_1v2_src) v(bl_0v9_src)

* Trials move BL and BLB apart around their common level with alter, so the circuit is not
* parsed again. Only the change of the previous result needs alterparam and reset.
let common_1v2 = -9
let common_0v9 = -9
op
let common_1v2 = v(bl_1v2_src)
let common_0v9 = v(bl_0v9_src)
destroy all
if (common_1v2 < 0) | (common_0v9 < 0)
  echo "sa_offset: the bitline level was not found"
  quit 1
end

* The threshold is bisected after a previous 1, then after a previous 0 inside +-2 mV of the
* first one, which bounds the hysteresis below 1 mV. The offset is the mean of the two. The
* second pass runs the trial at an edge of its bracket only if no bisection step has moved that
* edge, because two opposite results already enclose the threshold. The first bracket of
* +-60 mV is five times the 12 mV limit on sigma.
let threshold_1v2 = vector(2)
let threshold_0v9 = vector(2)
let low_1v2 = -0.06
let high_1v2 = 0.06
let low_0v9 = -0.06
let high_0v9 = 0.06
let edge_low_1v2 = -0.06
let edge_high_1v2 = 0.06
let edge_low_0v9 = -0.06
let edge_high_0v9 = 0.06
let steps = 9
let pass = 0
while pass < 2
  if pass > 0
    alterparam previous = 0
    reset
  end

  * trials 0 and 1 at the bracket edges, then the bisection steps, then the edges left unproven
  let trial = 0
  let last = steps + 4
  while trial < last
    let run_1v2 = 1
    let run_0v9 = 1
    let want = 0
    if trial < 2
      let want = 2 * trial - 1
      let run_1v2 = 1 - pass
      let run_0v9 = 1 - pass
    end
    if trial > steps + 1
      let want = 2 * (trial - steps - 2) - 1
      if want < 0
        let run_1v2 = pass * (low_1v2 = edge_low_1v2)
        let run_0v9 = pass * (low_0v9 = edge_low_0v9)
      else
        let run_1v2 = pass * (high_1v2 = edge_high_1v2)
        let run_0v9 = pass * (high_0v9 = edge_high_0v9)
      end
    end
    if (run_1v2 > 0) | (run_0v9 > 0)
      if want < 0
        let split_1v2 = edge_low_1v2
        let split_0v9 = edge_low_0v9
      end
      if want > 0
        let split_1v2 = edge_high_1v2
        let split_0v9 = edge_high_0v9
      end
      if want = 0
        let split_1v2 = (low_1v2 + high_1v2) / 2
        let split_0v9 = (low_0v9 + high_0v9) / 2
      end
      let bl_1v2 = common_1v2 + split_1v2 / 2
      let blb_1v2 = common_1v2 - split_1v2 / 2
      let bl_0v9 = common_0v9 + split_0v9 / 2
      let blb_0v9 = common_0v9 - split_0v9 / 2
      alter vbl_1v2 dc = $&bl_1v2
      alter vblb_1v2 dc = $&blb_1v2
      alter vbl_0v9 dc = $&bl_0v9
      alter vblb_0v9 dc = $&blb_0v9

      * measured before the end, because a find at the stop time can miss the last point
      tran 25p 1.45n 0 100p
      let gap_1v2 = -9
      let gap_0v9 = -9
      let supply_1v2 = -9
      let supply_0v9 = -9
      let outputs_1v2 = v(xsa_1v2.out_b) - v(xsa_1v2.out_t)
      let outputs_0v9 = v(xsa_0v9.out_b) - v(xsa_0v9.out_t)
      meas tran gap_1v2 find outputs_1v2 at=1.4n
      meas tran gap_0v9 find outputs_0v9 at=1.4n
      meas tran supply_1v2 find v(vdd) at=1.4n
      meas tran supply_0v9 find v(vdd_low) at=1.4n
      if (gap_1v2 < -8) | (gap_0v9 < -8) | (supply_1v2 < 0) | (supply_0v9 < 0)
        echo "sa_offset: a measure failed in pass $&pass, trial $&trial"
        quit 1
      end

      * BL has won when out_t fell. The first pass needs full swings at +-60 mV, the
      * second only the right sign at its own edges.
      if want <> 0
        let needed_1v2 = 0.5 * supply_1v2 * (1 - pass)
        let needed_0v9 = 0.5 * supply_0v9 * (1 - pass)
        if ((run_1v2 > 0) & (gap_1v2 * want <= needed_1v2)) | ((run_0v9 > 0) & (gap_0v9 * want <= needed_0v9))
          if pass = 0
            echo "sa_offset: a threshold lies outside +-60 mV, or a strobe did not resolve"
          else
            echo "sa_offset: the threshold moved by 2 mV or more with the previous result"
          end
          quit 1
        end
      else
        if gap_1v2 > 0
          let high_1v2 = split_1v2
        else
          let low_1v2 = split_1v2
        end
        if gap_0v9 > 0
          let high_0v9 = split_0v9
        else
          let low_0v9 = split_0v9
        end
      end
      destroy all
    end
    let trial = trial + 1
  end
  let threshold_1v2[pass] = (low_1v2 + high_1v2) / 2
  let threshold_0v9[pass] = (low_0v9 + high_0v9) / 2

  * brackets end 0.23 mV wide in the first pass and 0.25 mV in the second
  let edge_low_1v2 = threshold_1v2[0] - 0.002
  let edge_high_1v2 = threshold_1v2[0] + 0.002
  let edge_low_0v9 = threshold_0v9[0] - 0.002
  let edge_high_0v9 = threshold_0v9[0] + 0.002
  let low_1v2 = edge_low_1v2
  let high_1v2 = edge_high_1v2
  let low_0v9 = edge_low_0v9
  let high_0v9 = edge_high_0v9
  let steps = 4
  let pass = pass + 1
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
