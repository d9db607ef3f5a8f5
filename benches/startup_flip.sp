welltimed-sram startup_flip: full supply, replica flipped, WPULSE and one word line high
.include $ROOT/cells/welltimed_sram.spice
.option reltol=1e-3 noopiter

Vdd vdd 0 {vdd}
* pins through 1 kohm, 50 ps edges
Vclk clk_src 0 PWL(0 {0} 22.500n {0} 22.550n {vdd} 25.000n {vdd} 25.050n {0} 27.500n {0} 27.550n {vdd} 30.000n {vdd} 30.050n {0} 32.500n {0} 32.550n {vdd} 35.000n {vdd} 35.050n {0} 37.500n {0} 37.550n {vdd} 40.000n {vdd} 40.050n {0} 42.500n {0} 42.550n {vdd} 45.000n {vdd} 45.050n {0} 47.500n {0} 47.550n {vdd} 50.000n {vdd} 50.050n {0} 52.500n {0} 52.550n {vdd} 55.000n {vdd} 55.050n {0})
Rclk clk_src CLK 1k
Vce ce_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 50.000n {vdd} 50.050n {0})
Rce ce_src CE 1k
Vwe we_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rwe we_src WE 1k
Va0 a0_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 40.000n {vdd} 40.050n {0})
Ra0 a0_src A0 1k
Va1 a1_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 50.000n {vdd} 50.050n {0})
Ra1 a1_src A1 1k
Va2 a2_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 40.000n {vdd} 40.050n {0})
Ra2 a2_src A2 1k
Va3 a3_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 50.000n {vdd} 50.050n {0})
Ra3 a3_src A3 1k
Vd0 d0_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd0 d0_src D0 1k
Vd1 d1_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd1 d1_src D1 1k
Vd2 d2_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd2 d2_src D2 1k
Vd3 d3_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd3 d3_src D3 1k
Vd4 d4_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd4 d4_src D4 1k
Vd5 d5_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd5 d5_src D5 1k
Vd6 d6_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd6 d6_src D6 1k
Vd7 d7_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd7 d7_src D7 1k
Vd8 d8_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd8 d8_src D8 1k
Vd9 d9_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd9 d9_src D9 1k
Vd10 d10_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd10 d10_src D10 1k
Vd11 d11_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd11 d11_src D11 1k
Vd12 d12_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd12 d12_src D12 1k
Vd13 d13_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd13 d13_src D13 1k
Vd14 d14_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0})
Rd14 d14_src D14 1k
Vd15 d15_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0})
Rd15 d15_src D15 1k
Vlv lv_src 0 {0}
Rlv lv_src LVMODE 1k

* output loads
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f
Cq8 Q8 0 10f
Cq9 Q9 0 10f
Cq10 Q10 0 10f
Cq11 Q11 0 10f
Cq12 Q12 0 10f
Cq13 Q13 0 10f
Cq14 Q14 0 10f
Cq15 Q15 0 10f

* power-up state: replica flipped, pulse latch set, row 7 selected
.ic v(xsram.RQ)=0 v(xsram.RQB)={vdd}
.ic v(xsram.xwpg.wpulse_b)=0 v(xsram.xwpg.pulse_int)={vdd} v(xsram.WPULSE)={vdd}
.ic v(xsram.WL7)={vdd}

Xsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE vdd 0 welltimed_sram

.control
option num_threads=1
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xsram.PCH_B) v(xsram.WPULSE) v(xsram.RQB) v(xsram.WL0) v(xsram.WL1) v(xsram.WL2) v(xsram.WL3) v(xsram.WL4) v(xsram.WL5) v(xsram.WL6) v(xsram.WL7) v(xsram.WL8) v(xsram.WL9) v(xsram.WL10) v(xsram.WL11) v(xsram.WL12) v(xsram.WL13) v(xsram.WL14) v(xsram.WL15) v(vdd)
tran 0.1n 52.500n 0 1n
let supply = v(vdd)[length(v(vdd)) - 1]
let errors = 0
let idle_faults = 0
let idle_0 = -1
meas tran idle_0 find v(xsram.PCH_B) at=20.000n
if (idle_0 > 0.1 * supply) | (idle_0 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_1 = -1
meas tran idle_1 find v(xsram.WPULSE) at=20.000n
if (idle_1 > 0.1 * supply) | (idle_1 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_2 = -1
meas tran idle_2 find v(xsram.RQB) at=20.000n
if (idle_2 > 0.1 * supply) | (idle_2 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_3 = -1
meas tran idle_3 find v(xsram.WL0) at=20.000n
if (idle_3 > 0.1 * supply) | (idle_3 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_4 = -1
meas tran idle_4 find v(xsram.WL1) at=20.000n
if (idle_4 > 0.1 * supply) | (idle_4 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_5 = -1
meas tran idle_5 find v(xsram.WL2) at=20.000n
if (idle_5 > 0.1 * supply) | (idle_5 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_6 = -1
meas tran idle_6 find v(xsram.WL3) at=20.000n
if (idle_6 > 0.1 * supply) | (idle_6 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_7 = -1
meas tran idle_7 find v(xsram.WL4) at=20.000n
if (idle_7 > 0.1 * supply) | (idle_7 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_8 = -1
meas tran idle_8 find v(xsram.WL5) at=20.000n
if (idle_8 > 0.1 * supply) | (idle_8 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_9 = -1
meas tran idle_9 find v(xsram.WL6) at=20.000n
if (idle_9 > 0.1 * supply) | (idle_9 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_10 = -1
meas tran idle_10 find v(xsram.WL7) at=20.000n
if (idle_10 > 0.1 * supply) | (idle_10 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_11 = -1
meas tran idle_11 find v(xsram.WL8) at=20.000n
if (idle_11 > 0.1 * supply) | (idle_11 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_12 = -1
meas tran idle_12 find v(xsram.WL9) at=20.000n
if (idle_12 > 0.1 * supply) | (idle_12 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_13 = -1
meas tran idle_13 find v(xsram.WL10) at=20.000n
if (idle_13 > 0.1 * supply) | (idle_13 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_14 = -1
meas tran idle_14 find v(xsram.WL11) at=20.000n
if (idle_14 > 0.1 * supply) | (idle_14 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_15 = -1
meas tran idle_15 find v(xsram.WL12) at=20.000n
if (idle_15 > 0.1 * supply) | (idle_15 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_16 = -1
meas tran idle_16 find v(xsram.WL13) at=20.000n
if (idle_16 > 0.1 * supply) | (idle_16 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_17 = -1
meas tran idle_17 find v(xsram.WL14) at=20.000n
if (idle_17 > 0.1 * supply) | (idle_17 < -0.5)
  let idle_faults = idle_faults + 1
end
let idle_18 = -1
meas tran idle_18 find v(xsram.WL15) at=20.000n
if (idle_18 > 0.1 * supply) | (idle_18 < -0.5)
  let idle_faults = idle_faults + 1
end
let q_1_b0 = -1
meas tran q_1_b0 find v(Q0) at=42.400n
if (q_1_b0 > 0.3 * supply) | (q_1_b0 < -0.5)
  let errors = errors + 1
end
let q_1_b1 = -1
meas tran q_1_b1 find v(Q1) at=42.400n
if q_1_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b2 = -1
meas tran q_1_b2 find v(Q2) at=42.400n
if (q_1_b2 > 0.3 * supply) | (q_1_b2 < -0.5)
  let errors = errors + 1
end
let q_1_b3 = -1
meas tran q_1_b3 find v(Q3) at=42.400n
if q_1_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b4 = -1
meas tran q_1_b4 find v(Q4) at=42.400n
if q_1_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b5 = -1
meas tran q_1_b5 find v(Q5) at=42.400n
if (q_1_b5 > 0.3 * supply) | (q_1_b5 < -0.5)
  let errors = errors + 1
end
let q_1_b6 = -1
meas tran q_1_b6 find v(Q6) at=42.400n
if q_1_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b7 = -1
meas tran q_1_b7 find v(Q7) at=42.400n
if (q_1_b7 > 0.3 * supply) | (q_1_b7 < -0.5)
  let errors = errors + 1
end
let q_1_b8 = -1
meas tran q_1_b8 find v(Q8) at=42.400n
if (q_1_b8 > 0.3 * supply) | (q_1_b8 < -0.5)
  let errors = errors + 1
end
let q_1_b9 = -1
meas tran q_1_b9 find v(Q9) at=42.400n
if q_1_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b10 = -1
meas tran q_1_b10 find v(Q10) at=42.400n
if (q_1_b10 > 0.3 * supply) | (q_1_b10 < -0.5)
  let errors = errors + 1
end
let q_1_b11 = -1
meas tran q_1_b11 find v(Q11) at=42.400n
if q_1_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b12 = -1
meas tran q_1_b12 find v(Q12) at=42.400n
if q_1_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b13 = -1
meas tran q_1_b13 find v(Q13) at=42.400n
if (q_1_b13 > 0.3 * supply) | (q_1_b13 < -0.5)
  let errors = errors + 1
end
let q_1_b14 = -1
meas tran q_1_b14 find v(Q14) at=42.400n
if q_1_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b15 = -1
meas tran q_1_b15 find v(Q15) at=42.400n
if (q_1_b15 > 0.3 * supply) | (q_1_b15 < -0.5)
  let errors = errors + 1
end
let q_3_b0 = -1
meas tran q_3_b0 find v(Q0) at=52.400n
if q_3_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b1 = -1
meas tran q_3_b1 find v(Q1) at=52.400n
if (q_3_b1 > 0.3 * supply) | (q_3_b1 < -0.5)
  let errors = errors + 1
end
let q_3_b2 = -1
meas tran q_3_b2 find v(Q2) at=52.400n
if q_3_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b3 = -1
meas tran q_3_b3 find v(Q3) at=52.400n
if (q_3_b3 > 0.3 * supply) | (q_3_b3 < -0.5)
  let errors = errors + 1
end
let q_3_b4 = -1
meas tran q_3_b4 find v(Q4) at=52.400n
if (q_3_b4 > 0.3 * supply) | (q_3_b4 < -0.5)
  let errors = errors + 1
end
let q_3_b5 = -1
meas tran q_3_b5 find v(Q5) at=52.400n
if q_3_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b6 = -1
meas tran q_3_b6 find v(Q6) at=52.400n
if (q_3_b6 > 0.3 * supply) | (q_3_b6 < -0.5)
  let errors = errors + 1
end
let q_3_b7 = -1
meas tran q_3_b7 find v(Q7) at=52.400n
if q_3_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b8 = -1
meas tran q_3_b8 find v(Q8) at=52.400n
if q_3_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b9 = -1
meas tran q_3_b9 find v(Q9) at=52.400n
if (q_3_b9 > 0.3 * supply) | (q_3_b9 < -0.5)
  let errors = errors + 1
end
let q_3_b10 = -1
meas tran q_3_b10 find v(Q10) at=52.400n
if q_3_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b11 = -1
meas tran q_3_b11 find v(Q11) at=52.400n
if (q_3_b11 > 0.3 * supply) | (q_3_b11 < -0.5)
  let errors = errors + 1
end
let q_3_b12 = -1
meas tran q_3_b12 find v(Q12) at=52.400n
if (q_3_b12 > 0.3 * supply) | (q_3_b12 < -0.5)
  let errors = errors + 1
end
let q_3_b13 = -1
meas tran q_3_b13 find v(Q13) at=52.400n
if q_3_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b14 = -1
meas tran q_3_b14 find v(Q14) at=52.400n
if (q_3_b14 > 0.3 * supply) | (q_3_b14 < -0.5)
  let errors = errors + 1
end
let q_3_b15 = -1
meas tran q_3_b15 find v(Q15) at=52.400n
if q_3_b15 < 0.7 * supply
  let errors = errors + 1
end
echo "idle_faults = $&idle_faults"
echo "errors = $&errors"
quit 0
.endc
.end
