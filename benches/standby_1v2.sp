welltimed-sram standby_1v2: supply current with the clock stopped, from a transient
.include $ROOT/cells/welltimed_sram.spice
.option reltol=1e-3 noopiter

Vdd vdd 0 {vdd}
* pins through 1 kohm, 50 ps edges
Vclk clk_src 0 PWL(0 {0} 2.500n {0} 2.550n {vdd} 5.000n {vdd} 5.050n {0} 7.500n {0} 7.550n {vdd} 10.000n {vdd} 10.050n {0} 12.500n {0} 12.550n {vdd} 15.000n {vdd} 15.050n {0})
Rclk clk_src CLK 1k
Vce ce_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rce ce_src CE 1k
Vwe we_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rwe we_src WE 1k
Va0 a0_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Ra0 a0_src A0 1k
Va1 a1_src 0 PWL(0 {0})
Ra1 a1_src A1 1k
Va2 a2_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Ra2 a2_src A2 1k
Va3 a3_src 0 PWL(0 {0})
Ra3 a3_src A3 1k
Vd0 d0_src 0 PWL(0 {0})
Rd0 d0_src D0 1k
Vd1 d1_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd1 d1_src D1 1k
Vd2 d2_src 0 PWL(0 {0})
Rd2 d2_src D2 1k
Vd3 d3_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd3 d3_src D3 1k
Vd4 d4_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd4 d4_src D4 1k
Vd5 d5_src 0 PWL(0 {0})
Rd5 d5_src D5 1k
Vd6 d6_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd6 d6_src D6 1k
Vd7 d7_src 0 PWL(0 {0})
Rd7 d7_src D7 1k
Vd8 d8_src 0 PWL(0 {0})
Rd8 d8_src D8 1k
Vd9 d9_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd9 d9_src D9 1k
Vd10 d10_src 0 PWL(0 {0})
Rd10 d10_src D10 1k
Vd11 d11_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd11 d11_src D11 1k
Vd12 d12_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
Rd12 d12_src D12 1k
Vd13 d13_src 0 PWL(0 {0})
Rd13 d13_src D13 1k
Vd14 d14_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0})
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
.ic v(xsram.xarr.xr0c0.q)=0 v(xsram.xarr.xr0c0.qb)={vdd} v(xsram.xarr.xr0c1.q)=0 v(xsram.xarr.xr0c1.qb)={vdd} v(xsram.xarr.xr0c2.q)=0 v(xsram.xarr.xr0c2.qb)={vdd} v(xsram.xarr.xr0c3.q)=0 v(xsram.xarr.xr0c3.qb)={vdd}
.ic v(xsram.xarr.xr0c4.q)=0 v(xsram.xarr.xr0c4.qb)={vdd} v(xsram.xarr.xr0c5.q)=0 v(xsram.xarr.xr0c5.qb)={vdd} v(xsram.xarr.xr0c6.q)=0 v(xsram.xarr.xr0c6.qb)={vdd} v(xsram.xarr.xr0c7.q)=0 v(xsram.xarr.xr0c7.qb)={vdd}
.ic v(xsram.xarr.xr0c8.q)=0 v(xsram.xarr.xr0c8.qb)={vdd} v(xsram.xarr.xr0c9.q)=0 v(xsram.xarr.xr0c9.qb)={vdd} v(xsram.xarr.xr0c10.q)=0 v(xsram.xarr.xr0c10.qb)={vdd} v(xsram.xarr.xr0c11.q)=0 v(xsram.xarr.xr0c11.qb)={vdd}
.ic v(xsram.xarr.xr0c12.q)=0 v(xsram.xarr.xr0c12.qb)={vdd} v(xsram.xarr.xr0c13.q)=0 v(xsram.xarr.xr0c13.qb)={vdd} v(xsram.xarr.xr0c14.q)=0 v(xsram.xarr.xr0c14.qb)={vdd} v(xsram.xarr.xr0c15.q)=0 v(xsram.xarr.xr0c15.qb)={vdd}
.ic v(xsram.xarr.xr1c0.q)=0 v(xsram.xarr.xr1c0.qb)={vdd} v(xsram.xarr.xr1c1.q)=0 v(xsram.xarr.xr1c1.qb)={vdd} v(xsram.xarr.xr1c2.q)=0 v(xsram.xarr.xr1c2.qb)={vdd} v(xsram.xarr.xr1c3.q)=0 v(xsram.xarr.xr1c3.qb)={vdd}
.ic v(xsram.xarr.xr1c4.q)=0 v(xsram.xarr.xr1c4.qb)={vdd} v(xsram.xarr.xr1c5.q)=0 v(xsram.xarr.xr1c5.qb)={vdd} v(xsram.xarr.xr1c6.q)=0 v(xsram.xarr.xr1c6.qb)={vdd} v(xsram.xarr.xr1c7.q)=0 v(xsram.xarr.xr1c7.qb)={vdd}
.ic v(xsram.xarr.xr1c8.q)=0 v(xsram.xarr.xr1c8.qb)={vdd} v(xsram.xarr.xr1c9.q)=0 v(xsram.xarr.xr1c9.qb)={vdd} v(xsram.xarr.xr1c10.q)=0 v(xsram.xarr.xr1c10.qb)={vdd} v(xsram.xarr.xr1c11.q)=0 v(xsram.xarr.xr1c11.qb)={vdd}
.ic v(xsram.xarr.xr1c12.q)=0 v(xsram.xarr.xr1c12.qb)={vdd} v(xsram.xarr.xr1c13.q)=0 v(xsram.xarr.xr1c13.qb)={vdd} v(xsram.xarr.xr1c14.q)=0 v(xsram.xarr.xr1c14.qb)={vdd} v(xsram.xarr.xr1c15.q)=0 v(xsram.xarr.xr1c15.qb)={vdd}
.ic v(xsram.xarr.xr2c0.q)=0 v(xsram.xarr.xr2c0.qb)={vdd} v(xsram.xarr.xr2c1.q)=0 v(xsram.xarr.xr2c1.qb)={vdd} v(xsram.xarr.xr2c2.q)=0 v(xsram.xarr.xr2c2.qb)={vdd} v(xsram.xarr.xr2c3.q)=0 v(xsram.xarr.xr2c3.qb)={vdd}
.ic v(xsram.xarr.xr2c4.q)=0 v(xsram.xarr.xr2c4.qb)={vdd} v(xsram.xarr.xr2c5.q)=0 v(xsram.xarr.xr2c5.qb)={vdd} v(xsram.xarr.xr2c6.q)=0 v(xsram.xarr.xr2c6.qb)={vdd} v(xsram.xarr.xr2c7.q)=0 v(xsram.xarr.xr2c7.qb)={vdd}
.ic v(xsram.xarr.xr2c8.q)=0 v(xsram.xarr.xr2c8.qb)={vdd} v(xsram.xarr.xr2c9.q)=0 v(xsram.xarr.xr2c9.qb)={vdd} v(xsram.xarr.xr2c10.q)=0 v(xsram.xarr.xr2c10.qb)={vdd} v(xsram.xarr.xr2c11.q)=0 v(xsram.xarr.xr2c11.qb)={vdd}
.ic v(xsram.xarr.xr2c12.q)=0 v(xsram.xarr.xr2c12.qb)={vdd} v(xsram.xarr.xr2c13.q)=0 v(xsram.xarr.xr2c13.qb)={vdd} v(xsram.xarr.xr2c14.q)=0 v(xsram.xarr.xr2c14.qb)={vdd} v(xsram.xarr.xr2c15.q)=0 v(xsram.xarr.xr2c15.qb)={vdd}
.ic v(xsram.xarr.xr3c0.q)=0 v(xsram.xarr.xr3c0.qb)={vdd} v(xsram.xarr.xr3c1.q)=0 v(xsram.xarr.xr3c1.qb)={vdd} v(xsram.xarr.xr3c2.q)=0 v(xsram.xarr.xr3c2.qb)={vdd} v(xsram.xarr.xr3c3.q)=0 v(xsram.xarr.xr3c3.qb)={vdd}
.ic v(xsram.xarr.xr3c4.q)=0 v(xsram.xarr.xr3c4.qb)={vdd} v(xsram.xarr.xr3c5.q)=0 v(xsram.xarr.xr3c5.qb)={vdd} v(xsram.xarr.xr3c6.q)=0 v(xsram.xarr.xr3c6.qb)={vdd} v(xsram.xarr.xr3c7.q)=0 v(xsram.xarr.xr3c7.qb)={vdd}
.ic v(xsram.xarr.xr3c8.q)=0 v(xsram.xarr.xr3c8.qb)={vdd} v(xsram.xarr.xr3c9.q)=0 v(xsram.xarr.xr3c9.qb)={vdd} v(xsram.xarr.xr3c10.q)=0 v(xsram.xarr.xr3c10.qb)={vdd} v(xsram.xarr.xr3c11.q)=0 v(xsram.xarr.xr3c11.qb)={vdd}
.ic v(xsram.xarr.xr3c12.q)=0 v(xsram.xarr.xr3c12.qb)={vdd} v(xsram.xarr.xr3c13.q)=0 v(xsram.xarr.xr3c13.qb)={vdd} v(xsram.xarr.xr3c14.q)=0 v(xsram.xarr.xr3c14.qb)={vdd} v(xsram.xarr.xr3c15.q)=0 v(xsram.xarr.xr3c15.qb)={vdd}
.ic v(xsram.xarr.xr4c0.q)=0 v(xsram.xarr.xr4c0.qb)={vdd} v(xsram.xarr.xr4c1.q)=0 v(xsram.xarr.xr4c1.qb)={vdd} v(xsram.xarr.xr4c2.q)=0 v(xsram.xarr.xr4c2.qb)={vdd} v(xsram.xarr.xr4c3.q)=0 v(xsram.xarr.xr4c3.qb)={vdd}
.ic v(xsram.xarr.xr4c4.q)=0 v(xsram.xarr.xr4c4.qb)={vdd} v(xsram.xarr.xr4c5.q)=0 v(xsram.xarr.xr4c5.qb)={vdd} v(xsram.xarr.xr4c6.q)=0 v(xsram.xarr.xr4c6.qb)={vdd} v(xsram.xarr.xr4c7.q)=0 v(xsram.xarr.xr4c7.qb)={vdd}
.ic v(xsram.xarr.xr4c8.q)=0 v(xsram.xarr.xr4c8.qb)={vdd} v(xsram.xarr.xr4c9.q)=0 v(xsram.xarr.xr4c9.qb)={vdd} v(xsram.xarr.xr4c10.q)=0 v(xsram.xarr.xr4c10.qb)={vdd} v(xsram.xarr.xr4c11.q)=0 v(xsram.xarr.xr4c11.qb)={vdd}
.ic v(xsram.xarr.xr4c12.q)=0 v(xsram.xarr.xr4c12.qb)={vdd} v(xsram.xarr.xr4c13.q)=0 v(xsram.xarr.xr4c13.qb)={vdd} v(xsram.xarr.xr4c14.q)=0 v(xsram.xarr.xr4c14.qb)={vdd} v(xsram.xarr.xr4c15.q)=0 v(xsram.xarr.xr4c15.qb)={vdd}
.ic v(xsram.xarr.xr5c0.q)=0 v(xsram.xarr.xr5c0.qb)={vdd} v(xsram.xarr.xr5c1.q)=0 v(xsram.xarr.xr5c1.qb)={vdd} v(xsram.xarr.xr5c2.q)=0 v(xsram.xarr.xr5c2.qb)={vdd} v(xsram.xarr.xr5c3.q)=0 v(xsram.xarr.xr5c3.qb)={vdd}
.ic v(xsram.xarr.xr5c4.q)=0 v(xsram.xarr.xr5c4.qb)={vdd} v(xsram.xarr.xr5c5.q)=0 v(xsram.xarr.xr5c5.qb)={vdd} v(xsram.xarr.xr5c6.q)=0 v(xsram.xarr.xr5c6.qb)={vdd} v(xsram.xarr.xr5c7.q)=0 v(xsram.xarr.xr5c7.qb)={vdd}
.ic v(xsram.xarr.xr5c8.q)=0 v(xsram.xarr.xr5c8.qb)={vdd} v(xsram.xarr.xr5c9.q)=0 v(xsram.xarr.xr5c9.qb)={vdd} v(xsram.xarr.xr5c10.q)=0 v(xsram.xarr.xr5c10.qb)={vdd} v(xsram.xarr.xr5c11.q)=0 v(xsram.xarr.xr5c11.qb)={vdd}
.ic v(xsram.xarr.xr5c12.q)=0 v(xsram.xarr.xr5c12.qb)={vdd} v(xsram.xarr.xr5c13.q)=0 v(xsram.xarr.xr5c13.qb)={vdd} v(xsram.xarr.xr5c14.q)=0 v(xsram.xarr.xr5c14.qb)={vdd} v(xsram.xarr.xr5c15.q)=0 v(xsram.xarr.xr5c15.qb)={vdd}
.ic v(xsram.xarr.xr6c0.q)=0 v(xsram.xarr.xr6c0.qb)={vdd} v(xsram.xarr.xr6c1.q)=0 v(xsram.xarr.xr6c1.qb)={vdd} v(xsram.xarr.xr6c2.q)=0 v(xsram.xarr.xr6c2.qb)={vdd} v(xsram.xarr.xr6c3.q)=0 v(xsram.xarr.xr6c3.qb)={vdd}
.ic v(xsram.xarr.xr6c4.q)=0 v(xsram.xarr.xr6c4.qb)={vdd} v(xsram.xarr.xr6c5.q)=0 v(xsram.xarr.xr6c5.qb)={vdd} v(xsram.xarr.xr6c6.q)=0 v(xsram.xarr.xr6c6.qb)={vdd} v(xsram.xarr.xr6c7.q)=0 v(xsram.xarr.xr6c7.qb)={vdd}
.ic v(xsram.xarr.xr6c8.q)=0 v(xsram.xarr.xr6c8.qb)={vdd} v(xsram.xarr.xr6c9.q)=0 v(xsram.xarr.xr6c9.qb)={vdd} v(xsram.xarr.xr6c10.q)=0 v(xsram.xarr.xr6c10.qb)={vdd} v(xsram.xarr.xr6c11.q)=0 v(xsram.xarr.xr6c11.qb)={vdd}
.ic v(xsram.xarr.xr6c12.q)=0 v(xsram.xarr.xr6c12.qb)={vdd} v(xsram.xarr.xr6c13.q)=0 v(xsram.xarr.xr6c13.qb)={vdd} v(xsram.xarr.xr6c14.q)=0 v(xsram.xarr.xr6c14.qb)={vdd} v(xsram.xarr.xr6c15.q)=0 v(xsram.xarr.xr6c15.qb)={vdd}
.ic v(xsram.xarr.xr7c0.q)=0 v(xsram.xarr.xr7c0.qb)={vdd} v(xsram.xarr.xr7c1.q)=0 v(xsram.xarr.xr7c1.qb)={vdd} v(xsram.xarr.xr7c2.q)=0 v(xsram.xarr.xr7c2.qb)={vdd} v(xsram.xarr.xr7c3.q)=0 v(xsram.xarr.xr7c3.qb)={vdd}
.ic v(xsram.xarr.xr7c4.q)=0 v(xsram.xarr.xr7c4.qb)={vdd} v(xsram.xarr.xr7c5.q)=0 v(xsram.xarr.xr7c5.qb)={vdd} v(xsram.xarr.xr7c6.q)=0 v(xsram.xarr.xr7c6.qb)={vdd} v(xsram.xarr.xr7c7.q)=0 v(xsram.xarr.xr7c7.qb)={vdd}
.ic v(xsram.xarr.xr7c8.q)=0 v(xsram.xarr.xr7c8.qb)={vdd} v(xsram.xarr.xr7c9.q)=0 v(xsram.xarr.xr7c9.qb)={vdd} v(xsram.xarr.xr7c10.q)=0 v(xsram.xarr.xr7c10.qb)={vdd} v(xsram.xarr.xr7c11.q)=0 v(xsram.xarr.xr7c11.qb)={vdd}
.ic v(xsram.xarr.xr7c12.q)=0 v(xsram.xarr.xr7c12.qb)={vdd} v(xsram.xarr.xr7c13.q)=0 v(xsram.xarr.xr7c13.qb)={vdd} v(xsram.xarr.xr7c14.q)=0 v(xsram.xarr.xr7c14.qb)={vdd} v(xsram.xarr.xr7c15.q)=0 v(xsram.xarr.xr7c15.qb)={vdd}
.ic v(xsram.xarr.xr8c0.q)=0 v(xsram.xarr.xr8c0.qb)={vdd} v(xsram.xarr.xr8c1.q)=0 v(xsram.xarr.xr8c1.qb)={vdd} v(xsram.xarr.xr8c2.q)=0 v(xsram.xarr.xr8c2.qb)={vdd} v(xsram.xarr.xr8c3.q)=0 v(xsram.xarr.xr8c3.qb)={vdd}
.ic v(xsram.xarr.xr8c4.q)=0 v(xsram.xarr.xr8c4.qb)={vdd} v(xsram.xarr.xr8c5.q)=0 v(xsram.xarr.xr8c5.qb)={vdd} v(xsram.xarr.xr8c6.q)=0 v(xsram.xarr.xr8c6.qb)={vdd} v(xsram.xarr.xr8c7.q)=0 v(xsram.xarr.xr8c7.qb)={vdd}
.ic v(xsram.xarr.xr8c8.q)=0 v(xsram.xarr.xr8c8.qb)={vdd} v(xsram.xarr.xr8c9.q)=0 v(xsram.xarr.xr8c9.qb)={vdd} v(xsram.xarr.xr8c10.q)=0 v(xsram.xarr.xr8c10.qb)={vdd} v(xsram.xarr.xr8c11.q)=0 v(xsram.xarr.xr8c11.qb)={vdd}
.ic v(xsram.xarr.xr8c12.q)=0 v(xsram.xarr.xr8c12.qb)={vdd} v(xsram.xarr.xr8c13.q)=0 v(xsram.xarr.xr8c13.qb)={vdd} v(xsram.xarr.xr8c14.q)=0 v(xsram.xarr.xr8c14.qb)={vdd} v(xsram.xarr.xr8c15.q)=0 v(xsram.xarr.xr8c15.qb)={vdd}
.ic v(xsram.xarr.xr9c0.q)=0 v(xsram.xarr.xr9c0.qb)={vdd} v(xsram.xarr.xr9c1.q)=0 v(xsram.xarr.xr9c1.qb)={vdd} v(xsram.xarr.xr9c2.q)=0 v(xsram.xarr.xr9c2.qb)={vdd} v(xsram.xarr.xr9c3.q)=0 v(xsram.xarr.xr9c3.qb)={vdd}
.ic v(xsram.xarr.xr9c4.q)=0 v(xsram.xarr.xr9c4.qb)={vdd} v(xsram.xarr.xr9c5.q)=0 v(xsram.xarr.xr9c5.qb)={vdd} v(xsram.xarr.xr9c6.q)=0 v(xsram.xarr.xr9c6.qb)={vdd} v(xsram.xarr.xr9c7.q)=0 v(xsram.xarr.xr9c7.qb)={vdd}
.ic v(xsram.xarr.xr9c8.q)=0 v(xsram.xarr.xr9c8.qb)={vdd} v(xsram.xarr.xr9c9.q)=0 v(xsram.xarr.xr9c9.qb)={vdd} v(xsram.xarr.xr9c10.q)=0 v(xsram.xarr.xr9c10.qb)={vdd} v(xsram.xarr.xr9c11.q)=0 v(xsram.xarr.xr9c11.qb)={vdd}
.ic v(xsram.xarr.xr9c12.q)=0 v(xsram.xarr.xr9c12.qb)={vdd} v(xsram.xarr.xr9c13.q)=0 v(xsram.xarr.xr9c13.qb)={vdd} v(xsram.xarr.xr9c14.q)=0 v(xsram.xarr.xr9c14.qb)={vdd} v(xsram.xarr.xr9c15.q)=0 v(xsram.xarr.xr9c15.qb)={vdd}
.ic v(xsram.xarr.xr10c0.q)=0 v(xsram.xarr.xr10c0.qb)={vdd} v(xsram.xarr.xr10c1.q)=0 v(xsram.xarr.xr10c1.qb)={vdd} v(xsram.xarr.xr10c2.q)=0 v(xsram.xarr.xr10c2.qb)={vdd} v(xsram.xarr.xr10c3.q)=0 v(xsram.xarr.xr10c3.qb)={vdd}
.ic v(xsram.xarr.xr10c4.q)=0 v(xsram.xarr.xr10c4.qb)={vdd} v(xsram.xarr.xr10c5.q)=0 v(xsram.xarr.xr10c5.qb)={vdd} v(xsram.xarr.xr10c6.q)=0 v(xsram.xarr.xr10c6.qb)={vdd} v(xsram.xarr.xr10c7.q)=0 v(xsram.xarr.xr10c7.qb)={vdd}
.ic v(xsram.xarr.xr10c8.q)=0 v(xsram.xarr.xr10c8.qb)={vdd} v(xsram.xarr.xr10c9.q)=0 v(xsram.xarr.xr10c9.qb)={vdd} v(xsram.xarr.xr10c10.q)=0 v(xsram.xarr.xr10c10.qb)={vdd} v(xsram.xarr.xr10c11.q)=0 v(xsram.xarr.xr10c11.qb)={vdd}
.ic v(xsram.xarr.xr10c12.q)=0 v(xsram.xarr.xr10c12.qb)={vdd} v(xsram.xarr.xr10c13.q)=0 v(xsram.xarr.xr10c13.qb)={vdd} v(xsram.xarr.xr10c14.q)=0 v(xsram.xarr.xr10c14.qb)={vdd} v(xsram.xarr.xr10c15.q)=0 v(xsram.xarr.xr10c15.qb)={vdd}
.ic v(xsram.xarr.xr11c0.q)=0 v(xsram.xarr.xr11c0.qb)={vdd} v(xsram.xarr.xr11c1.q)=0 v(xsram.xarr.xr11c1.qb)={vdd} v(xsram.xarr.xr11c2.q)=0 v(xsram.xarr.xr11c2.qb)={vdd} v(xsram.xarr.xr11c3.q)=0 v(xsram.xarr.xr11c3.qb)={vdd}
.ic v(xsram.xarr.xr11c4.q)=0 v(xsram.xarr.xr11c4.qb)={vdd} v(xsram.xarr.xr11c5.q)=0 v(xsram.xarr.xr11c5.qb)={vdd} v(xsram.xarr.xr11c6.q)=0 v(xsram.xarr.xr11c6.qb)={vdd} v(xsram.xarr.xr11c7.q)=0 v(xsram.xarr.xr11c7.qb)={vdd}
.ic v(xsram.xarr.xr11c8.q)=0 v(xsram.xarr.xr11c8.qb)={vdd} v(xsram.xarr.xr11c9.q)=0 v(xsram.xarr.xr11c9.qb)={vdd} v(xsram.xarr.xr11c10.q)=0 v(xsram.xarr.xr11c10.qb)={vdd} v(xsram.xarr.xr11c11.q)=0 v(xsram.xarr.xr11c11.qb)={vdd}
.ic v(xsram.xarr.xr11c12.q)=0 v(xsram.xarr.xr11c12.qb)={vdd} v(xsram.xarr.xr11c13.q)=0 v(xsram.xarr.xr11c13.qb)={vdd} v(xsram.xarr.xr11c14.q)=0 v(xsram.xarr.xr11c14.qb)={vdd} v(xsram.xarr.xr11c15.q)=0 v(xsram.xarr.xr11c15.qb)={vdd}
.ic v(xsram.xarr.xr12c0.q)=0 v(xsram.xarr.xr12c0.qb)={vdd} v(xsram.xarr.xr12c1.q)=0 v(xsram.xarr.xr12c1.qb)={vdd} v(xsram.xarr.xr12c2.q)=0 v(xsram.xarr.xr12c2.qb)={vdd} v(xsram.xarr.xr12c3.q)=0 v(xsram.xarr.xr12c3.qb)={vdd}
.ic v(xsram.xarr.xr12c4.q)=0 v(xsram.xarr.xr12c4.qb)={vdd} v(xsram.xarr.xr12c5.q)=0 v(xsram.xarr.xr12c5.qb)={vdd} v(xsram.xarr.xr12c6.q)=0 v(xsram.xarr.xr12c6.qb)={vdd} v(xsram.xarr.xr12c7.q)=0 v(xsram.xarr.xr12c7.qb)={vdd}
.ic v(xsram.xarr.xr12c8.q)=0 v(xsram.xarr.xr12c8.qb)={vdd} v(xsram.xarr.xr12c9.q)=0 v(xsram.xarr.xr12c9.qb)={vdd} v(xsram.xarr.xr12c10.q)=0 v(xsram.xarr.xr12c10.qb)={vdd} v(xsram.xarr.xr12c11.q)=0 v(xsram.xarr.xr12c11.qb)={vdd}
.ic v(xsram.xarr.xr12c12.q)=0 v(xsram.xarr.xr12c12.qb)={vdd} v(xsram.xarr.xr12c13.q)=0 v(xsram.xarr.xr12c13.qb)={vdd} v(xsram.xarr.xr12c14.q)=0 v(xsram.xarr.xr12c14.qb)={vdd} v(xsram.xarr.xr12c15.q)=0 v(xsram.xarr.xr12c15.qb)={vdd}
.ic v(xsram.xarr.xr13c0.q)=0 v(xsram.xarr.xr13c0.qb)={vdd} v(xsram.xarr.xr13c1.q)=0 v(xsram.xarr.xr13c1.qb)={vdd} v(xsram.xarr.xr13c2.q)=0 v(xsram.xarr.xr13c2.qb)={vdd} v(xsram.xarr.xr13c3.q)=0 v(xsram.xarr.xr13c3.qb)={vdd}
.ic v(xsram.xarr.xr13c4.q)=0 v(xsram.xarr.xr13c4.qb)={vdd} v(xsram.xarr.xr13c5.q)=0 v(xsram.xarr.xr13c5.qb)={vdd} v(xsram.xarr.xr13c6.q)=0 v(xsram.xarr.xr13c6.qb)={vdd} v(xsram.xarr.xr13c7.q)=0 v(xsram.xarr.xr13c7.qb)={vdd}
.ic v(xsram.xarr.xr13c8.q)=0 v(xsram.xarr.xr13c8.qb)={vdd} v(xsram.xarr.xr13c9.q)=0 v(xsram.xarr.xr13c9.qb)={vdd} v(xsram.xarr.xr13c10.q)=0 v(xsram.xarr.xr13c10.qb)={vdd} v(xsram.xarr.xr13c11.q)=0 v(xsram.xarr.xr13c11.qb)={vdd}
.ic v(xsram.xarr.xr13c12.q)=0 v(xsram.xarr.xr13c12.qb)={vdd} v(xsram.xarr.xr13c13.q)=0 v(xsram.xarr.xr13c13.qb)={vdd} v(xsram.xarr.xr13c14.q)=0 v(xsram.xarr.xr13c14.qb)={vdd} v(xsram.xarr.xr13c15.q)=0 v(xsram.xarr.xr13c15.qb)={vdd}
.ic v(xsram.xarr.xr14c0.q)=0 v(xsram.xarr.xr14c0.qb)={vdd} v(xsram.xarr.xr14c1.q)=0 v(xsram.xarr.xr14c1.qb)={vdd} v(xsram.xarr.xr14c2.q)=0 v(xsram.xarr.xr14c2.qb)={vdd} v(xsram.xarr.xr14c3.q)=0 v(xsram.xarr.xr14c3.qb)={vdd}
.ic v(xsram.xarr.xr14c4.q)=0 v(xsram.xarr.xr14c4.qb)={vdd} v(xsram.xarr.xr14c5.q)=0 v(xsram.xarr.xr14c5.qb)={vdd} v(xsram.xarr.xr14c6.q)=0 v(xsram.xarr.xr14c6.qb)={vdd} v(xsram.xarr.xr14c7.q)=0 v(xsram.xarr.xr14c7.qb)={vdd}
.ic v(xsram.xarr.xr14c8.q)=0 v(xsram.xarr.xr14c8.qb)={vdd} v(xsram.xarr.xr14c9.q)=0 v(xsram.xarr.xr14c9.qb)={vdd} v(xsram.xarr.xr14c10.q)=0 v(xsram.xarr.xr14c10.qb)={vdd} v(xsram.xarr.xr14c11.q)=0 v(xsram.xarr.xr14c11.qb)={vdd}
.ic v(xsram.xarr.xr14c12.q)=0 v(xsram.xarr.xr14c12.qb)={vdd} v(xsram.xarr.xr14c13.q)=0 v(xsram.xarr.xr14c13.qb)={vdd} v(xsram.xarr.xr14c14.q)=0 v(xsram.xarr.xr14c14.qb)={vdd} v(xsram.xarr.xr14c15.q)=0 v(xsram.xarr.xr14c15.qb)={vdd}
.ic v(xsram.xarr.xr15c0.q)=0 v(xsram.xarr.xr15c0.qb)={vdd} v(xsram.xarr.xr15c1.q)=0 v(xsram.xarr.xr15c1.qb)={vdd} v(xsram.xarr.xr15c2.q)=0 v(xsram.xarr.xr15c2.qb)={vdd} v(xsram.xarr.xr15c3.q)=0 v(xsram.xarr.xr15c3.qb)={vdd}
.ic v(xsram.xarr.xr15c4.q)=0 v(xsram.xarr.xr15c4.qb)={vdd} v(xsram.xarr.xr15c5.q)=0 v(xsram.xarr.xr15c5.qb)={vdd} v(xsram.xarr.xr15c6.q)=0 v(xsram.xarr.xr15c6.qb)={vdd} v(xsram.xarr.xr15c7.q)=0 v(xsram.xarr.xr15c7.qb)={vdd}
.ic v(xsram.xarr.xr15c8.q)=0 v(xsram.xarr.xr15c8.qb)={vdd} v(xsram.xarr.xr15c9.q)=0 v(xsram.xarr.xr15c9.qb)={vdd} v(xsram.xarr.xr15c10.q)=0 v(xsram.xarr.xr15c10.qb)={vdd} v(xsram.xarr.xr15c11.q)=0 v(xsram.xarr.xr15c11.qb)={vdd}
.ic v(xsram.xarr.xr15c12.q)=0 v(xsram.xarr.xr15c12.qb)={vdd} v(xsram.xarr.xr15c13.q)=0 v(xsram.xarr.xr15c13.qb)={vdd} v(xsram.xarr.xr15c14.q)=0 v(xsram.xarr.xr15c14.qb)={vdd} v(xsram.xarr.xr15c15.q)=0 v(xsram.xarr.xr15c15.qb)={vdd}
.ic v(xsram.xsa0.hold)=0 v(xsram.xsa0.hold_b)={vdd}
.ic v(xsram.xsa1.hold)=0 v(xsram.xsa1.hold_b)={vdd}
.ic v(xsram.xsa2.hold)=0 v(xsram.xsa2.hold_b)={vdd}
.ic v(xsram.xsa3.hold)=0 v(xsram.xsa3.hold_b)={vdd}
.ic v(xsram.xsa4.hold)=0 v(xsram.xsa4.hold_b)={vdd}
.ic v(xsram.xsa5.hold)=0 v(xsram.xsa5.hold_b)={vdd}
.ic v(xsram.xsa6.hold)=0 v(xsram.xsa6.hold_b)={vdd}
.ic v(xsram.xsa7.hold)=0 v(xsram.xsa7.hold_b)={vdd}
.ic v(xsram.xsa8.hold)=0 v(xsram.xsa8.hold_b)={vdd}
.ic v(xsram.xsa9.hold)=0 v(xsram.xsa9.hold_b)={vdd}
.ic v(xsram.xsa10.hold)=0 v(xsram.xsa10.hold_b)={vdd}
.ic v(xsram.xsa11.hold)=0 v(xsram.xsa11.hold_b)={vdd}
.ic v(xsram.xsa12.hold)=0 v(xsram.xsa12.hold_b)={vdd}
.ic v(xsram.xsa13.hold)=0 v(xsram.xsa13.hold_b)={vdd}
.ic v(xsram.xsa14.hold)=0 v(xsram.xsa14.hold_b)={vdd}
.ic v(xsram.xsa15.hold)=0 v(xsram.xsa15.hold_b)={vdd}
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
.ic v(xsram.xrep.rq)={vdd} v(xsram.RQB)=0
.ic v(xsram.xctl.act)=0 v(xsram.xctl.act_b)={vdd}
.ic v(xsram.xwpg.wpulse_b)={vdd} v(xsram.xwpg.pulse_int)=0

Xsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE vdd 0 welltimed_sram

.control
option num_threads=1
save i(Vdd) v(vdd)
tran 0.5n 58.000n
let idd = -1
meas tran idd avg i(Vdd) from=38.000n to=58.000n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
