welltimed-sram read_access: far cell, clock rise to Q, both edges
.include $ROOT/cells/welltimed_sram.spice
.option reltol=1e-3 noopiter

Vdd vdd 0 {vdd}
* pins through 1 kohm, 50 ps edges
Vclk clk_src 0 PWL(0 {0} 2.500n {0} 2.550n {vdd} 5.000n {vdd} 5.050n {0} 7.500n {0} 7.550n {vdd} 10.000n {vdd} 10.050n {0} 12.500n {0} 12.550n {vdd} 15.000n {vdd} 15.050n {0} 17.500n {0} 17.550n {vdd} 20.000n {vdd} 20.050n {0} 22.500n {0} 22.550n {vdd} 25.000n {vdd} 25.050n {0} 27.500n {0} 27.550n {vdd} 30.000n {vdd} 30.050n {0} 32.500n {0} 32.550n {vdd} 35.000n {vdd} 35.050n {0} 37.500n {0} 37.550n {vdd} 40.000n {vdd} 40.050n {0})
Rclk clk_src CLK 1k
Vce ce_src 0 PWL(0 {0} 5.000n {0} 5.050n {vdd} 35.000n {vdd} 35.050n {0})
Rce ce_src CE 1k
Vwe we_src 0 PWL(0 {0})
Rwe we_src WE 1k
Va0 a0_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0})
Ra0 a0_src A0 1k
Va1 a1_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0})
Ra1 a1_src A1 1k
Va2 a2_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0})
Ra2 a2_src A2 1k
Va3 a3_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0})
Ra3 a3_src A3 1k
Vd0 d0_src 0 PWL(0 {0})
Rd0 d0_src D0 1k
Vd1 d1_src 0 PWL(0 {0})
Rd1 d1_src D1 1k
Vd2 d2_src 0 PWL(0 {0})
Rd2 d2_src D2 1k
Vd3 d3_src 0 PWL(0 {0})
Rd3 d3_src D3 1k
Vd4 d4_src 0 PWL(0 {0})
Rd4 d4_src D4 1k
Vd5 d5_src 0 PWL(0 {0})
Rd5 d5_src D5 1k
Vd6 d6_src 0 PWL(0 {0})
Rd6 d6_src D6 1k
Vd7 d7_src 0 PWL(0 {0})
Rd7 d7_src D7 1k
Vd8 d8_src 0 PWL(0 {0})
Rd8 d8_src D8 1k
Vd9 d9_src 0 PWL(0 {0})
Rd9 d9_src D9 1k
Vd10 d10_src 0 PWL(0 {0})
Rd10 d10_src D10 1k
Vd11 d11_src 0 PWL(0 {0})
Rd11 d11_src D11 1k
Vd12 d12_src 0 PWL(0 {0})
Rd12 d12_src D12 1k
Vd13 d13_src 0 PWL(0 {0})
Rd13 d13_src D13 1k
Vd14 d14_src 0 PWL(0 {0})
Rd14 d14_src D14 1k
Vd15 d15_src 0 PWL(0 {0})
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

* defined start: array and latches cleared, replica reset, control idle
.ic v(xsram.xarr.xr0c0_q)=0 v(xsram.xarr.xr0c0_qb)={vdd} v(xsram.xarr.xr0c1_q)=0 v(xsram.xarr.xr0c1_qb)={vdd} v(xsram.xarr.xr0c2_q)=0 v(xsram.xarr.xr0c2_qb)={vdd} v(xsram.xarr.xr0c3_q)=0 v(xsram.xarr.xr0c3_qb)={vdd}
.ic v(xsram.xarr.xr0c4_q)=0 v(xsram.xarr.xr0c4_qb)={vdd} v(xsram.xarr.xr0c5_q)=0 v(xsram.xarr.xr0c5_qb)={vdd} v(xsram.xarr.xr0c6_q)=0 v(xsram.xarr.xr0c6_qb)={vdd} v(xsram.xarr.xr0c7_q)=0 v(xsram.xarr.xr0c7_qb)={vdd}
.ic v(xsram.xarr.xr0c8_q)=0 v(xsram.xarr.xr0c8_qb)={vdd} v(xsram.xarr.xr0c9_q)=0 v(xsram.xarr.xr0c9_qb)={vdd} v(xsram.xarr.xr0c10_q)=0 v(xsram.xarr.xr0c10_qb)={vdd} v(xsram.xarr.xr0c11_q)=0 v(xsram.xarr.xr0c11_qb)={vdd}
.ic v(xsram.xarr.xr0c12_q)=0 v(xsram.xarr.xr0c12_qb)={vdd} v(xsram.xarr.xr0c13_q)=0 v(xsram.xarr.xr0c13_qb)={vdd} v(xsram.xarr.xr0c14_q)=0 v(xsram.xarr.xr0c14_qb)={vdd} v(xsram.xarr.xr0c15_q)=0 v(xsram.xarr.xr0c15_qb)={vdd}
.ic v(xsram.xarr.xr1c0_q)=0 v(xsram.xarr.xr1c0_qb)={vdd} v(xsram.xarr.xr1c1_q)=0 v(xsram.xarr.xr1c1_qb)={vdd} v(xsram.xarr.xr1c2_q)=0 v(xsram.xarr.xr1c2_qb)={vdd} v(xsram.xarr.xr1c3_q)=0 v(xsram.xarr.xr1c3_qb)={vdd}
.ic v(xsram.xarr.xr1c4_q)=0 v(xsram.xarr.xr1c4_qb)={vdd} v(xsram.xarr.xr1c5_q)=0 v(xsram.xarr.xr1c5_qb)={vdd} v(xsram.xarr.xr1c6_q)=0 v(xsram.xarr.xr1c6_qb)={vdd} v(xsram.xarr.xr1c7_q)=0 v(xsram.xarr.xr1c7_qb)={vdd}
.ic v(xsram.xarr.xr1c8_q)=0 v(xsram.xarr.xr1c8_qb)={vdd} v(xsram.xarr.xr1c9_q)=0 v(xsram.xarr.xr1c9_qb)={vdd} v(xsram.xarr.xr1c10_q)=0 v(xsram.xarr.xr1c10_qb)={vdd} v(xsram.xarr.xr1c11_q)=0 v(xsram.xarr.xr1c11_qb)={vdd}
.ic v(xsram.xarr.xr1c12_q)=0 v(xsram.xarr.xr1c12_qb)={vdd} v(xsram.xarr.xr1c13_q)=0 v(xsram.xarr.xr1c13_qb)={vdd} v(xsram.xarr.xr1c14_q)=0 v(xsram.xarr.xr1c14_qb)={vdd} v(xsram.xarr.xr1c15_q)=0 v(xsram.xarr.xr1c15_qb)={vdd}
.ic v(xsram.xarr.xr2c0_q)=0 v(xsram.xarr.xr2c0_qb)={vdd} v(xsram.xarr.xr2c1_q)=0 v(xsram.xarr.xr2c1_qb)={vdd} v(xsram.xarr.xr2c2_q)=0 v(xsram.xarr.xr2c2_qb)={vdd} v(xsram.xarr.xr2c3_q)=0 v(xsram.xarr.xr2c3_qb)={vdd}
.ic v(xsram.xarr.xr2c4_q)=0 v(xsram.xarr.xr2c4_qb)={vdd} v(xsram.xarr.xr2c5_q)=0 v(xsram.xarr.xr2c5_qb)={vdd} v(xsram.xarr.xr2c6_q)=0 v(xsram.xarr.xr2c6_qb)={vdd} v(xsram.xarr.xr2c7_q)=0 v(xsram.xarr.xr2c7_qb)={vdd}
.ic v(xsram.xarr.xr2c8_q)=0 v(xsram.xarr.xr2c8_qb)={vdd} v(xsram.xarr.xr2c9_q)=0 v(xsram.xarr.xr2c9_qb)={vdd} v(xsram.xarr.xr2c10_q)=0 v(xsram.xarr.xr2c10_qb)={vdd} v(xsram.xarr.xr2c11_q)=0 v(xsram.xarr.xr2c11_qb)={vdd}
.ic v(xsram.xarr.xr2c12_q)=0 v(xsram.xarr.xr2c12_qb)={vdd} v(xsram.xarr.xr2c13_q)=0 v(xsram.xarr.xr2c13_qb)={vdd} v(xsram.xarr.xr2c14_q)=0 v(xsram.xarr.xr2c14_qb)={vdd} v(xsram.xarr.xr2c15_q)=0 v(xsram.xarr.xr2c15_qb)={vdd}
.ic v(xsram.xarr.xr3c0_q)=0 v(xsram.xarr.xr3c0_qb)={vdd} v(xsram.xarr.xr3c1_q)=0 v(xsram.xarr.xr3c1_qb)={vdd} v(xsram.xarr.xr3c2_q)=0 v(xsram.xarr.xr3c2_qb)={vdd} v(xsram.xarr.xr3c3_q)=0 v(xsram.xarr.xr3c3_qb)={vdd}
.ic v(xsram.xarr.xr3c4_q)=0 v(xsram.xarr.xr3c4_qb)={vdd} v(xsram.xarr.xr3c5_q)=0 v(xsram.xarr.xr3c5_qb)={vdd} v(xsram.xarr.xr3c6_q)=0 v(xsram.xarr.xr3c6_qb)={vdd} v(xsram.xarr.xr3c7_q)=0 v(xsram.xarr.xr3c7_qb)={vdd}
.ic v(xsram.xarr.xr3c8_q)=0 v(xsram.xarr.xr3c8_qb)={vdd} v(xsram.xarr.xr3c9_q)=0 v(xsram.xarr.xr3c9_qb)={vdd} v(xsram.xarr.xr3c10_q)=0 v(xsram.xarr.xr3c10_qb)={vdd} v(xsram.xarr.xr3c11_q)=0 v(xsram.xarr.xr3c11_qb)={vdd}
.ic v(xsram.xarr.xr3c12_q)=0 v(xsram.xarr.xr3c12_qb)={vdd} v(xsram.xarr.xr3c13_q)=0 v(xsram.xarr.xr3c13_qb)={vdd} v(xsram.xarr.xr3c14_q)=0 v(xsram.xarr.xr3c14_qb)={vdd} v(xsram.xarr.xr3c15_q)=0 v(xsram.xarr.xr3c15_qb)={vdd}
.ic v(xsram.xarr.xr4c0_q)=0 v(xsram.xarr.xr4c0_qb)={vdd} v(xsram.xarr.xr4c1_q)=0 v(xsram.xarr.xr4c1_qb)={vdd} v(xsram.xarr.xr4c2_q)=0 v(xsram.xarr.xr4c2_qb)={vdd} v(xsram.xarr.xr4c3_q)=0 v(xsram.xarr.xr4c3_qb)={vdd}
.ic v(xsram.xarr.xr4c4_q)=0 v(xsram.xarr.xr4c4_qb)={vdd} v(xsram.xarr.xr4c5_q)=0 v(xsram.xarr.xr4c5_qb)={vdd} v(xsram.xarr.xr4c6_q)=0 v(xsram.xarr.xr4c6_qb)={vdd} v(xsram.xarr.xr4c7_q)=0 v(xsram.xarr.xr4c7_qb)={vdd}
.ic v(xsram.xarr.xr4c8_q)=0 v(xsram.xarr.xr4c8_qb)={vdd} v(xsram.xarr.xr4c9_q)=0 v(xsram.xarr.xr4c9_qb)={vdd} v(xsram.xarr.xr4c10_q)=0 v(xsram.xarr.xr4c10_qb)={vdd} v(xsram.xarr.xr4c11_q)=0 v(xsram.xarr.xr4c11_qb)={vdd}
.ic v(xsram.xarr.xr4c12_q)=0 v(xsram.xarr.xr4c12_qb)={vdd} v(xsram.xarr.xr4c13_q)=0 v(xsram.xarr.xr4c13_qb)={vdd} v(xsram.xarr.xr4c14_q)=0 v(xsram.xarr.xr4c14_qb)={vdd} v(xsram.xarr.xr4c15_q)=0 v(xsram.xarr.xr4c15_qb)={vdd}
.ic v(xsram.xarr.xr5c0_q)=0 v(xsram.xarr.xr5c0_qb)={vdd} v(xsram.xarr.xr5c1_q)=0 v(xsram.xarr.xr5c1_qb)={vdd} v(xsram.xarr.xr5c2_q)=0 v(xsram.xarr.xr5c2_qb)={vdd} v(xsram.xarr.xr5c3_q)=0 v(xsram.xarr.xr5c3_qb)={vdd}
.ic v(xsram.xarr.xr5c4_q)=0 v(xsram.xarr.xr5c4_qb)={vdd} v(xsram.xarr.xr5c5_q)=0 v(xsram.xarr.xr5c5_qb)={vdd} v(xsram.xarr.xr5c6_q)=0 v(xsram.xarr.xr5c6_qb)={vdd} v(xsram.xarr.xr5c7_q)=0 v(xsram.xarr.xr5c7_qb)={vdd}
.ic v(xsram.xarr.xr5c8_q)=0 v(xsram.xarr.xr5c8_qb)={vdd} v(xsram.xarr.xr5c9_q)=0 v(xsram.xarr.xr5c9_qb)={vdd} v(xsram.xarr.xr5c10_q)=0 v(xsram.xarr.xr5c10_qb)={vdd} v(xsram.xarr.xr5c11_q)=0 v(xsram.xarr.xr5c11_qb)={vdd}
.ic v(xsram.xarr.xr5c12_q)=0 v(xsram.xarr.xr5c12_qb)={vdd} v(xsram.xarr.xr5c13_q)=0 v(xsram.xarr.xr5c13_qb)={vdd} v(xsram.xarr.xr5c14_q)=0 v(xsram.xarr.xr5c14_qb)={vdd} v(xsram.xarr.xr5c15_q)=0 v(xsram.xarr.xr5c15_qb)={vdd}
.ic v(xsram.xarr.xr6c0_q)=0 v(xsram.xarr.xr6c0_qb)={vdd} v(xsram.xarr.xr6c1_q)=0 v(xsram.xarr.xr6c1_qb)={vdd} v(xsram.xarr.xr6c2_q)=0 v(xsram.xarr.xr6c2_qb)={vdd} v(xsram.xarr.xr6c3_q)=0 v(xsram.xarr.xr6c3_qb)={vdd}
.ic v(xsram.xarr.xr6c4_q)=0 v(xsram.xarr.xr6c4_qb)={vdd} v(xsram.xarr.xr6c5_q)=0 v(xsram.xarr.xr6c5_qb)={vdd} v(xsram.xarr.xr6c6_q)=0 v(xsram.xarr.xr6c6_qb)={vdd} v(xsram.xarr.xr6c7_q)=0 v(xsram.xarr.xr6c7_qb)={vdd}
.ic v(xsram.xarr.xr6c8_q)=0 v(xsram.xarr.xr6c8_qb)={vdd} v(xsram.xarr.xr6c9_q)=0 v(xsram.xarr.xr6c9_qb)={vdd} v(xsram.xarr.xr6c10_q)=0 v(xsram.xarr.xr6c10_qb)={vdd} v(xsram.xarr.xr6c11_q)=0 v(xsram.xarr.xr6c11_qb)={vdd}
.ic v(xsram.xarr.xr6c12_q)=0 v(xsram.xarr.xr6c12_qb)={vdd} v(xsram.xarr.xr6c13_q)=0 v(xsram.xarr.xr6c13_qb)={vdd} v(xsram.xarr.xr6c14_q)=0 v(xsram.xarr.xr6c14_qb)={vdd} v(xsram.xarr.xr6c15_q)=0 v(xsram.xarr.xr6c15_qb)={vdd}
.ic v(xsram.xarr.xr7c0_q)=0 v(xsram.xarr.xr7c0_qb)={vdd} v(xsram.xarr.xr7c1_q)=0 v(xsram.xarr.xr7c1_qb)={vdd} v(xsram.xarr.xr7c2_q)=0 v(xsram.xarr.xr7c2_qb)={vdd} v(xsram.xarr.xr7c3_q)=0 v(xsram.xarr.xr7c3_qb)={vdd}
.ic v(xsram.xarr.xr7c4_q)=0 v(xsram.xarr.xr7c4_qb)={vdd} v(xsram.xarr.xr7c5_q)=0 v(xsram.xarr.xr7c5_qb)={vdd} v(xsram.xarr.xr7c6_q)=0 v(xsram.xarr.xr7c6_qb)={vdd} v(xsram.xarr.xr7c7_q)=0 v(xsram.xarr.xr7c7_qb)={vdd}
.ic v(xsram.xarr.xr7c8_q)=0 v(xsram.xarr.xr7c8_qb)={vdd} v(xsram.xarr.xr7c9_q)=0 v(xsram.xarr.xr7c9_qb)={vdd} v(xsram.xarr.xr7c10_q)=0 v(xsram.xarr.xr7c10_qb)={vdd} v(xsram.xarr.xr7c11_q)=0 v(xsram.xarr.xr7c11_qb)={vdd}
.ic v(xsram.xarr.xr7c12_q)=0 v(xsram.xarr.xr7c12_qb)={vdd} v(xsram.xarr.xr7c13_q)=0 v(xsram.xarr.xr7c13_qb)={vdd} v(xsram.xarr.xr7c14_q)=0 v(xsram.xarr.xr7c14_qb)={vdd} v(xsram.xarr.xr7c15_q)=0 v(xsram.xarr.xr7c15_qb)={vdd}
.ic v(xsram.xarr.xr8c0_q)=0 v(xsram.xarr.xr8c0_qb)={vdd} v(xsram.xarr.xr8c1_q)=0 v(xsram.xarr.xr8c1_qb)={vdd} v(xsram.xarr.xr8c2_q)=0 v(xsram.xarr.xr8c2_qb)={vdd} v(xsram.xarr.xr8c3_q)=0 v(xsram.xarr.xr8c3_qb)={vdd}
.ic v(xsram.xarr.xr8c4_q)=0 v(xsram.xarr.xr8c4_qb)={vdd} v(xsram.xarr.xr8c5_q)=0 v(xsram.xarr.xr8c5_qb)={vdd} v(xsram.xarr.xr8c6_q)=0 v(xsram.xarr.xr8c6_qb)={vdd} v(xsram.xarr.xr8c7_q)=0 v(xsram.xarr.xr8c7_qb)={vdd}
.ic v(xsram.xarr.xr8c8_q)=0 v(xsram.xarr.xr8c8_qb)={vdd} v(xsram.xarr.xr8c9_q)=0 v(xsram.xarr.xr8c9_qb)={vdd} v(xsram.xarr.xr8c10_q)=0 v(xsram.xarr.xr8c10_qb)={vdd} v(xsram.xarr.xr8c11_q)=0 v(xsram.xarr.xr8c11_qb)={vdd}
.ic v(xsram.xarr.xr8c12_q)=0 v(xsram.xarr.xr8c12_qb)={vdd} v(xsram.xarr.xr8c13_q)=0 v(xsram.xarr.xr8c13_qb)={vdd} v(xsram.xarr.xr8c14_q)=0 v(xsram.xarr.xr8c14_qb)={vdd} v(xsram.xarr.xr8c15_q)=0 v(xsram.xarr.xr8c15_qb)={vdd}
.ic v(xsram.xarr.xr9c0_q)=0 v(xsram.xarr.xr9c0_qb)={vdd} v(xsram.xarr.xr9c1_q)=0 v(xsram.xarr.xr9c1_qb)={vdd} v(xsram.xarr.xr9c2_q)=0 v(xsram.xarr.xr9c2_qb)={vdd} v(xsram.xarr.xr9c3_q)=0 v(xsram.xarr.xr9c3_qb)={vdd}
.ic v(xsram.xarr.xr9c4_q)=0 v(xsram.xarr.xr9c4_qb)={vdd} v(xsram.xarr.xr9c5_q)=0 v(xsram.xarr.xr9c5_qb)={vdd} v(xsram.xarr.xr9c6_q)=0 v(xsram.xarr.xr9c6_qb)={vdd} v(xsram.xarr.xr9c7_q)=0 v(xsram.xarr.xr9c7_qb)={vdd}
.ic v(xsram.xarr.xr9c8_q)=0 v(xsram.xarr.xr9c8_qb)={vdd} v(xsram.xarr.xr9c9_q)=0 v(xsram.xarr.xr9c9_qb)={vdd} v(xsram.xarr.xr9c10_q)=0 v(xsram.xarr.xr9c10_qb)={vdd} v(xsram.xarr.xr9c11_q)=0 v(xsram.xarr.xr9c11_qb)={vdd}
.ic v(xsram.xarr.xr9c12_q)=0 v(xsram.xarr.xr9c12_qb)={vdd} v(xsram.xarr.xr9c13_q)=0 v(xsram.xarr.xr9c13_qb)={vdd} v(xsram.xarr.xr9c14_q)=0 v(xsram.xarr.xr9c14_qb)={vdd} v(xsram.xarr.xr9c15_q)=0 v(xsram.xarr.xr9c15_qb)={vdd}
.ic v(xsram.xarr.xr10c0_q)=0 v(xsram.xarr.xr10c0_qb)={vdd} v(xsram.xarr.xr10c1_q)=0 v(xsram.xarr.xr10c1_qb)={vdd} v(xsram.xarr.xr10c2_q)=0 v(xsram.xarr.xr10c2_qb)={vdd} v(xsram.xarr.xr10c3_q)=0 v(xsram.xarr.xr10c3_qb)={vdd}
.ic v(xsram.xarr.xr10c4_q)=0 v(xsram.xarr.xr10c4_qb)={vdd} v(xsram.xarr.xr10c5_q)=0 v(xsram.xarr.xr10c5_qb)={vdd} v(xsram.xarr.xr10c6_q)=0 v(xsram.xarr.xr10c6_qb)={vdd} v(xsram.xarr.xr10c7_q)=0 v(xsram.xarr.xr10c7_qb)={vdd}
.ic v(xsram.xarr.xr10c8_q)=0 v(xsram.xarr.xr10c8_qb)={vdd} v(xsram.xarr.xr10c9_q)=0 v(xsram.xarr.xr10c9_qb)={vdd} v(xsram.xarr.xr10c10_q)=0 v(xsram.xarr.xr10c10_qb)={vdd} v(xsram.xarr.xr10c11_q)=0 v(xsram.xarr.xr10c11_qb)={vdd}
.ic v(xsram.xarr.xr10c12_q)=0 v(xsram.xarr.xr10c12_qb)={vdd} v(xsram.xarr.xr10c13_q)=0 v(xsram.xarr.xr10c13_qb)={vdd} v(xsram.xarr.xr10c14_q)=0 v(xsram.xarr.xr10c14_qb)={vdd} v(xsram.xarr.xr10c15_q)=0 v(xsram.xarr.xr10c15_qb)={vdd}
.ic v(xsram.xarr.xr11c0_q)=0 v(xsram.xarr.xr11c0_qb)={vdd} v(xsram.xarr.xr11c1_q)=0 v(xsram.xarr.xr11c1_qb)={vdd} v(xsram.xarr.xr11c2_q)=0 v(xsram.xarr.xr11c2_qb)={vdd} v(xsram.xarr.xr11c3_q)=0 v(xsram.xarr.xr11c3_qb)={vdd}
.ic v(xsram.xarr.xr11c4_q)=0 v(xsram.xarr.xr11c4_qb)={vdd} v(xsram.xarr.xr11c5_q)=0 v(xsram.xarr.xr11c5_qb)={vdd} v(xsram.xarr.xr11c6_q)=0 v(xsram.xarr.xr11c6_qb)={vdd} v(xsram.xarr.xr11c7_q)=0 v(xsram.xarr.xr11c7_qb)={vdd}
.ic v(xsram.xarr.xr11c8_q)=0 v(xsram.xarr.xr11c8_qb)={vdd} v(xsram.xarr.xr11c9_q)=0 v(xsram.xarr.xr11c9_qb)={vdd} v(xsram.xarr.xr11c10_q)=0 v(xsram.xarr.xr11c10_qb)={vdd} v(xsram.xarr.xr11c11_q)=0 v(xsram.xarr.xr11c11_qb)={vdd}
.ic v(xsram.xarr.xr11c12_q)=0 v(xsram.xarr.xr11c12_qb)={vdd} v(xsram.xarr.xr11c13_q)=0 v(xsram.xarr.xr11c13_qb)={vdd} v(xsram.xarr.xr11c14_q)=0 v(xsram.xarr.xr11c14_qb)={vdd} v(xsram.xarr.xr11c15_q)=0 v(xsram.xarr.xr11c15_qb)={vdd}
.ic v(xsram.xarr.xr12c0_q)=0 v(xsram.xarr.xr12c0_qb)={vdd} v(xsram.xarr.xr12c1_q)=0 v(xsram.xarr.xr12c1_qb)={vdd} v(xsram.xarr.xr12c2_q)=0 v(xsram.xarr.xr12c2_qb)={vdd} v(xsram.xarr.xr12c3_q)=0 v(xsram.xarr.xr12c3_qb)={vdd}
.ic v(xsram.xarr.xr12c4_q)=0 v(xsram.xarr.xr12c4_qb)={vdd} v(xsram.xarr.xr12c5_q)=0 v(xsram.xarr.xr12c5_qb)={vdd} v(xsram.xarr.xr12c6_q)=0 v(xsram.xarr.xr12c6_qb)={vdd} v(xsram.xarr.xr12c7_q)=0 v(xsram.xarr.xr12c7_qb)={vdd}
.ic v(xsram.xarr.xr12c8_q)=0 v(xsram.xarr.xr12c8_qb)={vdd} v(xsram.xarr.xr12c9_q)=0 v(xsram.xarr.xr12c9_qb)={vdd} v(xsram.xarr.xr12c10_q)=0 v(xsram.xarr.xr12c10_qb)={vdd} v(xsram.xarr.xr12c11_q)=0 v(xsram.xarr.xr12c11_qb)={vdd}
.ic v(xsram.xarr.xr12c12_q)=0 v(xsram.xarr.xr12c12_qb)={vdd} v(xsram.xarr.xr12c13_q)=0 v(xsram.xarr.xr12c13_qb)={vdd} v(xsram.xarr.xr12c14_q)=0 v(xsram.xarr.xr12c14_qb)={vdd} v(xsram.xarr.xr12c15_q)=0 v(xsram.xarr.xr12c15_qb)={vdd}
.ic v(xsram.xarr.xr13c0_q)=0 v(xsram.xarr.xr13c0_qb)={vdd} v(xsram.xarr.xr13c1_q)=0 v(xsram.xarr.xr13c1_qb)={vdd} v(xsram.xarr.xr13c2_q)=0 v(xsram.xarr.xr13c2_qb)={vdd} v(xsram.xarr.xr13c3_q)=0 v(xsram.xarr.xr13c3_qb)={vdd}
.ic v(xsram.xarr.xr13c4_q)=0 v(xsram.xarr.xr13c4_qb)={vdd} v(xsram.xarr.xr13c5_q)=0 v(xsram.xarr.xr13c5_qb)={vdd} v(xsram.xarr.xr13c6_q)=0 v(xsram.xarr.xr13c6_qb)={vdd} v(xsram.xarr.xr13c7_q)=0 v(xsram.xarr.xr13c7_qb)={vdd}
.ic v(xsram.xarr.xr13c8_q)=0 v(xsram.xarr.xr13c8_qb)={vdd} v(xsram.xarr.xr13c9_q)=0 v(xsram.xarr.xr13c9_qb)={vdd} v(xsram.xarr.xr13c10_q)=0 v(xsram.xarr.xr13c10_qb)={vdd} v(xsram.xarr.xr13c11_q)=0 v(xsram.xarr.xr13c11_qb)={vdd}
.ic v(xsram.xarr.xr13c12_q)=0 v(xsram.xarr.xr13c12_qb)={vdd} v(xsram.xarr.xr13c13_q)=0 v(xsram.xarr.xr13c13_qb)={vdd} v(xsram.xarr.xr13c14_q)=0 v(xsram.xarr.xr13c14_qb)={vdd} v(xsram.xarr.xr13c15_q)=0 v(xsram.xarr.xr13c15_qb)={vdd}
.ic v(xsram.xarr.xr14c0_q)=0 v(xsram.xarr.xr14c0_qb)={vdd} v(xsram.xarr.xr14c1_q)=0 v(xsram.xarr.xr14c1_qb)={vdd} v(xsram.xarr.xr14c2_q)=0 v(xsram.xarr.xr14c2_qb)={vdd} v(xsram.xarr.xr14c3_q)=0 v(xsram.xarr.xr14c3_qb)={vdd}
.ic v(xsram.xarr.xr14c4_q)=0 v(xsram.xarr.xr14c4_qb)={vdd} v(xsram.xarr.xr14c5_q)=0 v(xsram.xarr.xr14c5_qb)={vdd} v(xsram.xarr.xr14c6_q)=0 v(xsram.xarr.xr14c6_qb)={vdd} v(xsram.xarr.xr14c7_q)=0 v(xsram.xarr.xr14c7_qb)={vdd}
.ic v(xsram.xarr.xr14c8_q)=0 v(xsram.xarr.xr14c8_qb)={vdd} v(xsram.xarr.xr14c9_q)=0 v(xsram.xarr.xr14c9_qb)={vdd} v(xsram.xarr.xr14c10_q)=0 v(xsram.xarr.xr14c10_qb)={vdd} v(xsram.xarr.xr14c11_q)=0 v(xsram.xarr.xr14c11_qb)={vdd}
.ic v(xsram.xarr.xr14c12_q)=0 v(xsram.xarr.xr14c12_qb)={vdd} v(xsram.xarr.xr14c13_q)=0 v(xsram.xarr.xr14c13_qb)={vdd} v(xsram.xarr.xr14c14_q)=0 v(xsram.xarr.xr14c14_qb)={vdd} v(xsram.xarr.xr14c15_q)=0 v(xsram.xarr.xr14c15_qb)={vdd}
.ic v(xsram.xarr.xr15c0_q)={vdd} v(xsram.xarr.xr15c0_qb)=0 v(xsram.xarr.xr15c1_q)={vdd} v(xsram.xarr.xr15c1_qb)=0 v(xsram.xarr.xr15c2_q)={vdd} v(xsram.xarr.xr15c2_qb)=0 v(xsram.xarr.xr15c3_q)={vdd} v(xsram.xarr.xr15c3_qb)=0
.ic v(xsram.xarr.xr15c4_q)={vdd} v(xsram.xarr.xr15c4_qb)=0 v(xsram.xarr.xr15c5_q)={vdd} v(xsram.xarr.xr15c5_qb)=0 v(xsram.xarr.xr15c6_q)={vdd} v(xsram.xarr.xr15c6_qb)=0 v(xsram.xarr.xr15c7_q)={vdd} v(xsram.xarr.xr15c7_qb)=0
.ic v(xsram.xarr.xr15c8_q)={vdd} v(xsram.xarr.xr15c8_qb)=0 v(xsram.xarr.xr15c9_q)={vdd} v(xsram.xarr.xr15c9_qb)=0 v(xsram.xarr.xr15c10_q)={vdd} v(xsram.xarr.xr15c10_qb)=0 v(xsram.xarr.xr15c11_q)={vdd} v(xsram.xarr.xr15c11_qb)=0
.ic v(xsram.xarr.xr15c12_q)={vdd} v(xsram.xarr.xr15c12_qb)=0 v(xsram.xarr.xr15c13_q)={vdd} v(xsram.xarr.xr15c13_qb)=0 v(xsram.xarr.xr15c14_q)={vdd} v(xsram.xarr.xr15c14_qb)=0 v(xsram.xarr.xr15c15_q)={vdd} v(xsram.xarr.xr15c15_qb)=0
.ic v(xsram.xcol.xsa0_hold)=0 v(xsram.xcol.xsa0_hold_b)={vdd}
.ic v(xsram.xcol.xsa1_hold)=0 v(xsram.xcol.xsa1_hold_b)={vdd}
.ic v(xsram.xcol.xsa2_hold)=0 v(xsram.xcol.xsa2_hold_b)={vdd}
.ic v(xsram.xcol.xsa3_hold)=0 v(xsram.xcol.xsa3_hold_b)={vdd}
.ic v(xsram.xcol.xsa4_hold)=0 v(xsram.xcol.xsa4_hold_b)={vdd}
.ic v(xsram.xcol.xsa5_hold)=0 v(xsram.xcol.xsa5_hold_b)={vdd}
.ic v(xsram.xcol.xsa6_hold)=0 v(xsram.xcol.xsa6_hold_b)={vdd}
.ic v(xsram.xcol.xsa7_hold)=0 v(xsram.xcol.xsa7_hold_b)={vdd}
.ic v(xsram.xcol.xsa8_hold)=0 v(xsram.xcol.xsa8_hold_b)={vdd}
.ic v(xsram.xcol.xsa9_hold)=0 v(xsram.xcol.xsa9_hold_b)={vdd}
.ic v(xsram.xcol.xsa10_hold)=0 v(xsram.xcol.xsa10_hold_b)={vdd}
.ic v(xsram.xcol.xsa11_hold)=0 v(xsram.xcol.xsa11_hold_b)={vdd}
.ic v(xsram.xcol.xsa12_hold)=0 v(xsram.xcol.xsa12_hold_b)={vdd}
.ic v(xsram.xcol.xsa13_hold)=0 v(xsram.xcol.xsa13_hold_b)={vdd}
.ic v(xsram.xcol.xsa14_hold)=0 v(xsram.xcol.xsa14_hold_b)={vdd}
.ic v(xsram.xcol.xsa15_hold)=0 v(xsram.xcol.xsa15_hold_b)={vdd}
.ic v(xsram.xrce.s)={vdd}
.ic v(xsram.xrwe.s)={vdd}
.ic v(xsram.xra0.s)={vdd}
.ic v(xsram.xra1.s)={vdd}
.ic v(xsram.xra2.s)={vdd}
.ic v(xsram.xra3.s)={vdd}
.ic v(xsram.xrd0.s)={vdd}
.ic v(xsram.xrd1.s)={vdd}
.ic v(xsram.xrd2.s)={vdd}
.ic v(xsram.xrd3.s)={vdd}
.ic v(xsram.xrd4.s)={vdd}
.ic v(xsram.xrd5.s)={vdd}
.ic v(xsram.xrd6.s)={vdd}
.ic v(xsram.xrd7.s)={vdd}
.ic v(xsram.xrd8.s)={vdd}
.ic v(xsram.xrd9.s)={vdd}
.ic v(xsram.xrd10.s)={vdd}
.ic v(xsram.xrd11.s)={vdd}
.ic v(xsram.xrd12.s)={vdd}
.ic v(xsram.xrd13.s)={vdd}
.ic v(xsram.xrd14.s)={vdd}
.ic v(xsram.xrd15.s)={vdd}
.ic v(xsram.xctl.xtq.s)={vdd}
.ic v(xsram.RQ)={vdd} v(xsram.RQB)=0
.ic v(xsram.xctl.act)=0 v(xsram.xctl.act_b)={vdd}
.ic v(xsram.xwpg.wpulse_b)={vdd} v(xsram.xwpg.pulse_int)=0

Xsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE vdd 0 welltimed_sram

.control
option num_threads=1
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(CLK) v(vdd)
tran 0.05n 37.500n 0 0.5n
let supply = v(vdd)[0]
let errors = 0
let q_0_b0 = -1
meas tran q_0_b0 find v(Q0) at=12.400n
if (q_0_b0 > 0.3 * supply) | (q_0_b0 < -0.5)
  let errors = errors + 1
end
let q_0_b1 = -1
meas tran q_0_b1 find v(Q1) at=12.400n
if (q_0_b1 > 0.3 * supply) | (q_0_b1 < -0.5)
  let errors = errors + 1
end
let q_0_b2 = -1
meas tran q_0_b2 find v(Q2) at=12.400n
if (q_0_b2 > 0.3 * supply) | (q_0_b2 < -0.5)
  let errors = errors + 1
end
let q_0_b3 = -1
meas tran q_0_b3 find v(Q3) at=12.400n
if (q_0_b3 > 0.3 * supply) | (q_0_b3 < -0.5)
  let errors = errors + 1
end
let q_0_b4 = -1
meas tran q_0_b4 find v(Q4) at=12.400n
if (q_0_b4 > 0.3 * supply) | (q_0_b4 < -0.5)
  let errors = errors + 1
end
let q_0_b5 = -1
meas tran q_0_b5 find v(Q5) at=12.400n
if (q_0_b5 > 0.3 * supply) | (q_0_b5 < -0.5)
  let errors = errors + 1
end
let q_0_b6 = -1
meas tran q_0_b6 find v(Q6) at=12.400n
if (q_0_b6 > 0.3 * supply) | (q_0_b6 < -0.5)
  let errors = errors + 1
end
let q_0_b7 = -1
meas tran q_0_b7 find v(Q7) at=12.400n
if (q_0_b7 > 0.3 * supply) | (q_0_b7 < -0.5)
  let errors = errors + 1
end
let q_0_b8 = -1
meas tran q_0_b8 find v(Q8) at=12.400n
if (q_0_b8 > 0.3 * supply) | (q_0_b8 < -0.5)
  let errors = errors + 1
end
let q_0_b9 = -1
meas tran q_0_b9 find v(Q9) at=12.400n
if (q_0_b9 > 0.3 * supply) | (q_0_b9 < -0.5)
  let errors = errors + 1
end
let q_0_b10 = -1
meas tran q_0_b10 find v(Q10) at=12.400n
if (q_0_b10 > 0.3 * supply) | (q_0_b10 < -0.5)
  let errors = errors + 1
end
let q_0_b11 = -1
meas tran q_0_b11 find v(Q11) at=12.400n
if (q_0_b11 > 0.3 * supply) | (q_0_b11 < -0.5)
  let errors = errors + 1
end
let q_0_b12 = -1
meas tran q_0_b12 find v(Q12) at=12.400n
if (q_0_b12 > 0.3 * supply) | (q_0_b12 < -0.5)
  let errors = errors + 1
end
let q_0_b13 = -1
meas tran q_0_b13 find v(Q13) at=12.400n
if (q_0_b13 > 0.3 * supply) | (q_0_b13 < -0.5)
  let errors = errors + 1
end
let q_0_b14 = -1
meas tran q_0_b14 find v(Q14) at=12.400n
if (q_0_b14 > 0.3 * supply) | (q_0_b14 < -0.5)
  let errors = errors + 1
end
let q_0_b15 = -1
meas tran q_0_b15 find v(Q15) at=12.400n
if (q_0_b15 > 0.3 * supply) | (q_0_b15 < -0.5)
  let errors = errors + 1
end
let q_1_b0 = -1
meas tran q_1_b0 find v(Q0) at=17.400n
if q_1_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b1 = -1
meas tran q_1_b1 find v(Q1) at=17.400n
if q_1_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b2 = -1
meas tran q_1_b2 find v(Q2) at=17.400n
if q_1_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b3 = -1
meas tran q_1_b3 find v(Q3) at=17.400n
if q_1_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b4 = -1
meas tran q_1_b4 find v(Q4) at=17.400n
if q_1_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b5 = -1
meas tran q_1_b5 find v(Q5) at=17.400n
if q_1_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b6 = -1
meas tran q_1_b6 find v(Q6) at=17.400n
if q_1_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b7 = -1
meas tran q_1_b7 find v(Q7) at=17.400n
if q_1_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b8 = -1
meas tran q_1_b8 find v(Q8) at=17.400n
if q_1_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b9 = -1
meas tran q_1_b9 find v(Q9) at=17.400n
if q_1_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b10 = -1
meas tran q_1_b10 find v(Q10) at=17.400n
if q_1_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b11 = -1
meas tran q_1_b11 find v(Q11) at=17.400n
if q_1_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b12 = -1
meas tran q_1_b12 find v(Q12) at=17.400n
if q_1_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b13 = -1
meas tran q_1_b13 find v(Q13) at=17.400n
if q_1_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b14 = -1
meas tran q_1_b14 find v(Q14) at=17.400n
if q_1_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b15 = -1
meas tran q_1_b15 find v(Q15) at=17.400n
if q_1_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_2_b0 = -1
meas tran q_2_b0 find v(Q0) at=22.400n
if (q_2_b0 > 0.3 * supply) | (q_2_b0 < -0.5)
  let errors = errors + 1
end
let q_2_b1 = -1
meas tran q_2_b1 find v(Q1) at=22.400n
if (q_2_b1 > 0.3 * supply) | (q_2_b1 < -0.5)
  let errors = errors + 1
end
let q_2_b2 = -1
meas tran q_2_b2 find v(Q2) at=22.400n
if (q_2_b2 > 0.3 * supply) | (q_2_b2 < -0.5)
  let errors = errors + 1
end
let q_2_b3 = -1
meas tran q_2_b3 find v(Q3) at=22.400n
if (q_2_b3 > 0.3 * supply) | (q_2_b3 < -0.5)
  let errors = errors + 1
end
let q_2_b4 = -1
meas tran q_2_b4 find v(Q4) at=22.400n
if (q_2_b4 > 0.3 * supply) | (q_2_b4 < -0.5)
  let errors = errors + 1
end
let q_2_b5 = -1
meas tran q_2_b5 find v(Q5) at=22.400n
if (q_2_b5 > 0.3 * supply) | (q_2_b5 < -0.5)
  let errors = errors + 1
end
let q_2_b6 = -1
meas tran q_2_b6 find v(Q6) at=22.400n
if (q_2_b6 > 0.3 * supply) | (q_2_b6 < -0.5)
  let errors = errors + 1
end
let q_2_b7 = -1
meas tran q_2_b7 find v(Q7) at=22.400n
if (q_2_b7 > 0.3 * supply) | (q_2_b7 < -0.5)
  let errors = errors + 1
end
let q_2_b8 = -1
meas tran q_2_b8 find v(Q8) at=22.400n
if (q_2_b8 > 0.3 * supply) | (q_2_b8 < -0.5)
  let errors = errors + 1
end
let q_2_b9 = -1
meas tran q_2_b9 find v(Q9) at=22.400n
if (q_2_b9 > 0.3 * supply) | (q_2_b9 < -0.5)
  let errors = errors + 1
end
let q_2_b10 = -1
meas tran q_2_b10 find v(Q10) at=22.400n
if (q_2_b10 > 0.3 * supply) | (q_2_b10 < -0.5)
  let errors = errors + 1
end
let q_2_b11 = -1
meas tran q_2_b11 find v(Q11) at=22.400n
if (q_2_b11 > 0.3 * supply) | (q_2_b11 < -0.5)
  let errors = errors + 1
end
let q_2_b12 = -1
meas tran q_2_b12 find v(Q12) at=22.400n
if (q_2_b12 > 0.3 * supply) | (q_2_b12 < -0.5)
  let errors = errors + 1
end
let q_2_b13 = -1
meas tran q_2_b13 find v(Q13) at=22.400n
if (q_2_b13 > 0.3 * supply) | (q_2_b13 < -0.5)
  let errors = errors + 1
end
let q_2_b14 = -1
meas tran q_2_b14 find v(Q14) at=22.400n
if (q_2_b14 > 0.3 * supply) | (q_2_b14 < -0.5)
  let errors = errors + 1
end
let q_2_b15 = -1
meas tran q_2_b15 find v(Q15) at=22.400n
if (q_2_b15 > 0.3 * supply) | (q_2_b15 < -0.5)
  let errors = errors + 1
end
let q_3_b0 = -1
meas tran q_3_b0 find v(Q0) at=27.400n
if (q_3_b0 > 0.3 * supply) | (q_3_b0 < -0.5)
  let errors = errors + 1
end
let q_3_b1 = -1
meas tran q_3_b1 find v(Q1) at=27.400n
if (q_3_b1 > 0.3 * supply) | (q_3_b1 < -0.5)
  let errors = errors + 1
end
let q_3_b2 = -1
meas tran q_3_b2 find v(Q2) at=27.400n
if (q_3_b2 > 0.3 * supply) | (q_3_b2 < -0.5)
  let errors = errors + 1
end
let q_3_b3 = -1
meas tran q_3_b3 find v(Q3) at=27.400n
if (q_3_b3 > 0.3 * supply) | (q_3_b3 < -0.5)
  let errors = errors + 1
end
let q_3_b4 = -1
meas tran q_3_b4 find v(Q4) at=27.400n
if (q_3_b4 > 0.3 * supply) | (q_3_b4 < -0.5)
  let errors = errors + 1
end
let q_3_b5 = -1
meas tran q_3_b5 find v(Q5) at=27.400n
if (q_3_b5 > 0.3 * supply) | (q_3_b5 < -0.5)
  let errors = errors + 1
end
let q_3_b6 = -1
meas tran q_3_b6 find v(Q6) at=27.400n
if (q_3_b6 > 0.3 * supply) | (q_3_b6 < -0.5)
  let errors = errors + 1
end
let q_3_b7 = -1
meas tran q_3_b7 find v(Q7) at=27.400n
if (q_3_b7 > 0.3 * supply) | (q_3_b7 < -0.5)
  let errors = errors + 1
end
let q_3_b8 = -1
meas tran q_3_b8 find v(Q8) at=27.400n
if (q_3_b8 > 0.3 * supply) | (q_3_b8 < -0.5)
  let errors = errors + 1
end
let q_3_b9 = -1
meas tran q_3_b9 find v(Q9) at=27.400n
if (q_3_b9 > 0.3 * supply) | (q_3_b9 < -0.5)
  let errors = errors + 1
end
let q_3_b10 = -1
meas tran q_3_b10 find v(Q10) at=27.400n
if (q_3_b10 > 0.3 * supply) | (q_3_b10 < -0.5)
  let errors = errors + 1
end
let q_3_b11 = -1
meas tran q_3_b11 find v(Q11) at=27.400n
if (q_3_b11 > 0.3 * supply) | (q_3_b11 < -0.5)
  let errors = errors + 1
end
let q_3_b12 = -1
meas tran q_3_b12 find v(Q12) at=27.400n
if (q_3_b12 > 0.3 * supply) | (q_3_b12 < -0.5)
  let errors = errors + 1
end
let q_3_b13 = -1
meas tran q_3_b13 find v(Q13) at=27.400n
if (q_3_b13 > 0.3 * supply) | (q_3_b13 < -0.5)
  let errors = errors + 1
end
let q_3_b14 = -1
meas tran q_3_b14 find v(Q14) at=27.400n
if (q_3_b14 > 0.3 * supply) | (q_3_b14 < -0.5)
  let errors = errors + 1
end
let q_3_b15 = -1
meas tran q_3_b15 find v(Q15) at=27.400n
if (q_3_b15 > 0.3 * supply) | (q_3_b15 < -0.5)
  let errors = errors + 1
end
let q_4_b0 = -1
meas tran q_4_b0 find v(Q0) at=32.400n
if q_4_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b1 = -1
meas tran q_4_b1 find v(Q1) at=32.400n
if q_4_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b2 = -1
meas tran q_4_b2 find v(Q2) at=32.400n
if q_4_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b3 = -1
meas tran q_4_b3 find v(Q3) at=32.400n
if q_4_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b4 = -1
meas tran q_4_b4 find v(Q4) at=32.400n
if q_4_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b5 = -1
meas tran q_4_b5 find v(Q5) at=32.400n
if q_4_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b6 = -1
meas tran q_4_b6 find v(Q6) at=32.400n
if q_4_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b7 = -1
meas tran q_4_b7 find v(Q7) at=32.400n
if q_4_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b8 = -1
meas tran q_4_b8 find v(Q8) at=32.400n
if q_4_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b9 = -1
meas tran q_4_b9 find v(Q9) at=32.400n
if q_4_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b10 = -1
meas tran q_4_b10 find v(Q10) at=32.400n
if q_4_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b11 = -1
meas tran q_4_b11 find v(Q11) at=32.400n
if q_4_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b12 = -1
meas tran q_4_b12 find v(Q12) at=32.400n
if q_4_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b13 = -1
meas tran q_4_b13 find v(Q13) at=32.400n
if q_4_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b14 = -1
meas tran q_4_b14 find v(Q14) at=32.400n
if q_4_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_4_b15 = -1
meas tran q_4_b15 find v(Q15) at=32.400n
if q_4_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b0 = -1
meas tran q_5_b0 find v(Q0) at=37.400n
if (q_5_b0 > 0.3 * supply) | (q_5_b0 < -0.5)
  let errors = errors + 1
end
let q_5_b1 = -1
meas tran q_5_b1 find v(Q1) at=37.400n
if (q_5_b1 > 0.3 * supply) | (q_5_b1 < -0.5)
  let errors = errors + 1
end
let q_5_b2 = -1
meas tran q_5_b2 find v(Q2) at=37.400n
if (q_5_b2 > 0.3 * supply) | (q_5_b2 < -0.5)
  let errors = errors + 1
end
let q_5_b3 = -1
meas tran q_5_b3 find v(Q3) at=37.400n
if (q_5_b3 > 0.3 * supply) | (q_5_b3 < -0.5)
  let errors = errors + 1
end
let q_5_b4 = -1
meas tran q_5_b4 find v(Q4) at=37.400n
if (q_5_b4 > 0.3 * supply) | (q_5_b4 < -0.5)
  let errors = errors + 1
end
let q_5_b5 = -1
meas tran q_5_b5 find v(Q5) at=37.400n
if (q_5_b5 > 0.3 * supply) | (q_5_b5 < -0.5)
  let errors = errors + 1
end
let q_5_b6 = -1
meas tran q_5_b6 find v(Q6) at=37.400n
if (q_5_b6 > 0.3 * supply) | (q_5_b6 < -0.5)
  let errors = errors + 1
end
let q_5_b7 = -1
meas tran q_5_b7 find v(Q7) at=37.400n
if (q_5_b7 > 0.3 * supply) | (q_5_b7 < -0.5)
  let errors = errors + 1
end
let q_5_b8 = -1
meas tran q_5_b8 find v(Q8) at=37.400n
if (q_5_b8 > 0.3 * supply) | (q_5_b8 < -0.5)
  let errors = errors + 1
end
let q_5_b9 = -1
meas tran q_5_b9 find v(Q9) at=37.400n
if (q_5_b9 > 0.3 * supply) | (q_5_b9 < -0.5)
  let errors = errors + 1
end
let q_5_b10 = -1
meas tran q_5_b10 find v(Q10) at=37.400n
if (q_5_b10 > 0.3 * supply) | (q_5_b10 < -0.5)
  let errors = errors + 1
end
let q_5_b11 = -1
meas tran q_5_b11 find v(Q11) at=37.400n
if (q_5_b11 > 0.3 * supply) | (q_5_b11 < -0.5)
  let errors = errors + 1
end
let q_5_b12 = -1
meas tran q_5_b12 find v(Q12) at=37.400n
if (q_5_b12 > 0.3 * supply) | (q_5_b12 < -0.5)
  let errors = errors + 1
end
let q_5_b13 = -1
meas tran q_5_b13 find v(Q13) at=37.400n
if (q_5_b13 > 0.3 * supply) | (q_5_b13 < -0.5)
  let errors = errors + 1
end
let q_5_b14 = -1
meas tran q_5_b14 find v(Q14) at=37.400n
if (q_5_b14 > 0.3 * supply) | (q_5_b14 < -0.5)
  let errors = errors + 1
end
let q_5_b15 = -1
meas tran q_5_b15 find v(Q15) at=37.400n
if (q_5_b15 > 0.3 * supply) | (q_5_b15 < -0.5)
  let errors = errors + 1
end
let access = 0
let clk_1_0 = -1
let q_1_0_at = -1
meas tran clk_1_0 when v(CLK)=0.5*supply rise=1 from=12.300n
meas tran q_1_0_at when v(Q0)=0.5*supply rise=1 from=12.300n
if (clk_1_0 < 0) | (q_1_0_at < 0)
  let access = 99
else
  let delay = (q_1_0_at - clk_1_0) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_1_15 = -1
let q_1_15_at = -1
meas tran clk_1_15 when v(CLK)=0.5*supply rise=1 from=12.300n
meas tran q_1_15_at when v(Q15)=0.5*supply rise=1 from=12.300n
if (clk_1_15 < 0) | (q_1_15_at < 0)
  let access = 99
else
  let delay = (q_1_15_at - clk_1_15) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_2_0 = -1
let q_2_0_at = -1
meas tran clk_2_0 when v(CLK)=0.5*supply rise=1 from=17.300n
meas tran q_2_0_at when v(Q0)=0.5*supply fall=1 from=17.300n
if (clk_2_0 < 0) | (q_2_0_at < 0)
  let access = 99
else
  let delay = (q_2_0_at - clk_2_0) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_2_15 = -1
let q_2_15_at = -1
meas tran clk_2_15 when v(CLK)=0.5*supply rise=1 from=17.300n
meas tran q_2_15_at when v(Q15)=0.5*supply fall=1 from=17.300n
if (clk_2_15 < 0) | (q_2_15_at < 0)
  let access = 99
else
  let delay = (q_2_15_at - clk_2_15) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_4_0 = -1
let q_4_0_at = -1
meas tran clk_4_0 when v(CLK)=0.5*supply rise=1 from=27.300n
meas tran q_4_0_at when v(Q0)=0.5*supply rise=1 from=27.300n
if (clk_4_0 < 0) | (q_4_0_at < 0)
  let access = 99
else
  let delay = (q_4_0_at - clk_4_0) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_4_15 = -1
let q_4_15_at = -1
meas tran clk_4_15 when v(CLK)=0.5*supply rise=1 from=27.300n
meas tran q_4_15_at when v(Q15)=0.5*supply rise=1 from=27.300n
if (clk_4_15 < 0) | (q_4_15_at < 0)
  let access = 99
else
  let delay = (q_4_15_at - clk_4_15) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_5_0 = -1
let q_5_0_at = -1
meas tran clk_5_0 when v(CLK)=0.5*supply rise=1 from=32.300n
meas tran q_5_0_at when v(Q0)=0.5*supply fall=1 from=32.300n
if (clk_5_0 < 0) | (q_5_0_at < 0)
  let access = 99
else
  let delay = (q_5_0_at - clk_5_0) * 1e9
  if delay > access
    let access = delay
  end
end
let clk_5_15 = -1
let q_5_15_at = -1
meas tran clk_5_15 when v(CLK)=0.5*supply rise=1 from=32.300n
meas tran q_5_15_at when v(Q15)=0.5*supply fall=1 from=32.300n
if (clk_5_15 < 0) | (q_5_15_at < 0)
  let access = 99
else
  let delay = (q_5_15_at - clk_5_15) * 1e9
  if delay > access
    let access = delay
  end
end
if errors > 0
  let access = 99
end
echo "errors = $&errors"
echo "access_ns = $&access"
quit 0
.endc
.end
