welltimed-sram pattern_1v2: checkerboard, inverse rows 0 and 15, read back
.include $ROOT/cells/welltimed_sram.spice

Vdd vdd 0 {vdd}
* pins through 1 kohm, 50 ps edges
Vclk clk_src 0 PWL(0 {0} 2.500n {0} 2.550n {vdd} 5.000n {vdd} 5.050n {0} 7.500n {0} 7.550n {vdd} 10.000n {vdd} 10.050n {0} 12.500n {0} 12.550n {vdd} 15.000n {vdd} 15.050n {0} 17.500n {0} 17.550n {vdd} 20.000n {vdd} 20.050n {0} 22.500n {0} 22.550n {vdd} 25.000n {vdd} 25.050n {0} 27.500n {0} 27.550n {vdd} 30.000n {vdd} 30.050n {0} 32.500n {0} 32.550n {vdd} 35.000n {vdd} 35.050n {0} 37.500n {0} 37.550n {vdd} 40.000n {vdd} 40.050n {0} 42.500n {0} 42.550n {vdd} 45.000n {vdd} 45.050n {0} 47.500n {0} 47.550n {vdd} 50.000n {vdd} 50.050n {0} 52.500n {0} 52.550n {vdd} 55.000n {vdd} 55.050n {0} 57.500n {0} 57.550n {vdd} 60.000n {vdd} 60.050n {0} 62.500n {0} 62.550n {vdd} 65.000n {vdd} 65.050n {0} 67.500n {0} 67.550n {vdd} 70.000n {vdd} 70.050n {0} 72.500n {0} 72.550n {vdd} 75.000n {vdd} 75.050n {0} 77.500n {0} 77.550n {vdd} 80.000n {vdd} 80.050n {0} 82.500n {0} 82.550n {vdd} 85.000n {vdd} 85.050n {0} 87.500n {0} 87.550n {vdd} 90.000n {vdd} 90.050n {0} 92.500n {0} 92.550n {vdd} 95.000n {vdd} 95.050n {0} 97.500n {0} 97.550n {vdd} 100.000n {vdd} 100.050n {0} 102.500n {0} 102.550n {vdd} 105.000n {vdd} 105.050n {0} 107.500n {0} 107.550n {vdd} 110.000n {vdd} 110.050n {0} 112.500n {0} 112.550n {vdd} 115.000n {vdd} 115.050n {0} 117.500n {0} 117.550n {vdd} 120.000n {vdd} 120.050n {0} 122.500n {0} 122.550n {vdd} 125.000n {vdd} 125.050n {0} 127.500n {0} 127.550n {vdd} 130.000n {vdd} 130.050n {0} 132.500n {0} 132.550n {vdd} 135.000n {vdd} 135.050n {0} 137.500n {0} 137.550n {vdd} 140.000n {vdd} 140.050n {0} 142.500n {0} 142.550n {vdd} 145.000n {vdd} 145.050n {0} 147.500n {0} 147.550n {vdd} 150.000n {vdd} 150.050n {0} 152.500n {0} 152.550n {vdd} 155.000n {vdd} 155.050n {0} 157.500n {0} 157.550n {vdd} 160.000n {vdd} 160.050n {0} 162.500n {0} 162.550n {vdd} 165.000n {vdd} 165.050n {0} 167.500n {0} 167.550n {vdd} 170.000n {vdd} 170.050n {0} 172.500n {0} 172.550n {vdd} 175.000n {vdd} 175.050n {0} 177.500n {0} 177.550n {vdd} 180.000n {vdd} 180.050n {0} 182.500n {0} 182.550n {vdd} 185.000n {vdd} 185.050n {0})
Rclk clk_src CLK 1k
Vce ce_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 180.000n {vdd} 180.050n {0})
Rce ce_src CE 1k
Vwe we_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 100.000n {vdd} 100.050n {0})
Rwe we_src WE 1k
Va0 a0_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 90.000n {vdd} 90.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0} 105.000n {0} 105.050n {vdd} 110.000n {vdd} 110.050n {0} 115.000n {0} 115.050n {vdd} 120.000n {vdd} 120.050n {0} 125.000n {0} 125.050n {vdd} 130.000n {vdd} 130.050n {0} 135.000n {0} 135.050n {vdd} 140.000n {vdd} 140.050n {0} 145.000n {0} 145.050n {vdd} 150.000n {vdd} 150.050n {0} 155.000n {0} 155.050n {vdd} 160.000n {vdd} 160.050n {0} 165.000n {0} 165.050n {vdd} 170.000n {vdd} 170.050n {0} 175.000n {0} 175.050n {vdd} 180.000n {vdd} 180.050n {0})
Ra0 a0_src A0 1k
Va1 a1_src 0 PWL(0 {0} 20.000n {0} 20.050n {vdd} 30.000n {vdd} 30.050n {0} 40.000n {0} 40.050n {vdd} 50.000n {vdd} 50.050n {0} 60.000n {0} 60.050n {vdd} 70.000n {vdd} 70.050n {0} 80.000n {0} 80.050n {vdd} 90.000n {vdd} 90.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0} 110.000n {0} 110.050n {vdd} 120.000n {vdd} 120.050n {0} 130.000n {0} 130.050n {vdd} 140.000n {vdd} 140.050n {0} 150.000n {0} 150.050n {vdd} 160.000n {vdd} 160.050n {0} 170.000n {0} 170.050n {vdd} 180.000n {vdd} 180.050n {0})
Ra1 a1_src A1 1k
Va2 a2_src 0 PWL(0 {0} 30.000n {0} 30.050n {vdd} 50.000n {vdd} 50.050n {0} 70.000n {0} 70.050n {vdd} 90.000n {vdd} 90.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0} 120.000n {0} 120.050n {vdd} 140.000n {vdd} 140.050n {0} 160.000n {0} 160.050n {vdd} 180.000n {vdd} 180.050n {0})
Ra2 a2_src A2 1k
Va3 a3_src 0 PWL(0 {0} 50.000n {0} 50.050n {vdd} 90.000n {vdd} 90.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0} 140.000n {0} 140.050n {vdd} 180.000n {vdd} 180.050n {0})
Ra3 a3_src A3 1k
Vd0 d0_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd0 d0_src D0 1k
Vd1 d1_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd1 d1_src D1 1k
Vd2 d2_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd2 d2_src D2 1k
Vd3 d3_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd3 d3_src D3 1k
Vd4 d4_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd4 d4_src D4 1k
Vd5 d5_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd5 d5_src D5 1k
Vd6 d6_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd6 d6_src D6 1k
Vd7 d7_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd7 d7_src D7 1k
Vd8 d8_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd8 d8_src D8 1k
Vd9 d9_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd9 d9_src D9 1k
Vd10 d10_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd10 d10_src D10 1k
Vd11 d11_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd11 d11_src D11 1k
Vd12 d12_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd12 d12_src D12 1k
Vd13 d13_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
Rd13 d13_src D13 1k
Vd14 d14_src 0 PWL(0 {0} 10.000n {0} 10.050n {vdd} 15.000n {vdd} 15.050n {0} 20.000n {0} 20.050n {vdd} 25.000n {vdd} 25.050n {0} 30.000n {0} 30.050n {vdd} 35.000n {vdd} 35.050n {0} 40.000n {0} 40.050n {vdd} 45.000n {vdd} 45.050n {0} 50.000n {0} 50.050n {vdd} 55.000n {vdd} 55.050n {0} 60.000n {0} 60.050n {vdd} 65.000n {vdd} 65.050n {0} 70.000n {0} 70.050n {vdd} 75.000n {vdd} 75.050n {0} 80.000n {0} 80.050n {vdd} 85.000n {vdd} 85.050n {0} 95.000n {0} 95.050n {vdd} 100.000n {vdd} 100.050n {0})
Rd14 d14_src D14 1k
Vd15 d15_src 0 PWL(0 {0} 15.000n {0} 15.050n {vdd} 20.000n {vdd} 20.050n {0} 25.000n {0} 25.050n {vdd} 30.000n {vdd} 30.050n {0} 35.000n {0} 35.050n {vdd} 40.000n {vdd} 40.050n {0} 45.000n {0} 45.050n {vdd} 50.000n {vdd} 50.050n {0} 55.000n {0} 55.050n {vdd} 60.000n {vdd} 60.050n {0} 65.000n {0} 65.050n {vdd} 70.000n {vdd} 70.050n {0} 75.000n {0} 75.050n {vdd} 80.000n {vdd} 80.050n {0} 85.000n {0} 85.050n {vdd} 95.000n {vdd} 95.050n {0})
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

Xsram CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ LVMODE vdd 0 welltimed_sram

.control
option num_threads=1
save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(vdd)
tran 20p 183.000n
let supply = v(vdd)[0]
let errors = 0
let q_r0_b0 = -1
meas tran q_r0_b0 find v(Q0) at=107.400n
if (q_r0_b0 > 0.3 * supply) | (q_r0_b0 < -0.5)
  let errors = errors + 1
end
let q_r0_b1 = -1
meas tran q_r0_b1 find v(Q1) at=107.400n
if q_r0_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b2 = -1
meas tran q_r0_b2 find v(Q2) at=107.400n
if (q_r0_b2 > 0.3 * supply) | (q_r0_b2 < -0.5)
  let errors = errors + 1
end
let q_r0_b3 = -1
meas tran q_r0_b3 find v(Q3) at=107.400n
if q_r0_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b4 = -1
meas tran q_r0_b4 find v(Q4) at=107.400n
if (q_r0_b4 > 0.3 * supply) | (q_r0_b4 < -0.5)
  let errors = errors + 1
end
let q_r0_b5 = -1
meas tran q_r0_b5 find v(Q5) at=107.400n
if q_r0_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b6 = -1
meas tran q_r0_b6 find v(Q6) at=107.400n
if (q_r0_b6 > 0.3 * supply) | (q_r0_b6 < -0.5)
  let errors = errors + 1
end
let q_r0_b7 = -1
meas tran q_r0_b7 find v(Q7) at=107.400n
if q_r0_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b8 = -1
meas tran q_r0_b8 find v(Q8) at=107.400n
if (q_r0_b8 > 0.3 * supply) | (q_r0_b8 < -0.5)
  let errors = errors + 1
end
let q_r0_b9 = -1
meas tran q_r0_b9 find v(Q9) at=107.400n
if q_r0_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b10 = -1
meas tran q_r0_b10 find v(Q10) at=107.400n
if (q_r0_b10 > 0.3 * supply) | (q_r0_b10 < -0.5)
  let errors = errors + 1
end
let q_r0_b11 = -1
meas tran q_r0_b11 find v(Q11) at=107.400n
if q_r0_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b12 = -1
meas tran q_r0_b12 find v(Q12) at=107.400n
if (q_r0_b12 > 0.3 * supply) | (q_r0_b12 < -0.5)
  let errors = errors + 1
end
let q_r0_b13 = -1
meas tran q_r0_b13 find v(Q13) at=107.400n
if q_r0_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r0_b14 = -1
meas tran q_r0_b14 find v(Q14) at=107.400n
if (q_r0_b14 > 0.3 * supply) | (q_r0_b14 < -0.5)
  let errors = errors + 1
end
let q_r0_b15 = -1
meas tran q_r0_b15 find v(Q15) at=107.400n
if q_r0_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b0 = -1
meas tran q_r1_b0 find v(Q0) at=112.400n
if (q_r1_b0 > 0.3 * supply) | (q_r1_b0 < -0.5)
  let errors = errors + 1
end
let q_r1_b1 = -1
meas tran q_r1_b1 find v(Q1) at=112.400n
if q_r1_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b2 = -1
meas tran q_r1_b2 find v(Q2) at=112.400n
if (q_r1_b2 > 0.3 * supply) | (q_r1_b2 < -0.5)
  let errors = errors + 1
end
let q_r1_b3 = -1
meas tran q_r1_b3 find v(Q3) at=112.400n
if q_r1_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b4 = -1
meas tran q_r1_b4 find v(Q4) at=112.400n
if (q_r1_b4 > 0.3 * supply) | (q_r1_b4 < -0.5)
  let errors = errors + 1
end
let q_r1_b5 = -1
meas tran q_r1_b5 find v(Q5) at=112.400n
if q_r1_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b6 = -1
meas tran q_r1_b6 find v(Q6) at=112.400n
if (q_r1_b6 > 0.3 * supply) | (q_r1_b6 < -0.5)
  let errors = errors + 1
end
let q_r1_b7 = -1
meas tran q_r1_b7 find v(Q7) at=112.400n
if q_r1_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b8 = -1
meas tran q_r1_b8 find v(Q8) at=112.400n
if (q_r1_b8 > 0.3 * supply) | (q_r1_b8 < -0.5)
  let errors = errors + 1
end
let q_r1_b9 = -1
meas tran q_r1_b9 find v(Q9) at=112.400n
if q_r1_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b10 = -1
meas tran q_r1_b10 find v(Q10) at=112.400n
if (q_r1_b10 > 0.3 * supply) | (q_r1_b10 < -0.5)
  let errors = errors + 1
end
let q_r1_b11 = -1
meas tran q_r1_b11 find v(Q11) at=112.400n
if q_r1_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b12 = -1
meas tran q_r1_b12 find v(Q12) at=112.400n
if (q_r1_b12 > 0.3 * supply) | (q_r1_b12 < -0.5)
  let errors = errors + 1
end
let q_r1_b13 = -1
meas tran q_r1_b13 find v(Q13) at=112.400n
if q_r1_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r1_b14 = -1
meas tran q_r1_b14 find v(Q14) at=112.400n
if (q_r1_b14 > 0.3 * supply) | (q_r1_b14 < -0.5)
  let errors = errors + 1
end
let q_r1_b15 = -1
meas tran q_r1_b15 find v(Q15) at=112.400n
if q_r1_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b0 = -1
meas tran q_r2_b0 find v(Q0) at=117.400n
if q_r2_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b1 = -1
meas tran q_r2_b1 find v(Q1) at=117.400n
if (q_r2_b1 > 0.3 * supply) | (q_r2_b1 < -0.5)
  let errors = errors + 1
end
let q_r2_b2 = -1
meas tran q_r2_b2 find v(Q2) at=117.400n
if q_r2_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b3 = -1
meas tran q_r2_b3 find v(Q3) at=117.400n
if (q_r2_b3 > 0.3 * supply) | (q_r2_b3 < -0.5)
  let errors = errors + 1
end
let q_r2_b4 = -1
meas tran q_r2_b4 find v(Q4) at=117.400n
if q_r2_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b5 = -1
meas tran q_r2_b5 find v(Q5) at=117.400n
if (q_r2_b5 > 0.3 * supply) | (q_r2_b5 < -0.5)
  let errors = errors + 1
end
let q_r2_b6 = -1
meas tran q_r2_b6 find v(Q6) at=117.400n
if q_r2_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b7 = -1
meas tran q_r2_b7 find v(Q7) at=117.400n
if (q_r2_b7 > 0.3 * supply) | (q_r2_b7 < -0.5)
  let errors = errors + 1
end
let q_r2_b8 = -1
meas tran q_r2_b8 find v(Q8) at=117.400n
if q_r2_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b9 = -1
meas tran q_r2_b9 find v(Q9) at=117.400n
if (q_r2_b9 > 0.3 * supply) | (q_r2_b9 < -0.5)
  let errors = errors + 1
end
let q_r2_b10 = -1
meas tran q_r2_b10 find v(Q10) at=117.400n
if q_r2_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b11 = -1
meas tran q_r2_b11 find v(Q11) at=117.400n
if (q_r2_b11 > 0.3 * supply) | (q_r2_b11 < -0.5)
  let errors = errors + 1
end
let q_r2_b12 = -1
meas tran q_r2_b12 find v(Q12) at=117.400n
if q_r2_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b13 = -1
meas tran q_r2_b13 find v(Q13) at=117.400n
if (q_r2_b13 > 0.3 * supply) | (q_r2_b13 < -0.5)
  let errors = errors + 1
end
let q_r2_b14 = -1
meas tran q_r2_b14 find v(Q14) at=117.400n
if q_r2_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r2_b15 = -1
meas tran q_r2_b15 find v(Q15) at=117.400n
if (q_r2_b15 > 0.3 * supply) | (q_r2_b15 < -0.5)
  let errors = errors + 1
end
let q_r3_b0 = -1
meas tran q_r3_b0 find v(Q0) at=122.400n
if (q_r3_b0 > 0.3 * supply) | (q_r3_b0 < -0.5)
  let errors = errors + 1
end
let q_r3_b1 = -1
meas tran q_r3_b1 find v(Q1) at=122.400n
if q_r3_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b2 = -1
meas tran q_r3_b2 find v(Q2) at=122.400n
if (q_r3_b2 > 0.3 * supply) | (q_r3_b2 < -0.5)
  let errors = errors + 1
end
let q_r3_b3 = -1
meas tran q_r3_b3 find v(Q3) at=122.400n
if q_r3_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b4 = -1
meas tran q_r3_b4 find v(Q4) at=122.400n
if (q_r3_b4 > 0.3 * supply) | (q_r3_b4 < -0.5)
  let errors = errors + 1
end
let q_r3_b5 = -1
meas tran q_r3_b5 find v(Q5) at=122.400n
if q_r3_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b6 = -1
meas tran q_r3_b6 find v(Q6) at=122.400n
if (q_r3_b6 > 0.3 * supply) | (q_r3_b6 < -0.5)
  let errors = errors + 1
end
let q_r3_b7 = -1
meas tran q_r3_b7 find v(Q7) at=122.400n
if q_r3_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b8 = -1
meas tran q_r3_b8 find v(Q8) at=122.400n
if (q_r3_b8 > 0.3 * supply) | (q_r3_b8 < -0.5)
  let errors = errors + 1
end
let q_r3_b9 = -1
meas tran q_r3_b9 find v(Q9) at=122.400n
if q_r3_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b10 = -1
meas tran q_r3_b10 find v(Q10) at=122.400n
if (q_r3_b10 > 0.3 * supply) | (q_r3_b10 < -0.5)
  let errors = errors + 1
end
let q_r3_b11 = -1
meas tran q_r3_b11 find v(Q11) at=122.400n
if q_r3_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b12 = -1
meas tran q_r3_b12 find v(Q12) at=122.400n
if (q_r3_b12 > 0.3 * supply) | (q_r3_b12 < -0.5)
  let errors = errors + 1
end
let q_r3_b13 = -1
meas tran q_r3_b13 find v(Q13) at=122.400n
if q_r3_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r3_b14 = -1
meas tran q_r3_b14 find v(Q14) at=122.400n
if (q_r3_b14 > 0.3 * supply) | (q_r3_b14 < -0.5)
  let errors = errors + 1
end
let q_r3_b15 = -1
meas tran q_r3_b15 find v(Q15) at=122.400n
if q_r3_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b0 = -1
meas tran q_r4_b0 find v(Q0) at=127.400n
if q_r4_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b1 = -1
meas tran q_r4_b1 find v(Q1) at=127.400n
if (q_r4_b1 > 0.3 * supply) | (q_r4_b1 < -0.5)
  let errors = errors + 1
end
let q_r4_b2 = -1
meas tran q_r4_b2 find v(Q2) at=127.400n
if q_r4_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b3 = -1
meas tran q_r4_b3 find v(Q3) at=127.400n
if (q_r4_b3 > 0.3 * supply) | (q_r4_b3 < -0.5)
  let errors = errors + 1
end
let q_r4_b4 = -1
meas tran q_r4_b4 find v(Q4) at=127.400n
if q_r4_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b5 = -1
meas tran q_r4_b5 find v(Q5) at=127.400n
if (q_r4_b5 > 0.3 * supply) | (q_r4_b5 < -0.5)
  let errors = errors + 1
end
let q_r4_b6 = -1
meas tran q_r4_b6 find v(Q6) at=127.400n
if q_r4_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b7 = -1
meas tran q_r4_b7 find v(Q7) at=127.400n
if (q_r4_b7 > 0.3 * supply) | (q_r4_b7 < -0.5)
  let errors = errors + 1
end
let q_r4_b8 = -1
meas tran q_r4_b8 find v(Q8) at=127.400n
if q_r4_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b9 = -1
meas tran q_r4_b9 find v(Q9) at=127.400n
if (q_r4_b9 > 0.3 * supply) | (q_r4_b9 < -0.5)
  let errors = errors + 1
end
let q_r4_b10 = -1
meas tran q_r4_b10 find v(Q10) at=127.400n
if q_r4_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b11 = -1
meas tran q_r4_b11 find v(Q11) at=127.400n
if (q_r4_b11 > 0.3 * supply) | (q_r4_b11 < -0.5)
  let errors = errors + 1
end
let q_r4_b12 = -1
meas tran q_r4_b12 find v(Q12) at=127.400n
if q_r4_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b13 = -1
meas tran q_r4_b13 find v(Q13) at=127.400n
if (q_r4_b13 > 0.3 * supply) | (q_r4_b13 < -0.5)
  let errors = errors + 1
end
let q_r4_b14 = -1
meas tran q_r4_b14 find v(Q14) at=127.400n
if q_r4_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r4_b15 = -1
meas tran q_r4_b15 find v(Q15) at=127.400n
if (q_r4_b15 > 0.3 * supply) | (q_r4_b15 < -0.5)
  let errors = errors + 1
end
let q_r5_b0 = -1
meas tran q_r5_b0 find v(Q0) at=132.400n
if (q_r5_b0 > 0.3 * supply) | (q_r5_b0 < -0.5)
  let errors = errors + 1
end
let q_r5_b1 = -1
meas tran q_r5_b1 find v(Q1) at=132.400n
if q_r5_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b2 = -1
meas tran q_r5_b2 find v(Q2) at=132.400n
if (q_r5_b2 > 0.3 * supply) | (q_r5_b2 < -0.5)
  let errors = errors + 1
end
let q_r5_b3 = -1
meas tran q_r5_b3 find v(Q3) at=132.400n
if q_r5_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b4 = -1
meas tran q_r5_b4 find v(Q4) at=132.400n
if (q_r5_b4 > 0.3 * supply) | (q_r5_b4 < -0.5)
  let errors = errors + 1
end
let q_r5_b5 = -1
meas tran q_r5_b5 find v(Q5) at=132.400n
if q_r5_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b6 = -1
meas tran q_r5_b6 find v(Q6) at=132.400n
if (q_r5_b6 > 0.3 * supply) | (q_r5_b6 < -0.5)
  let errors = errors + 1
end
let q_r5_b7 = -1
meas tran q_r5_b7 find v(Q7) at=132.400n
if q_r5_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b8 = -1
meas tran q_r5_b8 find v(Q8) at=132.400n
if (q_r5_b8 > 0.3 * supply) | (q_r5_b8 < -0.5)
  let errors = errors + 1
end
let q_r5_b9 = -1
meas tran q_r5_b9 find v(Q9) at=132.400n
if q_r5_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b10 = -1
meas tran q_r5_b10 find v(Q10) at=132.400n
if (q_r5_b10 > 0.3 * supply) | (q_r5_b10 < -0.5)
  let errors = errors + 1
end
let q_r5_b11 = -1
meas tran q_r5_b11 find v(Q11) at=132.400n
if q_r5_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b12 = -1
meas tran q_r5_b12 find v(Q12) at=132.400n
if (q_r5_b12 > 0.3 * supply) | (q_r5_b12 < -0.5)
  let errors = errors + 1
end
let q_r5_b13 = -1
meas tran q_r5_b13 find v(Q13) at=132.400n
if q_r5_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r5_b14 = -1
meas tran q_r5_b14 find v(Q14) at=132.400n
if (q_r5_b14 > 0.3 * supply) | (q_r5_b14 < -0.5)
  let errors = errors + 1
end
let q_r5_b15 = -1
meas tran q_r5_b15 find v(Q15) at=132.400n
if q_r5_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b0 = -1
meas tran q_r6_b0 find v(Q0) at=137.400n
if q_r6_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b1 = -1
meas tran q_r6_b1 find v(Q1) at=137.400n
if (q_r6_b1 > 0.3 * supply) | (q_r6_b1 < -0.5)
  let errors = errors + 1
end
let q_r6_b2 = -1
meas tran q_r6_b2 find v(Q2) at=137.400n
if q_r6_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b3 = -1
meas tran q_r6_b3 find v(Q3) at=137.400n
if (q_r6_b3 > 0.3 * supply) | (q_r6_b3 < -0.5)
  let errors = errors + 1
end
let q_r6_b4 = -1
meas tran q_r6_b4 find v(Q4) at=137.400n
if q_r6_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b5 = -1
meas tran q_r6_b5 find v(Q5) at=137.400n
if (q_r6_b5 > 0.3 * supply) | (q_r6_b5 < -0.5)
  let errors = errors + 1
end
let q_r6_b6 = -1
meas tran q_r6_b6 find v(Q6) at=137.400n
if q_r6_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b7 = -1
meas tran q_r6_b7 find v(Q7) at=137.400n
if (q_r6_b7 > 0.3 * supply) | (q_r6_b7 < -0.5)
  let errors = errors + 1
end
let q_r6_b8 = -1
meas tran q_r6_b8 find v(Q8) at=137.400n
if q_r6_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b9 = -1
meas tran q_r6_b9 find v(Q9) at=137.400n
if (q_r6_b9 > 0.3 * supply) | (q_r6_b9 < -0.5)
  let errors = errors + 1
end
let q_r6_b10 = -1
meas tran q_r6_b10 find v(Q10) at=137.400n
if q_r6_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b11 = -1
meas tran q_r6_b11 find v(Q11) at=137.400n
if (q_r6_b11 > 0.3 * supply) | (q_r6_b11 < -0.5)
  let errors = errors + 1
end
let q_r6_b12 = -1
meas tran q_r6_b12 find v(Q12) at=137.400n
if q_r6_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b13 = -1
meas tran q_r6_b13 find v(Q13) at=137.400n
if (q_r6_b13 > 0.3 * supply) | (q_r6_b13 < -0.5)
  let errors = errors + 1
end
let q_r6_b14 = -1
meas tran q_r6_b14 find v(Q14) at=137.400n
if q_r6_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r6_b15 = -1
meas tran q_r6_b15 find v(Q15) at=137.400n
if (q_r6_b15 > 0.3 * supply) | (q_r6_b15 < -0.5)
  let errors = errors + 1
end
let q_r7_b0 = -1
meas tran q_r7_b0 find v(Q0) at=142.400n
if (q_r7_b0 > 0.3 * supply) | (q_r7_b0 < -0.5)
  let errors = errors + 1
end
let q_r7_b1 = -1
meas tran q_r7_b1 find v(Q1) at=142.400n
if q_r7_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b2 = -1
meas tran q_r7_b2 find v(Q2) at=142.400n
if (q_r7_b2 > 0.3 * supply) | (q_r7_b2 < -0.5)
  let errors = errors + 1
end
let q_r7_b3 = -1
meas tran q_r7_b3 find v(Q3) at=142.400n
if q_r7_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b4 = -1
meas tran q_r7_b4 find v(Q4) at=142.400n
if (q_r7_b4 > 0.3 * supply) | (q_r7_b4 < -0.5)
  let errors = errors + 1
end
let q_r7_b5 = -1
meas tran q_r7_b5 find v(Q5) at=142.400n
if q_r7_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b6 = -1
meas tran q_r7_b6 find v(Q6) at=142.400n
if (q_r7_b6 > 0.3 * supply) | (q_r7_b6 < -0.5)
  let errors = errors + 1
end
let q_r7_b7 = -1
meas tran q_r7_b7 find v(Q7) at=142.400n
if q_r7_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b8 = -1
meas tran q_r7_b8 find v(Q8) at=142.400n
if (q_r7_b8 > 0.3 * supply) | (q_r7_b8 < -0.5)
  let errors = errors + 1
end
let q_r7_b9 = -1
meas tran q_r7_b9 find v(Q9) at=142.400n
if q_r7_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b10 = -1
meas tran q_r7_b10 find v(Q10) at=142.400n
if (q_r7_b10 > 0.3 * supply) | (q_r7_b10 < -0.5)
  let errors = errors + 1
end
let q_r7_b11 = -1
meas tran q_r7_b11 find v(Q11) at=142.400n
if q_r7_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b12 = -1
meas tran q_r7_b12 find v(Q12) at=142.400n
if (q_r7_b12 > 0.3 * supply) | (q_r7_b12 < -0.5)
  let errors = errors + 1
end
let q_r7_b13 = -1
meas tran q_r7_b13 find v(Q13) at=142.400n
if q_r7_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r7_b14 = -1
meas tran q_r7_b14 find v(Q14) at=142.400n
if (q_r7_b14 > 0.3 * supply) | (q_r7_b14 < -0.5)
  let errors = errors + 1
end
let q_r7_b15 = -1
meas tran q_r7_b15 find v(Q15) at=142.400n
if q_r7_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b0 = -1
meas tran q_r8_b0 find v(Q0) at=147.400n
if q_r8_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b1 = -1
meas tran q_r8_b1 find v(Q1) at=147.400n
if (q_r8_b1 > 0.3 * supply) | (q_r8_b1 < -0.5)
  let errors = errors + 1
end
let q_r8_b2 = -1
meas tran q_r8_b2 find v(Q2) at=147.400n
if q_r8_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b3 = -1
meas tran q_r8_b3 find v(Q3) at=147.400n
if (q_r8_b3 > 0.3 * supply) | (q_r8_b3 < -0.5)
  let errors = errors + 1
end
let q_r8_b4 = -1
meas tran q_r8_b4 find v(Q4) at=147.400n
if q_r8_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b5 = -1
meas tran q_r8_b5 find v(Q5) at=147.400n
if (q_r8_b5 > 0.3 * supply) | (q_r8_b5 < -0.5)
  let errors = errors + 1
end
let q_r8_b6 = -1
meas tran q_r8_b6 find v(Q6) at=147.400n
if q_r8_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b7 = -1
meas tran q_r8_b7 find v(Q7) at=147.400n
if (q_r8_b7 > 0.3 * supply) | (q_r8_b7 < -0.5)
  let errors = errors + 1
end
let q_r8_b8 = -1
meas tran q_r8_b8 find v(Q8) at=147.400n
if q_r8_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b9 = -1
meas tran q_r8_b9 find v(Q9) at=147.400n
if (q_r8_b9 > 0.3 * supply) | (q_r8_b9 < -0.5)
  let errors = errors + 1
end
let q_r8_b10 = -1
meas tran q_r8_b10 find v(Q10) at=147.400n
if q_r8_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b11 = -1
meas tran q_r8_b11 find v(Q11) at=147.400n
if (q_r8_b11 > 0.3 * supply) | (q_r8_b11 < -0.5)
  let errors = errors + 1
end
let q_r8_b12 = -1
meas tran q_r8_b12 find v(Q12) at=147.400n
if q_r8_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b13 = -1
meas tran q_r8_b13 find v(Q13) at=147.400n
if (q_r8_b13 > 0.3 * supply) | (q_r8_b13 < -0.5)
  let errors = errors + 1
end
let q_r8_b14 = -1
meas tran q_r8_b14 find v(Q14) at=147.400n
if q_r8_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r8_b15 = -1
meas tran q_r8_b15 find v(Q15) at=147.400n
if (q_r8_b15 > 0.3 * supply) | (q_r8_b15 < -0.5)
  let errors = errors + 1
end
let q_r9_b0 = -1
meas tran q_r9_b0 find v(Q0) at=152.400n
if (q_r9_b0 > 0.3 * supply) | (q_r9_b0 < -0.5)
  let errors = errors + 1
end
let q_r9_b1 = -1
meas tran q_r9_b1 find v(Q1) at=152.400n
if q_r9_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b2 = -1
meas tran q_r9_b2 find v(Q2) at=152.400n
if (q_r9_b2 > 0.3 * supply) | (q_r9_b2 < -0.5)
  let errors = errors + 1
end
let q_r9_b3 = -1
meas tran q_r9_b3 find v(Q3) at=152.400n
if q_r9_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b4 = -1
meas tran q_r9_b4 find v(Q4) at=152.400n
if (q_r9_b4 > 0.3 * supply) | (q_r9_b4 < -0.5)
  let errors = errors + 1
end
let q_r9_b5 = -1
meas tran q_r9_b5 find v(Q5) at=152.400n
if q_r9_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b6 = -1
meas tran q_r9_b6 find v(Q6) at=152.400n
if (q_r9_b6 > 0.3 * supply) | (q_r9_b6 < -0.5)
  let errors = errors + 1
end
let q_r9_b7 = -1
meas tran q_r9_b7 find v(Q7) at=152.400n
if q_r9_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b8 = -1
meas tran q_r9_b8 find v(Q8) at=152.400n
if (q_r9_b8 > 0.3 * supply) | (q_r9_b8 < -0.5)
  let errors = errors + 1
end
let q_r9_b9 = -1
meas tran q_r9_b9 find v(Q9) at=152.400n
if q_r9_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b10 = -1
meas tran q_r9_b10 find v(Q10) at=152.400n
if (q_r9_b10 > 0.3 * supply) | (q_r9_b10 < -0.5)
  let errors = errors + 1
end
let q_r9_b11 = -1
meas tran q_r9_b11 find v(Q11) at=152.400n
if q_r9_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b12 = -1
meas tran q_r9_b12 find v(Q12) at=152.400n
if (q_r9_b12 > 0.3 * supply) | (q_r9_b12 < -0.5)
  let errors = errors + 1
end
let q_r9_b13 = -1
meas tran q_r9_b13 find v(Q13) at=152.400n
if q_r9_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r9_b14 = -1
meas tran q_r9_b14 find v(Q14) at=152.400n
if (q_r9_b14 > 0.3 * supply) | (q_r9_b14 < -0.5)
  let errors = errors + 1
end
let q_r9_b15 = -1
meas tran q_r9_b15 find v(Q15) at=152.400n
if q_r9_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b0 = -1
meas tran q_r10_b0 find v(Q0) at=157.400n
if q_r10_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b1 = -1
meas tran q_r10_b1 find v(Q1) at=157.400n
if (q_r10_b1 > 0.3 * supply) | (q_r10_b1 < -0.5)
  let errors = errors + 1
end
let q_r10_b2 = -1
meas tran q_r10_b2 find v(Q2) at=157.400n
if q_r10_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b3 = -1
meas tran q_r10_b3 find v(Q3) at=157.400n
if (q_r10_b3 > 0.3 * supply) | (q_r10_b3 < -0.5)
  let errors = errors + 1
end
let q_r10_b4 = -1
meas tran q_r10_b4 find v(Q4) at=157.400n
if q_r10_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b5 = -1
meas tran q_r10_b5 find v(Q5) at=157.400n
if (q_r10_b5 > 0.3 * supply) | (q_r10_b5 < -0.5)
  let errors = errors + 1
end
let q_r10_b6 = -1
meas tran q_r10_b6 find v(Q6) at=157.400n
if q_r10_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b7 = -1
meas tran q_r10_b7 find v(Q7) at=157.400n
if (q_r10_b7 > 0.3 * supply) | (q_r10_b7 < -0.5)
  let errors = errors + 1
end
let q_r10_b8 = -1
meas tran q_r10_b8 find v(Q8) at=157.400n
if q_r10_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b9 = -1
meas tran q_r10_b9 find v(Q9) at=157.400n
if (q_r10_b9 > 0.3 * supply) | (q_r10_b9 < -0.5)
  let errors = errors + 1
end
let q_r10_b10 = -1
meas tran q_r10_b10 find v(Q10) at=157.400n
if q_r10_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b11 = -1
meas tran q_r10_b11 find v(Q11) at=157.400n
if (q_r10_b11 > 0.3 * supply) | (q_r10_b11 < -0.5)
  let errors = errors + 1
end
let q_r10_b12 = -1
meas tran q_r10_b12 find v(Q12) at=157.400n
if q_r10_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b13 = -1
meas tran q_r10_b13 find v(Q13) at=157.400n
if (q_r10_b13 > 0.3 * supply) | (q_r10_b13 < -0.5)
  let errors = errors + 1
end
let q_r10_b14 = -1
meas tran q_r10_b14 find v(Q14) at=157.400n
if q_r10_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r10_b15 = -1
meas tran q_r10_b15 find v(Q15) at=157.400n
if (q_r10_b15 > 0.3 * supply) | (q_r10_b15 < -0.5)
  let errors = errors + 1
end
let q_r11_b0 = -1
meas tran q_r11_b0 find v(Q0) at=162.400n
if (q_r11_b0 > 0.3 * supply) | (q_r11_b0 < -0.5)
  let errors = errors + 1
end
let q_r11_b1 = -1
meas tran q_r11_b1 find v(Q1) at=162.400n
if q_r11_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b2 = -1
meas tran q_r11_b2 find v(Q2) at=162.400n
if (q_r11_b2 > 0.3 * supply) | (q_r11_b2 < -0.5)
  let errors = errors + 1
end
let q_r11_b3 = -1
meas tran q_r11_b3 find v(Q3) at=162.400n
if q_r11_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b4 = -1
meas tran q_r11_b4 find v(Q4) at=162.400n
if (q_r11_b4 > 0.3 * supply) | (q_r11_b4 < -0.5)
  let errors = errors + 1
end
let q_r11_b5 = -1
meas tran q_r11_b5 find v(Q5) at=162.400n
if q_r11_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b6 = -1
meas tran q_r11_b6 find v(Q6) at=162.400n
if (q_r11_b6 > 0.3 * supply) | (q_r11_b6 < -0.5)
  let errors = errors + 1
end
let q_r11_b7 = -1
meas tran q_r11_b7 find v(Q7) at=162.400n
if q_r11_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b8 = -1
meas tran q_r11_b8 find v(Q8) at=162.400n
if (q_r11_b8 > 0.3 * supply) | (q_r11_b8 < -0.5)
  let errors = errors + 1
end
let q_r11_b9 = -1
meas tran q_r11_b9 find v(Q9) at=162.400n
if q_r11_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b10 = -1
meas tran q_r11_b10 find v(Q10) at=162.400n
if (q_r11_b10 > 0.3 * supply) | (q_r11_b10 < -0.5)
  let errors = errors + 1
end
let q_r11_b11 = -1
meas tran q_r11_b11 find v(Q11) at=162.400n
if q_r11_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b12 = -1
meas tran q_r11_b12 find v(Q12) at=162.400n
if (q_r11_b12 > 0.3 * supply) | (q_r11_b12 < -0.5)
  let errors = errors + 1
end
let q_r11_b13 = -1
meas tran q_r11_b13 find v(Q13) at=162.400n
if q_r11_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r11_b14 = -1
meas tran q_r11_b14 find v(Q14) at=162.400n
if (q_r11_b14 > 0.3 * supply) | (q_r11_b14 < -0.5)
  let errors = errors + 1
end
let q_r11_b15 = -1
meas tran q_r11_b15 find v(Q15) at=162.400n
if q_r11_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b0 = -1
meas tran q_r12_b0 find v(Q0) at=167.400n
if q_r12_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b1 = -1
meas tran q_r12_b1 find v(Q1) at=167.400n
if (q_r12_b1 > 0.3 * supply) | (q_r12_b1 < -0.5)
  let errors = errors + 1
end
let q_r12_b2 = -1
meas tran q_r12_b2 find v(Q2) at=167.400n
if q_r12_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b3 = -1
meas tran q_r12_b3 find v(Q3) at=167.400n
if (q_r12_b3 > 0.3 * supply) | (q_r12_b3 < -0.5)
  let errors = errors + 1
end
let q_r12_b4 = -1
meas tran q_r12_b4 find v(Q4) at=167.400n
if q_r12_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b5 = -1
meas tran q_r12_b5 find v(Q5) at=167.400n
if (q_r12_b5 > 0.3 * supply) | (q_r12_b5 < -0.5)
  let errors = errors + 1
end
let q_r12_b6 = -1
meas tran q_r12_b6 find v(Q6) at=167.400n
if q_r12_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b7 = -1
meas tran q_r12_b7 find v(Q7) at=167.400n
if (q_r12_b7 > 0.3 * supply) | (q_r12_b7 < -0.5)
  let errors = errors + 1
end
let q_r12_b8 = -1
meas tran q_r12_b8 find v(Q8) at=167.400n
if q_r12_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b9 = -1
meas tran q_r12_b9 find v(Q9) at=167.400n
if (q_r12_b9 > 0.3 * supply) | (q_r12_b9 < -0.5)
  let errors = errors + 1
end
let q_r12_b10 = -1
meas tran q_r12_b10 find v(Q10) at=167.400n
if q_r12_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b11 = -1
meas tran q_r12_b11 find v(Q11) at=167.400n
if (q_r12_b11 > 0.3 * supply) | (q_r12_b11 < -0.5)
  let errors = errors + 1
end
let q_r12_b12 = -1
meas tran q_r12_b12 find v(Q12) at=167.400n
if q_r12_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b13 = -1
meas tran q_r12_b13 find v(Q13) at=167.400n
if (q_r12_b13 > 0.3 * supply) | (q_r12_b13 < -0.5)
  let errors = errors + 1
end
let q_r12_b14 = -1
meas tran q_r12_b14 find v(Q14) at=167.400n
if q_r12_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r12_b15 = -1
meas tran q_r12_b15 find v(Q15) at=167.400n
if (q_r12_b15 > 0.3 * supply) | (q_r12_b15 < -0.5)
  let errors = errors + 1
end
let q_r13_b0 = -1
meas tran q_r13_b0 find v(Q0) at=172.400n
if (q_r13_b0 > 0.3 * supply) | (q_r13_b0 < -0.5)
  let errors = errors + 1
end
let q_r13_b1 = -1
meas tran q_r13_b1 find v(Q1) at=172.400n
if q_r13_b1 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b2 = -1
meas tran q_r13_b2 find v(Q2) at=172.400n
if (q_r13_b2 > 0.3 * supply) | (q_r13_b2 < -0.5)
  let errors = errors + 1
end
let q_r13_b3 = -1
meas tran q_r13_b3 find v(Q3) at=172.400n
if q_r13_b3 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b4 = -1
meas tran q_r13_b4 find v(Q4) at=172.400n
if (q_r13_b4 > 0.3 * supply) | (q_r13_b4 < -0.5)
  let errors = errors + 1
end
let q_r13_b5 = -1
meas tran q_r13_b5 find v(Q5) at=172.400n
if q_r13_b5 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b6 = -1
meas tran q_r13_b6 find v(Q6) at=172.400n
if (q_r13_b6 > 0.3 * supply) | (q_r13_b6 < -0.5)
  let errors = errors + 1
end
let q_r13_b7 = -1
meas tran q_r13_b7 find v(Q7) at=172.400n
if q_r13_b7 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b8 = -1
meas tran q_r13_b8 find v(Q8) at=172.400n
if (q_r13_b8 > 0.3 * supply) | (q_r13_b8 < -0.5)
  let errors = errors + 1
end
let q_r13_b9 = -1
meas tran q_r13_b9 find v(Q9) at=172.400n
if q_r13_b9 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b10 = -1
meas tran q_r13_b10 find v(Q10) at=172.400n
if (q_r13_b10 > 0.3 * supply) | (q_r13_b10 < -0.5)
  let errors = errors + 1
end
let q_r13_b11 = -1
meas tran q_r13_b11 find v(Q11) at=172.400n
if q_r13_b11 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b12 = -1
meas tran q_r13_b12 find v(Q12) at=172.400n
if (q_r13_b12 > 0.3 * supply) | (q_r13_b12 < -0.5)
  let errors = errors + 1
end
let q_r13_b13 = -1
meas tran q_r13_b13 find v(Q13) at=172.400n
if q_r13_b13 < 0.7 * supply
  let errors = errors + 1
end
let q_r13_b14 = -1
meas tran q_r13_b14 find v(Q14) at=172.400n
if (q_r13_b14 > 0.3 * supply) | (q_r13_b14 < -0.5)
  let errors = errors + 1
end
let q_r13_b15 = -1
meas tran q_r13_b15 find v(Q15) at=172.400n
if q_r13_b15 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b0 = -1
meas tran q_r14_b0 find v(Q0) at=177.400n
if q_r14_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b1 = -1
meas tran q_r14_b1 find v(Q1) at=177.400n
if (q_r14_b1 > 0.3 * supply) | (q_r14_b1 < -0.5)
  let errors = errors + 1
end
let q_r14_b2 = -1
meas tran q_r14_b2 find v(Q2) at=177.400n
if q_r14_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b3 = -1
meas tran q_r14_b3 find v(Q3) at=177.400n
if (q_r14_b3 > 0.3 * supply) | (q_r14_b3 < -0.5)
  let errors = errors + 1
end
let q_r14_b4 = -1
meas tran q_r14_b4 find v(Q4) at=177.400n
if q_r14_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b5 = -1
meas tran q_r14_b5 find v(Q5) at=177.400n
if (q_r14_b5 > 0.3 * supply) | (q_r14_b5 < -0.5)
  let errors = errors + 1
end
let q_r14_b6 = -1
meas tran q_r14_b6 find v(Q6) at=177.400n
if q_r14_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b7 = -1
meas tran q_r14_b7 find v(Q7) at=177.400n
if (q_r14_b7 > 0.3 * supply) | (q_r14_b7 < -0.5)
  let errors = errors + 1
end
let q_r14_b8 = -1
meas tran q_r14_b8 find v(Q8) at=177.400n
if q_r14_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b9 = -1
meas tran q_r14_b9 find v(Q9) at=177.400n
if (q_r14_b9 > 0.3 * supply) | (q_r14_b9 < -0.5)
  let errors = errors + 1
end
let q_r14_b10 = -1
meas tran q_r14_b10 find v(Q10) at=177.400n
if q_r14_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b11 = -1
meas tran q_r14_b11 find v(Q11) at=177.400n
if (q_r14_b11 > 0.3 * supply) | (q_r14_b11 < -0.5)
  let errors = errors + 1
end
let q_r14_b12 = -1
meas tran q_r14_b12 find v(Q12) at=177.400n
if q_r14_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b13 = -1
meas tran q_r14_b13 find v(Q13) at=177.400n
if (q_r14_b13 > 0.3 * supply) | (q_r14_b13 < -0.5)
  let errors = errors + 1
end
let q_r14_b14 = -1
meas tran q_r14_b14 find v(Q14) at=177.400n
if q_r14_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r14_b15 = -1
meas tran q_r14_b15 find v(Q15) at=177.400n
if (q_r14_b15 > 0.3 * supply) | (q_r14_b15 < -0.5)
  let errors = errors + 1
end
let q_r15_b0 = -1
meas tran q_r15_b0 find v(Q0) at=182.400n
if q_r15_b0 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b1 = -1
meas tran q_r15_b1 find v(Q1) at=182.400n
if (q_r15_b1 > 0.3 * supply) | (q_r15_b1 < -0.5)
  let errors = errors + 1
end
let q_r15_b2 = -1
meas tran q_r15_b2 find v(Q2) at=182.400n
if q_r15_b2 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b3 = -1
meas tran q_r15_b3 find v(Q3) at=182.400n
if (q_r15_b3 > 0.3 * supply) | (q_r15_b3 < -0.5)
  let errors = errors + 1
end
let q_r15_b4 = -1
meas tran q_r15_b4 find v(Q4) at=182.400n
if q_r15_b4 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b5 = -1
meas tran q_r15_b5 find v(Q5) at=182.400n
if (q_r15_b5 > 0.3 * supply) | (q_r15_b5 < -0.5)
  let errors = errors + 1
end
let q_r15_b6 = -1
meas tran q_r15_b6 find v(Q6) at=182.400n
if q_r15_b6 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b7 = -1
meas tran q_r15_b7 find v(Q7) at=182.400n
if (q_r15_b7 > 0.3 * supply) | (q_r15_b7 < -0.5)
  let errors = errors + 1
end
let q_r15_b8 = -1
meas tran q_r15_b8 find v(Q8) at=182.400n
if q_r15_b8 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b9 = -1
meas tran q_r15_b9 find v(Q9) at=182.400n
if (q_r15_b9 > 0.3 * supply) | (q_r15_b9 < -0.5)
  let errors = errors + 1
end
let q_r15_b10 = -1
meas tran q_r15_b10 find v(Q10) at=182.400n
if q_r15_b10 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b11 = -1
meas tran q_r15_b11 find v(Q11) at=182.400n
if (q_r15_b11 > 0.3 * supply) | (q_r15_b11 < -0.5)
  let errors = errors + 1
end
let q_r15_b12 = -1
meas tran q_r15_b12 find v(Q12) at=182.400n
if q_r15_b12 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b13 = -1
meas tran q_r15_b13 find v(Q13) at=182.400n
if (q_r15_b13 > 0.3 * supply) | (q_r15_b13 < -0.5)
  let errors = errors + 1
end
let q_r15_b14 = -1
meas tran q_r15_b14 find v(Q14) at=182.400n
if q_r15_b14 < 0.7 * supply
  let errors = errors + 1
end
let q_r15_b15 = -1
meas tran q_r15_b15 find v(Q15) at=182.400n
if (q_r15_b15 > 0.3 * supply) | (q_r15_b15 < -0.5)
  let errors = errors + 1
end
echo "errors = $&errors"
quit 0
.endc
.end
