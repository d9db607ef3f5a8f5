welltimed-sram active_0v9: average current, reads and writes alternating
.include $ROOT/cells/welltimed_sram.spice
.option reltol=1e-3 noopiter

Vdd vdd 0 {vdd_low}
* pins through 1 kohm, 50 ps edges
Vclk clk_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd_low} 20.000n {vdd_low} 20.050n {0} 30.000n {0} 30.050n {vdd_low} 40.000n {vdd_low} 40.050n {0} 50.000n {0} 50.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 70.000n {0} 70.050n {vdd_low} 80.000n {vdd_low} 80.050n {0} 90.000n {0} 90.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 110.000n {0} 110.050n {vdd_low} 120.000n {vdd_low} 120.050n {0} 130.000n {0} 130.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 150.000n {0} 150.050n {vdd_low} 160.000n {vdd_low} 160.050n {0} 170.000n {0} 170.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 190.000n {0} 190.050n {vdd_low} 200.000n {vdd_low} 200.050n {0} 210.000n {0} 210.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 230.000n {0} 230.050n {vdd_low} 240.000n {vdd_low} 240.050n {0} 250.000n {0} 250.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 270.000n {0} 270.050n {vdd_low} 280.000n {vdd_low} 280.050n {0} 290.000n {0} 290.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 310.000n {0} 310.050n {vdd_low} 320.000n {vdd_low} 320.050n {0} 330.000n {0} 330.050n {vdd_low} 340.000n {vdd_low} 340.050n {0} 350.000n {0} 350.050n {vdd_low} 360.000n {vdd_low} 360.050n {0} 370.000n {0} 370.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 390.000n {0} 390.050n {vdd_low} 400.000n {vdd_low} 400.050n {0} 410.000n {0} 410.050n {vdd_low} 420.000n {vdd_low} 420.050n {0} 430.000n {0} 430.050n {vdd_low} 440.000n {vdd_low} 440.050n {0} 450.000n {0} 450.050n {vdd_low} 460.000n {vdd_low} 460.050n {0})
Rclk clk_src CLK 1k
Vce ce_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 440.000n {vdd_low} 440.050n {0})
Rce ce_src CE 1k
Vwe we_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rwe we_src WE 1k
Va0 a0_src 0 PWL(0 {0} 80.000n {0} 80.050n {vdd_low} 120.000n {vdd_low} 120.050n {0} 160.000n {0} 160.050n {vdd_low} 200.000n {vdd_low} 200.050n {0} 240.000n {0} 240.050n {vdd_low} 280.000n {vdd_low} 280.050n {0} 320.000n {0} 320.050n {vdd_low} 360.000n {vdd_low} 360.050n {0} 400.000n {0} 400.050n {vdd_low} 440.000n {vdd_low} 440.050n {0})
Ra0 a0_src A0 1k
Va1 a1_src 0 PWL(0 {0} 80.000n {0} 80.050n {vdd_low} 160.000n {vdd_low} 160.050n {0} 240.000n {0} 240.050n {vdd_low} 320.000n {vdd_low} 320.050n {0} 400.000n {0} 400.050n {vdd_low} 440.000n {vdd_low} 440.050n {0})
Ra1 a1_src A1 1k
Va2 a2_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 160.000n {vdd_low} 160.050n {0} 200.000n {0} 200.050n {vdd_low} 280.000n {vdd_low} 280.050n {0} 320.000n {0} 320.050n {vdd_low} 360.000n {vdd_low} 360.050n {0})
Ra2 a2_src A2 1k
Va3 a3_src 0 PWL(0 {0} 160.000n {0} 160.050n {vdd_low} 280.000n {vdd_low} 280.050n {0} 360.000n {0} 360.050n {vdd_low} 440.000n {vdd_low} 440.050n {0})
Ra3 a3_src A3 1k
Vd0 d0_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd0 d0_src D0 1k
Vd1 d1_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd1 d1_src D1 1k
Vd2 d2_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd2 d2_src D2 1k
Vd3 d3_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd3 d3_src D3 1k
Vd4 d4_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd4 d4_src D4 1k
Vd5 d5_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd5 d5_src D5 1k
Vd6 d6_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd6 d6_src D6 1k
Vd7 d7_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd7 d7_src D7 1k
Vd8 d8_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd8 d8_src D8 1k
Vd9 d9_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd9 d9_src D9 1k
Vd10 d10_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd10 d10_src D10 1k
Vd11 d11_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd11 d11_src D11 1k
Vd12 d12_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd12 d12_src D12 1k
Vd13 d13_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd13 d13_src D13 1k
Vd14 d14_src 0 PWL(0 {0} 40.000n {0} 40.050n {vdd_low} 60.000n {vdd_low} 60.050n {0} 80.000n {0} 80.050n {vdd_low} 100.000n {vdd_low} 100.050n {0} 240.000n {0} 240.050n {vdd_low} 260.000n {vdd_low} 260.050n {0} 280.000n {0} 280.050n {vdd_low} 300.000n {vdd_low} 300.050n {0} 320.000n {0} 320.050n {vdd_low} 340.000n {vdd_low} 340.050n {0})
Rd14 d14_src D14 1k
Vd15 d15_src 0 PWL(0 {0} 120.000n {0} 120.050n {vdd_low} 140.000n {vdd_low} 140.050n {0} 160.000n {0} 160.050n {vdd_low} 180.000n {vdd_low} 180.050n {0} 200.000n {0} 200.050n {vdd_low} 220.000n {vdd_low} 220.050n {0} 360.000n {0} 360.050n {vdd_low} 380.000n {vdd_low} 380.050n {0} 400.000n {0} 400.050n {vdd_low} 420.000n {vdd_low} 420.050n {0})
Rd15 d15_src D15 1k
Vlv lv_src 0 {vdd_low}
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
.ic v(xsram.xarr.xr0c0_q)=0 v(xsram.xarr.xr0c0_qb)={vdd_low} v(xsram.xarr.xr0c1_q)=0 v(xsram.xarr.xr0c1_qb)={vdd_low} v(xsram.xarr.xr0c2_q)=0 v(xsram.xarr.xr0c2_qb)={vdd_low} v(xsram.xarr.xr0c3_q)=0 v(xsram.xarr.xr0c3_qb)={vdd_low}
.ic v(xsram.xarr.xr0c4_q)=0 v(xsram.xarr.xr0c4_qb)={vdd_low} v(xsram.xarr.xr0c5_q)=0 v(xsram.xarr.xr0c5_qb)={vdd_low} v(xsram.xarr.xr0c6_q)=0 v(xsram.xarr.xr0c6_qb)={vdd_low} v(xsram.xarr.xr0c7_q)=0 v(xsram.xarr.xr0c7_qb)={vdd_low}
.ic v(xsram.xarr.xr0c8_q)=0 v(xsram.xarr.xr0c8_qb)={vdd_low} v(xsram.xarr.xr0c9_q)=0 v(xsram.xarr.xr0c9_qb)={vdd_low} v(xsram.xarr.xr0c10_q)=0 v(xsram.xarr.xr0c10_qb)={vdd_low} v(xsram.xarr.xr0c11_q)=0 v(xsram.xarr.xr0c11_qb)={vdd_low}
.ic v(xsram.xarr.xr0c12_q)=0 v(xsram.xarr.xr0c12_qb)={vdd_low} v(xsram.xarr.xr0c13_q)=0 v(xsram.xarr.xr0c13_qb)={vdd_low} v(xsram.xarr.xr0c14_q)=0 v(xsram.xarr.xr0c14_qb)={vdd_low} v(xsram.xarr.xr0c15_q)=0 v(xsram.xarr.xr0c15_qb)={vdd_low}
.ic v(xsram.xarr.xr1c0_q)=0 v(xsram.xarr.xr1c0_qb)={vdd_low} v(xsram.xarr.xr1c1_q)=0 v(xsram.xarr.xr1c1_qb)={vdd_low} v(xsram.xarr.xr1c2_q)=0 v(xsram.xarr.xr1c2_qb)={vdd_low} v(xsram.xarr.xr1c3_q)=0 v(xsram.xarr.xr1c3_qb)={vdd_low}
.ic v(xsram.xarr.xr1c4_q)=0 v(xsram.xarr.xr1c4_qb)={vdd_low} v(xsram.xarr.xr1c5_q)=0 v(xsram.xarr.xr1c5_qb)={vdd_low} v(xsram.xarr.xr1c6_q)=0 v(xsram.xarr.xr1c6_qb)={vdd_low} v(xsram.xarr.xr1c7_q)=0 v(xsram.xarr.xr1c7_qb)={vdd_low}
.ic v(xsram.xarr.xr1c8_q)=0 v(xsram.xarr.xr1c8_qb)={vdd_low} v(xsram.xarr.xr1c9_q)=0 v(xsram.xarr.xr1c9_qb)={vdd_low} v(xsram.xarr.xr1c10_q)=0 v(xsram.xarr.xr1c10_qb)={vdd_low} v(xsram.xarr.xr1c11_q)=0 v(xsram.xarr.xr1c11_qb)={vdd_low}
.ic v(xsram.xarr.xr1c12_q)=0 v(xsram.xarr.xr1c12_qb)={vdd_low} v(xsram.xarr.xr1c13_q)=0 v(xsram.xarr.xr1c13_qb)={vdd_low} v(xsram.xarr.xr1c14_q)=0 v(xsram.xarr.xr1c14_qb)={vdd_low} v(xsram.xarr.xr1c15_q)=0 v(xsram.xarr.xr1c15_qb)={vdd_low}
.ic v(xsram.xarr.xr2c0_q)=0 v(xsram.xarr.xr2c0_qb)={vdd_low} v(xsram.xarr.xr2c1_q)=0 v(xsram.xarr.xr2c1_qb)={vdd_low} v(xsram.xarr.xr2c2_q)=0 v(xsram.xarr.xr2c2_qb)={vdd_low} v(xsram.xarr.xr2c3_q)=0 v(xsram.xarr.xr2c3_qb)={vdd_low}
.ic v(xsram.xarr.xr2c4_q)=0 v(xsram.xarr.xr2c4_qb)={vdd_low} v(xsram.xarr.xr2c5_q)=0 v(xsram.xarr.xr2c5_qb)={vdd_low} v(xsram.xarr.xr2c6_q)=0 v(xsram.xarr.xr2c6_qb)={vdd_low} v(xsram.xarr.xr2c7_q)=0 v(xsram.xarr.xr2c7_qb)={vdd_low}
.ic v(xsram.xarr.xr2c8_q)=0 v(xsram.xarr.xr2c8_qb)={vdd_low} v(xsram.xarr.xr2c9_q)=0 v(xsram.xarr.xr2c9_qb)={vdd_low} v(xsram.xarr.xr2c10_q)=0 v(xsram.xarr.xr2c10_qb)={vdd_low} v(xsram.xarr.xr2c11_q)=0 v(xsram.xarr.xr2c11_qb)={vdd_low}
.ic v(xsram.xarr.xr2c12_q)=0 v(xsram.xarr.xr2c12_qb)={vdd_low} v(xsram.xarr.xr2c13_q)=0 v(xsram.xarr.xr2c13_qb)={vdd_low} v(xsram.xarr.xr2c14_q)=0 v(xsram.xarr.xr2c14_qb)={vdd_low} v(xsram.xarr.xr2c15_q)=0 v(xsram.xarr.xr2c15_qb)={vdd_low}
.ic v(xsram.xarr.xr3c0_q)=0 v(xsram.xarr.xr3c0_qb)={vdd_low} v(xsram.xarr.xr3c1_q)=0 v(xsram.xarr.xr3c1_qb)={vdd_low} v(xsram.xarr.xr3c2_q)=0 v(xsram.xarr.xr3c2_qb)={vdd_low} v(xsram.xarr.xr3c3_q)=0 v(xsram.xarr.xr3c3_qb)={vdd_low}
.ic v(xsram.xarr.xr3c4_q)=0 v(xsram.xarr.xr3c4_qb)={vdd_low} v(xsram.xarr.xr3c5_q)=0 v(xsram.xarr.xr3c5_qb)={vdd_low} v(xsram.xarr.xr3c6_q)=0 v(xsram.xarr.xr3c6_qb)={vdd_low} v(xsram.xarr.xr3c7_q)=0 v(xsram.xarr.xr3c7_qb)={vdd_low}
.ic v(xsram.xarr.xr3c8_q)=0 v(xsram.xarr.xr3c8_qb)={vdd_low} v(xsram.xarr.xr3c9_q)=0 v(xsram.xarr.xr3c9_qb)={vdd_low} v(xsram.xarr.xr3c10_q)=0 v(xsram.xarr.xr3c10_qb)={vdd_low} v(xsram.xarr.xr3c11_q)=0 v(xsram.xarr.xr3c11_qb)={vdd_low}
.ic v(xsram.xarr.xr3c12_q)=0 v(xsram.xarr.xr3c12_qb)={vdd_low} v(xsram.xarr.xr3c13_q)=0 v(xsram.xarr.xr3c13_qb)={vdd_low} v(xsram.xarr.xr3c14_q)=0 v(xsram.xarr.xr3c14_qb)={vdd_low} v(xsram.xarr.xr3c15_q)=0 v(xsram.xarr.xr3c15_qb)={vdd_low}
.ic v(xsram.xarr.xr4c0_q)=0 v(xsram.xarr.xr4c0_qb)={vdd_low} v(xsram.xarr.xr4c1_q)=0 v(xsram.xarr.xr4c1_qb)={vdd_low} v(xsram.xarr.xr4c2_q)=0 v(xsram.xarr.xr4c2_qb)={vdd_low} v(xsram.xarr.xr4c3_q)=0 v(xsram.xarr.xr4c3_qb)={vdd_low}
.ic v(xsram.xarr.xr4c4_q)=0 v(xsram.xarr.xr4c4_qb)={vdd_low} v(xsram.xarr.xr4c5_q)=0 v(xsram.xarr.xr4c5_qb)={vdd_low} v(xsram.xarr.xr4c6_q)=0 v(xsram.xarr.xr4c6_qb)={vdd_low} v(xsram.xarr.xr4c7_q)=0 v(xsram.xarr.xr4c7_qb)={vdd_low}
.ic v(xsram.xarr.xr4c8_q)=0 v(xsram.xarr.xr4c8_qb)={vdd_low} v(xsram.xarr.xr4c9_q)=0 v(xsram.xarr.xr4c9_qb)={vdd_low} v(xsram.xarr.xr4c10_q)=0 v(xsram.xarr.xr4c10_qb)={vdd_low} v(xsram.xarr.xr4c11_q)=0 v(xsram.xarr.xr4c11_qb)={vdd_low}
.ic v(xsram.xarr.xr4c12_q)=0 v(xsram.xarr.xr4c12_qb)={vdd_low} v(xsram.xarr.xr4c13_q)=0 v(xsram.xarr.xr4c13_qb)={vdd_low} v(xsram.xarr.xr4c14_q)=0 v(xsram.xarr.xr4c14_qb)={vdd_low} v(xsram.xarr.xr4c15_q)=0 v(xsram.xarr.xr4c15_qb)={vdd_low}
.ic v(xsram.xarr.xr5c0_q)=0 v(xsram.xarr.xr5c0_qb)={vdd_low} v(xsram.xarr.xr5c1_q)=0 v(xsram.xarr.xr5c1_qb)={vdd_low} v(xsram.xarr.xr5c2_q)=0 v(xsram.xarr.xr5c2_qb)={vdd_low} v(xsram.xarr.xr5c3_q)=0 v(xsram.xarr.xr5c3_qb)={vdd_low}
.ic v(xsram.xarr.xr5c4_q)=0 v(xsram.xarr.xr5c4_qb)={vdd_low} v(xsram.xarr.xr5c5_q)=0 v(xsram.xarr.xr5c5_qb)={vdd_low} v(xsram.xarr.xr5c6_q)=0 v(xsram.xarr.xr5c6_qb)={vdd_low} v(xsram.xarr.xr5c7_q)=0 v(xsram.xarr.xr5c7_qb)={vdd_low}
.ic v(xsram.xarr.xr5c8_q)=0 v(xsram.xarr.xr5c8_qb)={vdd_low} v(xsram.xarr.xr5c9_q)=0 v(xsram.xarr.xr5c9_qb)={vdd_low} v(xsram.xarr.xr5c10_q)=0 v(xsram.xarr.xr5c10_qb)={vdd_low} v(xsram.xarr.xr5c11_q)=0 v(xsram.xarr.xr5c11_qb)={vdd_low}
.ic v(xsram.xarr.xr5c12_q)=0 v(xsram.xarr.xr5c12_qb)={vdd_low} v(xsram.xarr.xr5c13_q)=0 v(xsram.xarr.xr5c13_qb)={vdd_low} v(xsram.xarr.xr5c14_q)=0 v(xsram.xarr.xr5c14_qb)={vdd_low} v(xsram.xarr.xr5c15_q)=0 v(xsram.xarr.xr5c15_qb)={vdd_low}
.ic v(xsram.xarr.xr6c0_q)=0 v(xsram.xarr.xr6c0_qb)={vdd_low} v(xsram.xarr.xr6c1_q)=0 v(xsram.xarr.xr6c1_qb)={vdd_low} v(xsram.xarr.xr6c2_q)=0 v(xsram.xarr.xr6c2_qb)={vdd_low} v(xsram.xarr.xr6c3_q)=0 v(xsram.xarr.xr6c3_qb)={vdd_low}
.ic v(xsram.xarr.xr6c4_q)=0 v(xsram.xarr.xr6c4_qb)={vdd_low} v(xsram.xarr.xr6c5_q)=0 v(xsram.xarr.xr6c5_qb)={vdd_low} v(xsram.xarr.xr6c6_q)=0 v(xsram.xarr.xr6c6_qb)={vdd_low} v(xsram.xarr.xr6c7_q)=0 v(xsram.xarr.xr6c7_qb)={vdd_low}
.ic v(xsram.xarr.xr6c8_q)=0 v(xsram.xarr.xr6c8_qb)={vdd_low} v(xsram.xarr.xr6c9_q)=0 v(xsram.xarr.xr6c9_qb)={vdd_low} v(xsram.xarr.xr6c10_q)=0 v(xsram.xarr.xr6c10_qb)={vdd_low} v(xsram.xarr.xr6c11_q)=0 v(xsram.xarr.xr6c11_qb)={vdd_low}
.ic v(xsram.xarr.xr6c12_q)=0 v(xsram.xarr.xr6c12_qb)={vdd_low} v(xsram.xarr.xr6c13_q)=0 v(xsram.xarr.xr6c13_qb)={vdd_low} v(xsram.xarr.xr6c14_q)=0 v(xsram.xarr.xr6c14_qb)={vdd_low} v(xsram.xarr.xr6c15_q)=0 v(xsram.xarr.xr6c15_qb)={vdd_low}
.ic v(xsram.xarr.xr7c0_q)=0 v(xsram.xarr.xr7c0_qb)={vdd_low} v(xsram.xarr.xr7c1_q)=0 v(xsram.xarr.xr7c1_qb)={vdd_low} v(xsram.xarr.xr7c2_q)=0 v(xsram.xarr.xr7c2_qb)={vdd_low} v(xsram.xarr.xr7c3_q)=0 v(xsram.xarr.xr7c3_qb)={vdd_low}
.ic v(xsram.xarr.xr7c4_q)=0 v(xsram.xarr.xr7c4_qb)={vdd_low} v(xsram.xarr.xr7c5_q)=0 v(xsram.xarr.xr7c5_qb)={vdd_low} v(xsram.xarr.xr7c6_q)=0 v(xsram.xarr.xr7c6_qb)={vdd_low} v(xsram.xarr.xr7c7_q)=0 v(xsram.xarr.xr7c7_qb)={vdd_low}
.ic v(xsram.xarr.xr7c8_q)=0 v(xsram.xarr.xr7c8_qb)={vdd_low} v(xsram.xarr.xr7c9_q)=0 v(xsram.xarr.xr7c9_qb)={vdd_low} v(xsram.xarr.xr7c10_q)=0 v(xsram.xarr.xr7c10_qb)={vdd_low} v(xsram.xarr.xr7c11_q)=0 v(xsram.xarr.xr7c11_qb)={vdd_low}
.ic v(xsram.xarr.xr7c12_q)=0 v(xsram.xarr.xr7c12_qb)={vdd_low} v(xsram.xarr.xr7c13_q)=0 v(xsram.xarr.xr7c13_qb)={vdd_low} v(xsram.xarr.xr7c14_q)=0 v(xsram.xarr.xr7c14_qb)={vdd_low} v(xsram.xarr.xr7c15_q)=0 v(xsram.xarr.xr7c15_qb)={vdd_low}
.ic v(xsram.xarr.xr8c0_q)=0 v(xsram.xarr.xr8c0_qb)={vdd_low} v(xsram.xarr.xr8c1_q)=0 v(xsram.xarr.xr8c1_qb)={vdd_low} v(xsram.xarr.xr8c2_q)=0 v(xsram.xarr.xr8c2_qb)={vdd_low} v(xsram.xarr.xr8c3_q)=0 v(xsram.xarr.xr8c3_qb)={vdd_low}
.ic v(xsram.xarr.xr8c4_q)=0 v(xsram.xarr.xr8c4_qb)={vdd_low} v(xsram.xarr.xr8c5_q)=0 v(xsram.xarr.xr8c5_qb)={vdd_low} v(xsram.xarr.xr8c6_q)=0 v(xsram.xarr.xr8c6_qb)={vdd_low} v(xsram.xarr.xr8c7_q)=0 v(xsram.xarr.xr8c7_qb)={vdd_low}
.ic v(xsram.xarr.xr8c8_q)=0 v(xsram.xarr.xr8c8_qb)={vdd_low} v(xsram.xarr.xr8c9_q)=0 v(xsram.xarr.xr8c9_qb)={vdd_low} v(xsram.xarr.xr8c10_q)=0 v(xsram.xarr.xr8c10_qb)={vdd_low} v(xsram.xarr.xr8c11_q)=0 v(xsram.xarr.xr8c11_qb)={vdd_low}
.ic v(xsram.xarr.xr8c12_q)=0 v(xsram.xarr.xr8c12_qb)={vdd_low} v(xsram.xarr.xr8c13_q)=0 v(xsram.xarr.xr8c13_qb)={vdd_low} v(xsram.xarr.xr8c14_q)=0 v(xsram.xarr.xr8c14_qb)={vdd_low} v(xsram.xarr.xr8c15_q)=0 v(xsram.xarr.xr8c15_qb)={vdd_low}
.ic v(xsram.xarr.xr9c0_q)=0 v(xsram.xarr.xr9c0_qb)={vdd_low} v(xsram.xarr.xr9c1_q)=0 v(xsram.xarr.xr9c1_qb)={vdd_low} v(xsram.xarr.xr9c2_q)=0 v(xsram.xarr.xr9c2_qb)={vdd_low} v(xsram.xarr.xr9c3_q)=0 v(xsram.xarr.xr9c3_qb)={vdd_low}
.ic v(xsram.xarr.xr9c4_q)=0 v(xsram.xarr.xr9c4_qb)={vdd_low} v(xsram.xarr.xr9c5_q)=0 v(xsram.xarr.xr9c5_qb)={vdd_low} v(xsram.xarr.xr9c6_q)=0 v(xsram.xarr.xr9c6_qb)={vdd_low} v(xsram.xarr.xr9c7_q)=0 v(xsram.xarr.xr9c7_qb)={vdd_low}
.ic v(xsram.xarr.xr9c8_q)=0 v(xsram.xarr.xr9c8_qb)={vdd_low} v(xsram.xarr.xr9c9_q)=0 v(xsram.xarr.xr9c9_qb)={vdd_low} v(xsram.xarr.xr9c10_q)=0 v(xsram.xarr.xr9c10_qb)={vdd_low} v(xsram.xarr.xr9c11_q)=0 v(xsram.xarr.xr9c11_qb)={vdd_low}
.ic v(xsram.xarr.xr9c12_q)=0 v(xsram.xarr.xr9c12_qb)={vdd_low} v(xsram.xarr.xr9c13_q)=0 v(xsram.xarr.xr9c13_qb)={vdd_low} v(xsram.xarr.xr9c14_q)=0 v(xsram.xarr.xr9c14_qb)={vdd_low} v(xsram.xarr.xr9c15_q)=0 v(xsram.xarr.xr9c15_qb)={vdd_low}
.ic v(xsram.xarr.xr10c0_q)=0 v(xsram.xarr.xr10c0_qb)={vdd_low} v(xsram.xarr.xr10c1_q)=0 v(xsram.xarr.xr10c1_qb)={vdd_low} v(xsram.xarr.xr10c2_q)=0 v(xsram.xarr.xr10c2_qb)={vdd_low} v(xsram.xarr.xr10c3_q)=0 v(xsram.xarr.xr10c3_qb)={vdd_low}
.ic v(xsram.xarr.xr10c4_q)=0 v(xsram.xarr.xr10c4_qb)={vdd_low} v(xsram.xarr.xr10c5_q)=0 v(xsram.xarr.xr10c5_qb)={vdd_low} v(xsram.xarr.xr10c6_q)=0 v(xsram.xarr.xr10c6_qb)={vdd_low} v(xsram.xarr.xr10c7_q)=0 v(xsram.xarr.xr10c7_qb)={vdd_low}
.ic v(xsram.xarr.xr10c8_q)=0 v(xsram.xarr.xr10c8_qb)={vdd_low} v(xsram.xarr.xr10c9_q)=0 v(xsram.xarr.xr10c9_qb)={vdd_low} v(xsram.xarr.xr10c10_q)=0 v(xsram.xarr.xr10c10_qb)={vdd_low} v(xsram.xarr.xr10c11_q)=0 v(xsram.xarr.xr10c11_qb)={vdd_low}
.ic v(xsram.xarr.xr10c12_q)=0 v(xsram.xarr.xr10c12_qb)={vdd_low} v(xsram.xarr.xr10c13_q)=0 v(xsram.xarr.xr10c13_qb)={vdd_low} v(xsram.xarr.xr10c14_q)=0 v(xsram.xarr.xr10c14_qb)={vdd_low} v(xsram.xarr.xr10c15_q)=0 v(xsram.xarr.xr10c15_qb)={vdd_low}
.ic v(xsram.xarr.xr11c0_q)=0 v(xsram.xarr.xr11c0_qb)={vdd_low} v(xsram.xarr.xr11c1_q)=0 v(xsram.xarr.xr11c1_qb)={vdd_low} v(xsram.xarr.xr11c2_q)=0 v(xsram.xarr.xr11c2_qb)={vdd_low} v(xsram.xarr.xr11c3_q)=0 v(xsram.xarr.xr11c3_qb)={vdd_low}
.ic v(xsram.xarr.xr11c4_q)=0 v(xsram.xarr.xr11c4_qb)={vdd_low} v(xsram.xarr.xr11c5_q)=0 v(xsram.xarr.xr11c5_qb)={vdd_low} v(xsram.xarr.xr11c6_q)=0 v(xsram.xarr.xr11c6_qb)={vdd_low} v(xsram.xarr.xr11c7_q)=0 v(xsram.xarr.xr11c7_qb)={vdd_low}
.ic v(xsram.xarr.xr11c8_q)=0 v(xsram.xarr.xr11c8_qb)={vdd_low} v(xsram.xarr.xr11c9_q)=0 v(xsram.xarr.xr11c9_qb)={vdd_low} v(xsram.xarr.xr11c10_q)=0 v(xsram.xarr.xr11c10_qb)={vdd_low} v(xsram.xarr.xr11c11_q)=0 v(xsram.xarr.xr11c11_qb)={vdd_low}
.ic v(xsram.xarr.xr11c12_q)=0 v(xsram.xarr.xr11c12_qb)={vdd_low} v(xsram.xarr.xr11c13_q)=0 v(xsram.xarr.xr11c13_qb)={vdd_low} v(xsram.xarr.xr11c14_q)=0 v(xsram.xarr.xr11c14_qb)={vdd_low} v(xsram.xarr.xr11c15_q)=0 v(xsram.xarr.xr11c15_qb)={vdd_low}
.ic v(xsram.xarr.xr12c0_q)=0 v(xsram.xarr.xr12c0_qb)={vdd_low} v(xsram.xarr.xr12c1_q)=0 v(xsram.xarr.xr12c1_qb)={vdd_low} v(xsram.xarr.xr12c2_q)=0 v(xsram.xarr.xr12c2_qb)={vdd_low} v(xsram.xarr.xr12c3_q)=0 v(xsram.xarr.xr12c3_qb)={vdd_low}
.ic v(xsram.xarr.xr12c4_q)=0 v(xsram.xarr.xr12c4_qb)={vdd_low} v(xsram.xarr.xr12c5_q)=0 v(xsram.xarr.xr12c5_qb)={vdd_low} v(xsram.xarr.xr12c6_q)=0 v(xsram.xarr.xr12c6_qb)={vdd_low} v(xsram.xarr.xr12c7_q)=0 v(xsram.xarr.xr12c7_qb)={vdd_low}
.ic v(xsram.xarr.xr12c8_q)=0 v(xsram.xarr.xr12c8_qb)={vdd_low} v(xsram.xarr.xr12c9_q)=0 v(xsram.xarr.xr12c9_qb)={vdd_low} v(xsram.xarr.xr12c10_q)=0 v(xsram.xarr.xr12c10_qb)={vdd_low} v(xsram.xarr.xr12c11_q)=0 v(xsram.xarr.xr12c11_qb)={vdd_low}
.ic v(xsram.xarr.xr12c12_q)=0 v(xsram.xarr.xr12c12_qb)={vdd_low} v(xsram.xarr.xr12c13_q)=0 v(xsram.xarr.xr12c13_qb)={vdd_low} v(xsram.xarr.xr12c14_q)=0 v(xsram.xarr.xr12c14_qb)={vdd_low} v(xsram.xarr.xr12c15_q)=0 v(xsram.xarr.xr12c15_qb)={vdd_low}
.ic v(xsram.xarr.xr13c0_q)=0 v(xsram.xarr.xr13c0_qb)={vdd_low} v(xsram.xarr.xr13c1_q)=0 v(xsram.xarr.xr13c1_qb)={vdd_low} v(xsram.xarr.xr13c2_q)=0 v(xsram.xarr.xr13c2_qb)={vdd_low} v(xsram.xarr.xr13c3_q)=0 v(xsram.xarr.xr13c3_qb)={vdd_low}
.ic v(xsram.xarr.xr13c4_q)=0 v(xsram.xarr.xr13c4_qb)={vdd_low} v(xsram.xarr.xr13c5_q)=0 v(xsram.xarr.xr13c5_qb)={vdd_low} v(xsram.xarr.xr13c6_q)=0 v(xsram.xarr.xr13c6_qb)={vdd_low} v(xsram.xarr.xr13c7_q)=0 v(xsram.xarr.xr13c7_qb)={vdd_low}
.ic v(xsram.xarr.xr13c8_q)=0 v(xsram.xarr.xr13c8_qb)={vdd_low} v(xsram.xarr.xr13c9_q)=0 v(xsram.xarr.xr13c9_qb)={vdd_low} v(xsram.xarr.xr13c10_q)=0 v(xsram.xarr.xr13c10_qb)={vdd_low} v(xsram.xarr.xr13c11_q)=0 v(xsram.xarr.xr13c11_qb)={vdd_low}
.ic v(xsram.xarr.xr13c12_q)=0 v(xsram.xarr.xr13c12_qb)={vdd_low} v(xsram.xarr.xr13c13_q)=0 v(xsram.xarr.xr13c13_qb)={vdd_low} v(xsram.xarr.xr13c14_q)=0 v(xsram.xarr.xr13c14_qb)={vdd_low} v(xsram.xarr.xr13c15_q)=0 v(xsram.xarr.xr13c15_qb)={vdd_low}
.ic v(xsram.xarr.xr14c0_q)=0 v(xsram.xarr.xr14c0_qb)={vdd_low} v(xsram.xarr.xr14c1_q)=0 v(xsram.xarr.xr14c1_qb)={vdd_low} v(xsram.xarr.xr14c2_q)=0 v(xsram.xarr.xr14c2_qb)={vdd_low} v(xsram.xarr.xr14c3_q)=0 v(xsram.xarr.xr14c3_qb)={vdd_low}
.ic v(xsram.xarr.xr14c4_q)=0 v(xsram.xarr.xr14c4_qb)={vdd_low} v(xsram.xarr.xr14c5_q)=0 v(xsram.xarr.xr14c5_qb)={vdd_low} v(xsram.xarr.xr14c6_q)=0 v(xsram.xarr.xr14c6_qb)={vdd_low} v(xsram.xarr.xr14c7_q)=0 v(xsram.xarr.xr14c7_qb)={vdd_low}
.ic v(xsram.xarr.xr14c8_q)=0 v(xsram.xarr.xr14c8_qb)={vdd_low} v(xsram.xarr.xr14c9_q)=0 v(xsram.xarr.xr14c9_qb)={vdd_low} v(xsram.xarr.xr14c10_q)=0 v(xsram.xarr.xr14c10_qb)={vdd_low} v(xsram.xarr.xr14c11_q)=0 v(xsram.xarr.xr14c11_qb)={vdd_low}
.ic v(xsram.xarr.xr14c12_q)=0 v(xsram.xarr.xr14c12_qb)={vdd_low} v(xsram.xarr.xr14c13_q)=0 v(xsram.xarr.xr14c13_qb)={vdd_low} v(xsram.xarr.xr14c14_q)=0 v(xsram.xarr.xr14c14_qb)={vdd_low} v(xsram.xarr.xr14c15_q)=0 v(xsram.xarr.xr14c15_qb)={vdd_low}
.ic v(xsram.xarr.xr15c0_q)=0 v(xsram.xarr.xr15c0_qb)={vdd_low} v(xsram.xarr.xr15c1_q)=0 v(xsram.xarr.xr15c1_qb)={vdd_low} v(xsram.xarr.xr15c2_q)=0 v(xsram.xarr.xr15c2_qb)={vdd_low} v(xsram.xarr.xr15c3_q)=0 v(xsram.xarr.xr15c3_qb)={vdd_low}
.ic v(xsram.xarr.xr15c4_q)=0 v(xsram.xarr.xr15c4_qb)={vdd_low} v(xsram.xarr.xr15c5_q)=0 v(xsram.xarr.xr15c5_qb)={vdd_low} v(xsram.xarr.xr15c6_q)=0 v(xsram.xarr.xr15c6_qb)={vdd_low} v(xsram.xarr.xr15c7_q)=0 v(xsram.xarr.xr15c7_qb)={vdd_low}
.ic v(xsram.xarr.xr15c8_q)=0 v(xsram.xarr.xr15c8_qb)={vdd_low} v(xsram.xarr.xr15c9_q)=0 v(xsram.xarr.xr15c9_qb)={vdd_low} v(xsram.xarr.xr15c10_q)=0 v(xsram.xarr.xr15c10_qb)={vdd_low} v(xsram.xarr.xr15c11_q)=0 v(xsram.xarr.xr15c11_qb)={vdd_low}
.ic v(xsram.xarr.xr15c12_q)=0 v(xsram.xarr.xr15c12_qb)={vdd_low} v(xsram.xarr.xr15c13_q)=0 v(xsram.xarr.xr15c13_qb)={vdd_low} v(xsram.xarr.xr15c14_q)=0 v(xsram.xarr.xr15c14_qb)={vdd_low} v(xsram.xarr.xr15c15_q)=0 v(xsram.xarr.xr15c15_qb)={vdd_low}
.ic v(xsram.xcol.xsa0_hold)=0 v(xsram.xcol.xsa0_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa1_hold)=0 v(xsram.xcol.xsa1_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa2_hold)=0 v(xsram.xcol.xsa2_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa3_hold)=0 v(xsram.xcol.xsa3_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa4_hold)=0 v(xsram.xcol.xsa4_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa5_hold)=0 v(xsram.xcol.xsa5_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa6_hold)=0 v(xsram.xcol.xsa6_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa7_hold)=0 v(xsram.xcol.xsa7_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa8_hold)=0 v(xsram.xcol.xsa8_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa9_hold)=0 v(xsram.xcol.xsa9_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa10_hold)=0 v(xsram.xcol.xsa10_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa11_hold)=0 v(xsram.xcol.xsa11_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa12_hold)=0 v(xsram.xcol.xsa12_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa13_hold)=0 v(xsram.xcol.xsa13_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa14_hold)=0 v(xsram.xcol.xsa14_hold_b)={vdd_low}
.ic v(xsram.xcol.xsa15_hold)=0 v(xsram.xcol.xsa15_hold_b)={vdd_low}
.ic v(xsram.xrce.s)={vdd_low}
.ic v(xsram.xrwe.s)={vdd_low}
.ic v(xsram.xra0.s)={vdd_low}
.ic v(xsram.xra1.s)={vdd_low}
.ic v(xsram.xra2.s)={vdd_low}
.ic v(xsram.xra3.s)={vdd_low}
.ic v(xsram.xrd0.s)={vdd_low}
.ic v(xsram.xrd1.s)={vdd_low}
.ic v(xsram.xrd2.s)={vdd_low}
.ic v(xsram.xrd3.s)={vdd_low}
.ic v(xsram.xrd4.s)={vdd_low}
.ic v(xsram.xrd5.s)={vdd_low}
.ic v(xsram.xrd6.s)={vdd_low}
.ic v(xsram.xrd7.s)={vdd_low}
.ic v(xsram.xrd8.s)={vdd_low}
.ic v(xsram.xrd9.s)={vdd_low}
.ic v(xsram.xrd10.s)={vdd_low}
.ic v(xsram.xrd11.s)={vdd_low}
.ic v(xsram.xrd12.s)={vdd_low}
.ic v(xsram.xrd13.s)={vdd_low}
.ic v(xsram.xrd14.s)={vdd_low}
.ic v(xsram.xrd15.s)={vdd_low}
.ic v(xsram.xctl.xtq.s)={vdd_low}
.ic v(xsram.RQ)={vdd_low} v(xsram.RQB)=0
.ic v(xsram.xctl.act)=0 v(xsram.xctl.act_b)={vdd_low}
.ic v(xsram.xwpg.wpulse_b)={vdd_low} v(xsram.xwpg.pulse_int)=0

Xsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE vdd 0 welltimed_sram

.control
option num_threads=1
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(Vdd) v(vdd)
tran 0.2n 450.000n
let supply = v(vdd)[0]
let errors = 0
let q_1_b0 = -1
meas tran q_1_b0 find v(Q0) at=89.900n
if q_1_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b1 = -1
meas tran q_1_b1 find v(Q1) at=89.900n
if (q_1_b1 > 0.3 * supply) | (q_1_b1 < -0.5)
  let errors = errors + 1
end
let q_1_b2 = -1
meas tran q_1_b2 find v(Q2) at=89.900n
if q_1_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b3 = -1
meas tran q_1_b3 find v(Q3) at=89.900n
if (q_1_b3 > 0.3 * supply) | (q_1_b3 < -0.5)
  let errors = errors + 1
end
let q_1_b4 = -1
meas tran q_1_b4 find v(Q4) at=89.900n
if q_1_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b5 = -1
meas tran q_1_b5 find v(Q5) at=89.900n
if (q_1_b5 > 0.3 * supply) | (q_1_b5 < -0.5)
  let errors = errors + 1
end
let q_1_b6 = -1
meas tran q_1_b6 find v(Q6) at=89.900n
if q_1_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b7 = -1
meas tran q_1_b7 find v(Q7) at=89.900n
if (q_1_b7 > 0.3 * supply) | (q_1_b7 < -0.5)
  let errors = errors + 1
end
let q_1_b8 = -1
meas tran q_1_b8 find v(Q8) at=89.900n
if q_1_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b9 = -1
meas tran q_1_b9 find v(Q9) at=89.900n
if (q_1_b9 > 0.3 * supply) | (q_1_b9 < -0.5)
  let errors = errors + 1
end
let q_1_b10 = -1
meas tran q_1_b10 find v(Q10) at=89.900n
if q_1_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b11 = -1
meas tran q_1_b11 find v(Q11) at=89.900n
if (q_1_b11 > 0.3 * supply) | (q_1_b11 < -0.5)
  let errors = errors + 1
end
let q_1_b12 = -1
meas tran q_1_b12 find v(Q12) at=89.900n
if q_1_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b13 = -1
meas tran q_1_b13 find v(Q13) at=89.900n
if (q_1_b13 > 0.3 * supply) | (q_1_b13 < -0.5)
  let errors = errors + 1
end
let q_1_b14 = -1
meas tran q_1_b14 find v(Q14) at=89.900n
if q_1_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_1_b15 = -1
meas tran q_1_b15 find v(Q15) at=89.900n
if (q_1_b15 > 0.3 * supply) | (q_1_b15 < -0.5)
  let errors = errors + 1
end
let q_3_b0 = -1
meas tran q_3_b0 find v(Q0) at=129.900n
if q_3_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b1 = -1
meas tran q_3_b1 find v(Q1) at=129.900n
if (q_3_b1 > 0.3 * supply) | (q_3_b1 < -0.5)
  let errors = errors + 1
end
let q_3_b2 = -1
meas tran q_3_b2 find v(Q2) at=129.900n
if q_3_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b3 = -1
meas tran q_3_b3 find v(Q3) at=129.900n
if (q_3_b3 > 0.3 * supply) | (q_3_b3 < -0.5)
  let errors = errors + 1
end
let q_3_b4 = -1
meas tran q_3_b4 find v(Q4) at=129.900n
if q_3_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b5 = -1
meas tran q_3_b5 find v(Q5) at=129.900n
if (q_3_b5 > 0.3 * supply) | (q_3_b5 < -0.5)
  let errors = errors + 1
end
let q_3_b6 = -1
meas tran q_3_b6 find v(Q6) at=129.900n
if q_3_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b7 = -1
meas tran q_3_b7 find v(Q7) at=129.900n
if (q_3_b7 > 0.3 * supply) | (q_3_b7 < -0.5)
  let errors = errors + 1
end
let q_3_b8 = -1
meas tran q_3_b8 find v(Q8) at=129.900n
if q_3_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b9 = -1
meas tran q_3_b9 find v(Q9) at=129.900n
if (q_3_b9 > 0.3 * supply) | (q_3_b9 < -0.5)
  let errors = errors + 1
end
let q_3_b10 = -1
meas tran q_3_b10 find v(Q10) at=129.900n
if q_3_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b11 = -1
meas tran q_3_b11 find v(Q11) at=129.900n
if (q_3_b11 > 0.3 * supply) | (q_3_b11 < -0.5)
  let errors = errors + 1
end
let q_3_b12 = -1
meas tran q_3_b12 find v(Q12) at=129.900n
if q_3_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b13 = -1
meas tran q_3_b13 find v(Q13) at=129.900n
if (q_3_b13 > 0.3 * supply) | (q_3_b13 < -0.5)
  let errors = errors + 1
end
let q_3_b14 = -1
meas tran q_3_b14 find v(Q14) at=129.900n
if q_3_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_3_b15 = -1
meas tran q_3_b15 find v(Q15) at=129.900n
if (q_3_b15 > 0.3 * supply) | (q_3_b15 < -0.5)
  let errors = errors + 1
end
let q_5_b0 = -1
meas tran q_5_b0 find v(Q0) at=169.900n
if (q_5_b0 > 0.3 * supply) | (q_5_b0 < -0.5)
  let errors = errors + 1
end
let q_5_b1 = -1
meas tran q_5_b1 find v(Q1) at=169.900n
if q_5_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b2 = -1
meas tran q_5_b2 find v(Q2) at=169.900n
if (q_5_b2 > 0.3 * supply) | (q_5_b2 < -0.5)
  let errors = errors + 1
end
let q_5_b3 = -1
meas tran q_5_b3 find v(Q3) at=169.900n
if q_5_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b4 = -1
meas tran q_5_b4 find v(Q4) at=169.900n
if (q_5_b4 > 0.3 * supply) | (q_5_b4 < -0.5)
  let errors = errors + 1
end
let q_5_b5 = -1
meas tran q_5_b5 find v(Q5) at=169.900n
if q_5_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b6 = -1
meas tran q_5_b6 find v(Q6) at=169.900n
if (q_5_b6 > 0.3 * supply) | (q_5_b6 < -0.5)
  let errors = errors + 1
end
let q_5_b7 = -1
meas tran q_5_b7 find v(Q7) at=169.900n
if q_5_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b8 = -1
meas tran q_5_b8 find v(Q8) at=169.900n
if (q_5_b8 > 0.3 * supply) | (q_5_b8 < -0.5)
  let errors = errors + 1
end
let q_5_b9 = -1
meas tran q_5_b9 find v(Q9) at=169.900n
if q_5_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b10 = -1
meas tran q_5_b10 find v(Q10) at=169.900n
if (q_5_b10 > 0.3 * supply) | (q_5_b10 < -0.5)
  let errors = errors + 1
end
let q_5_b11 = -1
meas tran q_5_b11 find v(Q11) at=169.900n
if q_5_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b12 = -1
meas tran q_5_b12 find v(Q12) at=169.900n
if (q_5_b12 > 0.3 * supply) | (q_5_b12 < -0.5)
  let errors = errors + 1
end
let q_5_b13 = -1
meas tran q_5_b13 find v(Q13) at=169.900n
if q_5_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_5_b14 = -1
meas tran q_5_b14 find v(Q14) at=169.900n
if (q_5_b14 > 0.3 * supply) | (q_5_b14 < -0.5)
  let errors = errors + 1
end
let q_5_b15 = -1
meas tran q_5_b15 find v(Q15) at=169.900n
if q_5_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b0 = -1
meas tran q_7_b0 find v(Q0) at=209.900n
if (q_7_b0 > 0.3 * supply) | (q_7_b0 < -0.5)
  let errors = errors + 1
end
let q_7_b1 = -1
meas tran q_7_b1 find v(Q1) at=209.900n
if q_7_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b2 = -1
meas tran q_7_b2 find v(Q2) at=209.900n
if (q_7_b2 > 0.3 * supply) | (q_7_b2 < -0.5)
  let errors = errors + 1
end
let q_7_b3 = -1
meas tran q_7_b3 find v(Q3) at=209.900n
if q_7_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b4 = -1
meas tran q_7_b4 find v(Q4) at=209.900n
if (q_7_b4 > 0.3 * supply) | (q_7_b4 < -0.5)
  let errors = errors + 1
end
let q_7_b5 = -1
meas tran q_7_b5 find v(Q5) at=209.900n
if q_7_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b6 = -1
meas tran q_7_b6 find v(Q6) at=209.900n
if (q_7_b6 > 0.3 * supply) | (q_7_b6 < -0.5)
  let errors = errors + 1
end
let q_7_b7 = -1
meas tran q_7_b7 find v(Q7) at=209.900n
if q_7_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b8 = -1
meas tran q_7_b8 find v(Q8) at=209.900n
if (q_7_b8 > 0.3 * supply) | (q_7_b8 < -0.5)
  let errors = errors + 1
end
let q_7_b9 = -1
meas tran q_7_b9 find v(Q9) at=209.900n
if q_7_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b10 = -1
meas tran q_7_b10 find v(Q10) at=209.900n
if (q_7_b10 > 0.3 * supply) | (q_7_b10 < -0.5)
  let errors = errors + 1
end
let q_7_b11 = -1
meas tran q_7_b11 find v(Q11) at=209.900n
if q_7_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b12 = -1
meas tran q_7_b12 find v(Q12) at=209.900n
if (q_7_b12 > 0.3 * supply) | (q_7_b12 < -0.5)
  let errors = errors + 1
end
let q_7_b13 = -1
meas tran q_7_b13 find v(Q13) at=209.900n
if q_7_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_7_b14 = -1
meas tran q_7_b14 find v(Q14) at=209.900n
if (q_7_b14 > 0.3 * supply) | (q_7_b14 < -0.5)
  let errors = errors + 1
end
let q_7_b15 = -1
meas tran q_7_b15 find v(Q15) at=209.900n
if q_7_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b0 = -1
meas tran q_9_b0 find v(Q0) at=249.900n
if (q_9_b0 > 0.3 * supply) | (q_9_b0 < -0.5)
  let errors = errors + 1
end
let q_9_b1 = -1
meas tran q_9_b1 find v(Q1) at=249.900n
if q_9_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b2 = -1
meas tran q_9_b2 find v(Q2) at=249.900n
if (q_9_b2 > 0.3 * supply) | (q_9_b2 < -0.5)
  let errors = errors + 1
end
let q_9_b3 = -1
meas tran q_9_b3 find v(Q3) at=249.900n
if q_9_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b4 = -1
meas tran q_9_b4 find v(Q4) at=249.900n
if (q_9_b4 > 0.3 * supply) | (q_9_b4 < -0.5)
  let errors = errors + 1
end
let q_9_b5 = -1
meas tran q_9_b5 find v(Q5) at=249.900n
if q_9_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b6 = -1
meas tran q_9_b6 find v(Q6) at=249.900n
if (q_9_b6 > 0.3 * supply) | (q_9_b6 < -0.5)
  let errors = errors + 1
end
let q_9_b7 = -1
meas tran q_9_b7 find v(Q7) at=249.900n
if q_9_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b8 = -1
meas tran q_9_b8 find v(Q8) at=249.900n
if (q_9_b8 > 0.3 * supply) | (q_9_b8 < -0.5)
  let errors = errors + 1
end
let q_9_b9 = -1
meas tran q_9_b9 find v(Q9) at=249.900n
if q_9_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b10 = -1
meas tran q_9_b10 find v(Q10) at=249.900n
if (q_9_b10 > 0.3 * supply) | (q_9_b10 < -0.5)
  let errors = errors + 1
end
let q_9_b11 = -1
meas tran q_9_b11 find v(Q11) at=249.900n
if q_9_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b12 = -1
meas tran q_9_b12 find v(Q12) at=249.900n
if (q_9_b12 > 0.3 * supply) | (q_9_b12 < -0.5)
  let errors = errors + 1
end
let q_9_b13 = -1
meas tran q_9_b13 find v(Q13) at=249.900n
if q_9_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_9_b14 = -1
meas tran q_9_b14 find v(Q14) at=249.900n
if (q_9_b14 > 0.3 * supply) | (q_9_b14 < -0.5)
  let errors = errors + 1
end
let q_9_b15 = -1
meas tran q_9_b15 find v(Q15) at=249.900n
if q_9_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b0 = -1
meas tran q_11_b0 find v(Q0) at=289.900n
if q_11_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b1 = -1
meas tran q_11_b1 find v(Q1) at=289.900n
if (q_11_b1 > 0.3 * supply) | (q_11_b1 < -0.5)
  let errors = errors + 1
end
let q_11_b2 = -1
meas tran q_11_b2 find v(Q2) at=289.900n
if q_11_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b3 = -1
meas tran q_11_b3 find v(Q3) at=289.900n
if (q_11_b3 > 0.3 * supply) | (q_11_b3 < -0.5)
  let errors = errors + 1
end
let q_11_b4 = -1
meas tran q_11_b4 find v(Q4) at=289.900n
if q_11_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b5 = -1
meas tran q_11_b5 find v(Q5) at=289.900n
if (q_11_b5 > 0.3 * supply) | (q_11_b5 < -0.5)
  let errors = errors + 1
end
let q_11_b6 = -1
meas tran q_11_b6 find v(Q6) at=289.900n
if q_11_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b7 = -1
meas tran q_11_b7 find v(Q7) at=289.900n
if (q_11_b7 > 0.3 * supply) | (q_11_b7 < -0.5)
  let errors = errors + 1
end
let q_11_b8 = -1
meas tran q_11_b8 find v(Q8) at=289.900n
if q_11_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b9 = -1
meas tran q_11_b9 find v(Q9) at=289.900n
if (q_11_b9 > 0.3 * supply) | (q_11_b9 < -0.5)
  let errors = errors + 1
end
let q_11_b10 = -1
meas tran q_11_b10 find v(Q10) at=289.900n
if q_11_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b11 = -1
meas tran q_11_b11 find v(Q11) at=289.900n
if (q_11_b11 > 0.3 * supply) | (q_11_b11 < -0.5)
  let errors = errors + 1
end
let q_11_b12 = -1
meas tran q_11_b12 find v(Q12) at=289.900n
if q_11_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b13 = -1
meas tran q_11_b13 find v(Q13) at=289.900n
if (q_11_b13 > 0.3 * supply) | (q_11_b13 < -0.5)
  let errors = errors + 1
end
let q_11_b14 = -1
meas tran q_11_b14 find v(Q14) at=289.900n
if q_11_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_11_b15 = -1
meas tran q_11_b15 find v(Q15) at=289.900n
if (q_11_b15 > 0.3 * supply) | (q_11_b15 < -0.5)
  let errors = errors + 1
end
let q_13_b0 = -1
meas tran q_13_b0 find v(Q0) at=329.900n
if q_13_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b1 = -1
meas tran q_13_b1 find v(Q1) at=329.900n
if (q_13_b1 > 0.3 * supply) | (q_13_b1 < -0.5)
  let errors = errors + 1
end
let q_13_b2 = -1
meas tran q_13_b2 find v(Q2) at=329.900n
if q_13_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b3 = -1
meas tran q_13_b3 find v(Q3) at=329.900n
if (q_13_b3 > 0.3 * supply) | (q_13_b3 < -0.5)
  let errors = errors + 1
end
let q_13_b4 = -1
meas tran q_13_b4 find v(Q4) at=329.900n
if q_13_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b5 = -1
meas tran q_13_b5 find v(Q5) at=329.900n
if (q_13_b5 > 0.3 * supply) | (q_13_b5 < -0.5)
  let errors = errors + 1
end
let q_13_b6 = -1
meas tran q_13_b6 find v(Q6) at=329.900n
if q_13_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b7 = -1
meas tran q_13_b7 find v(Q7) at=329.900n
if (q_13_b7 > 0.3 * supply) | (q_13_b7 < -0.5)
  let errors = errors + 1
end
let q_13_b8 = -1
meas tran q_13_b8 find v(Q8) at=329.900n
if q_13_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b9 = -1
meas tran q_13_b9 find v(Q9) at=329.900n
if (q_13_b9 > 0.3 * supply) | (q_13_b9 < -0.5)
  let errors = errors + 1
end
let q_13_b10 = -1
meas tran q_13_b10 find v(Q10) at=329.900n
if q_13_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b11 = -1
meas tran q_13_b11 find v(Q11) at=329.900n
if (q_13_b11 > 0.3 * supply) | (q_13_b11 < -0.5)
  let errors = errors + 1
end
let q_13_b12 = -1
meas tran q_13_b12 find v(Q12) at=329.900n
if q_13_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b13 = -1
meas tran q_13_b13 find v(Q13) at=329.900n
if (q_13_b13 > 0.3 * supply) | (q_13_b13 < -0.5)
  let errors = errors + 1
end
let q_13_b14 = -1
meas tran q_13_b14 find v(Q14) at=329.900n
if q_13_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_13_b15 = -1
meas tran q_13_b15 find v(Q15) at=329.900n
if (q_13_b15 > 0.3 * supply) | (q_13_b15 < -0.5)
  let errors = errors + 1
end
let q_15_b0 = -1
meas tran q_15_b0 find v(Q0) at=369.900n
if q_15_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b1 = -1
meas tran q_15_b1 find v(Q1) at=369.900n
if (q_15_b1 > 0.3 * supply) | (q_15_b1 < -0.5)
  let errors = errors + 1
end
let q_15_b2 = -1
meas tran q_15_b2 find v(Q2) at=369.900n
if q_15_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b3 = -1
meas tran q_15_b3 find v(Q3) at=369.900n
if (q_15_b3 > 0.3 * supply) | (q_15_b3 < -0.5)
  let errors = errors + 1
end
let q_15_b4 = -1
meas tran q_15_b4 find v(Q4) at=369.900n
if q_15_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b5 = -1
meas tran q_15_b5 find v(Q5) at=369.900n
if (q_15_b5 > 0.3 * supply) | (q_15_b5 < -0.5)
  let errors = errors + 1
end
let q_15_b6 = -1
meas tran q_15_b6 find v(Q6) at=369.900n
if q_15_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b7 = -1
meas tran q_15_b7 find v(Q7) at=369.900n
if (q_15_b7 > 0.3 * supply) | (q_15_b7 < -0.5)
  let errors = errors + 1
end
let q_15_b8 = -1
meas tran q_15_b8 find v(Q8) at=369.900n
if q_15_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b9 = -1
meas tran q_15_b9 find v(Q9) at=369.900n
if (q_15_b9 > 0.3 * supply) | (q_15_b9 < -0.5)
  let errors = errors + 1
end
let q_15_b10 = -1
meas tran q_15_b10 find v(Q10) at=369.900n
if q_15_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b11 = -1
meas tran q_15_b11 find v(Q11) at=369.900n
if (q_15_b11 > 0.3 * supply) | (q_15_b11 < -0.5)
  let errors = errors + 1
end
let q_15_b12 = -1
meas tran q_15_b12 find v(Q12) at=369.900n
if q_15_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b13 = -1
meas tran q_15_b13 find v(Q13) at=369.900n
if (q_15_b13 > 0.3 * supply) | (q_15_b13 < -0.5)
  let errors = errors + 1
end
let q_15_b14 = -1
meas tran q_15_b14 find v(Q14) at=369.900n
if q_15_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_15_b15 = -1
meas tran q_15_b15 find v(Q15) at=369.900n
if (q_15_b15 > 0.3 * supply) | (q_15_b15 < -0.5)
  let errors = errors + 1
end
let q_17_b0 = -1
meas tran q_17_b0 find v(Q0) at=409.900n
if (q_17_b0 > 0.3 * supply) | (q_17_b0 < -0.5)
  let errors = errors + 1
end
let q_17_b1 = -1
meas tran q_17_b1 find v(Q1) at=409.900n
if q_17_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b2 = -1
meas tran q_17_b2 find v(Q2) at=409.900n
if (q_17_b2 > 0.3 * supply) | (q_17_b2 < -0.5)
  let errors = errors + 1
end
let q_17_b3 = -1
meas tran q_17_b3 find v(Q3) at=409.900n
if q_17_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b4 = -1
meas tran q_17_b4 find v(Q4) at=409.900n
if (q_17_b4 > 0.3 * supply) | (q_17_b4 < -0.5)
  let errors = errors + 1
end
let q_17_b5 = -1
meas tran q_17_b5 find v(Q5) at=409.900n
if q_17_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b6 = -1
meas tran q_17_b6 find v(Q6) at=409.900n
if (q_17_b6 > 0.3 * supply) | (q_17_b6 < -0.5)
  let errors = errors + 1
end
let q_17_b7 = -1
meas tran q_17_b7 find v(Q7) at=409.900n
if q_17_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b8 = -1
meas tran q_17_b8 find v(Q8) at=409.900n
if (q_17_b8 > 0.3 * supply) | (q_17_b8 < -0.5)
  let errors = errors + 1
end
let q_17_b9 = -1
meas tran q_17_b9 find v(Q9) at=409.900n
if q_17_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b10 = -1
meas tran q_17_b10 find v(Q10) at=409.900n
if (q_17_b10 > 0.3 * supply) | (q_17_b10 < -0.5)
  let errors = errors + 1
end
let q_17_b11 = -1
meas tran q_17_b11 find v(Q11) at=409.900n
if q_17_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b12 = -1
meas tran q_17_b12 find v(Q12) at=409.900n
if (q_17_b12 > 0.3 * supply) | (q_17_b12 < -0.5)
  let errors = errors + 1
end
let q_17_b13 = -1
meas tran q_17_b13 find v(Q13) at=409.900n
if q_17_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_17_b14 = -1
meas tran q_17_b14 find v(Q14) at=409.900n
if (q_17_b14 > 0.3 * supply) | (q_17_b14 < -0.5)
  let errors = errors + 1
end
let q_17_b15 = -1
meas tran q_17_b15 find v(Q15) at=409.900n
if q_17_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b0 = -1
meas tran q_19_b0 find v(Q0) at=449.900n
if (q_19_b0 > 0.3 * supply) | (q_19_b0 < -0.5)
  let errors = errors + 1
end
let q_19_b1 = -1
meas tran q_19_b1 find v(Q1) at=449.900n
if q_19_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b2 = -1
meas tran q_19_b2 find v(Q2) at=449.900n
if (q_19_b2 > 0.3 * supply) | (q_19_b2 < -0.5)
  let errors = errors + 1
end
let q_19_b3 = -1
meas tran q_19_b3 find v(Q3) at=449.900n
if q_19_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b4 = -1
meas tran q_19_b4 find v(Q4) at=449.900n
if (q_19_b4 > 0.3 * supply) | (q_19_b4 < -0.5)
  let errors = errors + 1
end
let q_19_b5 = -1
meas tran q_19_b5 find v(Q5) at=449.900n
if q_19_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b6 = -1
meas tran q_19_b6 find v(Q6) at=449.900n
if (q_19_b6 > 0.3 * supply) | (q_19_b6 < -0.5)
  let errors = errors + 1
end
let q_19_b7 = -1
meas tran q_19_b7 find v(Q7) at=449.900n
if q_19_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b8 = -1
meas tran q_19_b8 find v(Q8) at=449.900n
if (q_19_b8 > 0.3 * supply) | (q_19_b8 < -0.5)
  let errors = errors + 1
end
let q_19_b9 = -1
meas tran q_19_b9 find v(Q9) at=449.900n
if q_19_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b10 = -1
meas tran q_19_b10 find v(Q10) at=449.900n
if (q_19_b10 > 0.3 * supply) | (q_19_b10 < -0.5)
  let errors = errors + 1
end
let q_19_b11 = -1
meas tran q_19_b11 find v(Q11) at=449.900n
if q_19_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b12 = -1
meas tran q_19_b12 find v(Q12) at=449.900n
if (q_19_b12 > 0.3 * supply) | (q_19_b12 < -0.5)
  let errors = errors + 1
end
let q_19_b13 = -1
meas tran q_19_b13 find v(Q13) at=449.900n
if q_19_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_19_b14 = -1
meas tran q_19_b14 find v(Q14) at=449.900n
if (q_19_b14 > 0.3 * supply) | (q_19_b14 < -0.5)
  let errors = errors + 1
end
let q_19_b15 = -1
meas tran q_19_b15 find v(Q15) at=449.900n
if q_19_b15 < 0.7 * supply
  let errors = errors + 1
end
let idd = 1
meas tran idd avg i(Vdd) from=49.800n to=449.800n
let idd_avg = -idd * 1e6
echo "errors = $&errors"
echo "idd_avg_ua = $&idd_avg"
quit 0
.endc
.end
