* daecol write time: one write of each polarity in every column
* Typed out by benches/typeout.py from benches/macro.py; edit those, not this file.
.include ../spice/daecol.spice

xdut CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 TRIM3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vdd 0 daecol
vsupply vdd 0 {vdd}
xload0 qload0 Q0 vdd 0 sg13g2_inv_1
xcq0 Q0 0 cparasitic c=5f
xload1 qload1 Q1 vdd 0 sg13g2_inv_1
xcq1 Q1 0 cparasitic c=5f
xload2 qload2 Q2 vdd 0 sg13g2_inv_1
xcq2 Q2 0 cparasitic c=5f
xload3 qload3 Q3 vdd 0 sg13g2_inv_1
xcq3 Q3 0 cparasitic c=5f
xload4 qload4 Q4 vdd 0 sg13g2_inv_1
xcq4 Q4 0 cparasitic c=5f
xload5 qload5 Q5 vdd 0 sg13g2_inv_1
xcq5 Q5 0 cparasitic c=5f
xload6 qload6 Q6 vdd 0 sg13g2_inv_1
xcq6 Q6 0 cparasitic c=5f
xload7 qload7 Q7 vdd 0 sg13g2_inv_1
xcq7 Q7 0 cparasitic c=5f
xload8 qload8 Q8 vdd 0 sg13g2_inv_1
xcq8 Q8 0 cparasitic c=5f
xload9 qload9 Q9 vdd 0 sg13g2_inv_1
xcq9 Q9 0 cparasitic c=5f
xload10 qload10 Q10 vdd 0 sg13g2_inv_1
xcq10 Q10 0 cparasitic c=5f
xload11 qload11 Q11 vdd 0 sg13g2_inv_1
xcq11 Q11 0 cparasitic c=5f
xload12 qload12 Q12 vdd 0 sg13g2_inv_1
xcq12 Q12 0 cparasitic c=5f
xload13 qload13 Q13 vdd 0 sg13g2_inv_1
xcq13 Q13 0 cparasitic c=5f
xload14 qload14 Q14 vdd 0 sg13g2_inv_1
xcq14 Q14 0 cparasitic c=5f
xload15 qload15 Q15 vdd 0 sg13g2_inv_1
xcq15 Q15 0 cparasitic c=5f
vclk clk_src 0 pwl(0.0000n 0 0.9750n 0 1.0250n {vdd} 3.4750n {vdd} 3.5250n 0 5.9750n 0 6.0250n {vdd} 8.4750n {vdd} 8.5250n 0)
rclk clk_src CLK 50
vcen cen_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd})
rcen cen_src CEN 50
vwe we_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rwe we_src WE 50
va0 a0_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
ra0 a0_src A0 50
va1 a1_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
ra1 a1_src A1 50
va2 a2_src 0 pwl(0.0000n 0)
ra2 a2_src A2 50
va3 a3_src 0 pwl(0.0000n 0)
ra3 a3_src A3 50
vd0 d0_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd0 d0_src D0 50
vd1 d1_src 0 pwl(0.0000n 0)
rd1 d1_src D1 50
vd2 d2_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd2 d2_src D2 50
vd3 d3_src 0 pwl(0.0000n 0)
rd3 d3_src D3 50
vd4 d4_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd4 d4_src D4 50
vd5 d5_src 0 pwl(0.0000n 0)
rd5 d5_src D5 50
vd6 d6_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd6 d6_src D6 50
vd7 d7_src 0 pwl(0.0000n 0)
rd7 d7_src D7 50
vd8 d8_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd8 d8_src D8 50
vd9 d9_src 0 pwl(0.0000n 0)
rd9 d9_src D9 50
vd10 d10_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd10 d10_src D10 50
vd11 d11_src 0 pwl(0.0000n 0)
rd11 d11_src D11 50
vd12 d12_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd12 d12_src D12 50
vd13 d13_src 0 pwl(0.0000n 0)
rd13 d13_src D13 50
vd14 d14_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0)
rd14 d14_src D14 50
vd15 d15_src 0 pwl(0.0000n 0)
rd15 d15_src D15 50
vtrim0 trim0_src 0 pwl(0.0000n {vdd})
rtrim0 trim0_src TRIM0 50
vtrim1 trim1_src 0 pwl(0.0000n {vdd})
rtrim1 trim1_src TRIM1 50
vtrim2 trim2_src 0 pwl(0.0000n {vdd})
rtrim2 trim2_src TRIM2 50
vtrim3 trim3_src 0 pwl(0.0000n {vdd})
rtrim3 trim3_src TRIM3 50
.ic v(xdut.xcol0.xb0_q)={vdd} v(xdut.xcol0.xb0_qb)={0}
.ic v(xdut.xcol1.xb0_q)={0} v(xdut.xcol1.xb0_qb)={vdd}
.ic v(xdut.xcol2.xb0_q)={vdd} v(xdut.xcol2.xb0_qb)={0}
.ic v(xdut.xcol3.xb0_q)={0} v(xdut.xcol3.xb0_qb)={vdd}
.ic v(xdut.xcol4.xb0_q)={vdd} v(xdut.xcol4.xb0_qb)={0}
.ic v(xdut.xcol5.xb0_q)={0} v(xdut.xcol5.xb0_qb)={vdd}
.ic v(xdut.xcol6.xb0_q)={vdd} v(xdut.xcol6.xb0_qb)={0}
.ic v(xdut.xcol7.xb0_q)={0} v(xdut.xcol7.xb0_qb)={vdd}
.ic v(xdut.xcol8.xb0_q)={vdd} v(xdut.xcol8.xb0_qb)={0}
.ic v(xdut.xcol9.xb0_q)={0} v(xdut.xcol9.xb0_qb)={vdd}
.ic v(xdut.xcol10.xb0_q)={vdd} v(xdut.xcol10.xb0_qb)={0}
.ic v(xdut.xcol11.xb0_q)={0} v(xdut.xcol11.xb0_qb)={vdd}
.ic v(xdut.xcol12.xb0_q)={vdd} v(xdut.xcol12.xb0_qb)={0}
.ic v(xdut.xcol13.xb0_q)={0} v(xdut.xcol13.xb0_qb)={vdd}
.ic v(xdut.xcol14.xb0_q)={vdd} v(xdut.xcol14.xb0_qb)={0}
.ic v(xdut.xcol15.xb0_q)={0} v(xdut.xcol15.xb0_qb)={vdd}
.ic v(xdut.xcol0.xb1_q)={0} v(xdut.xcol0.xb1_qb)={vdd}
.ic v(xdut.xcol1.xb1_q)={vdd} v(xdut.xcol1.xb1_qb)={0}
.ic v(xdut.xcol2.xb1_q)={0} v(xdut.xcol2.xb1_qb)={vdd}
.ic v(xdut.xcol3.xb1_q)={vdd} v(xdut.xcol3.xb1_qb)={0}
.ic v(xdut.xcol4.xb1_q)={0} v(xdut.xcol4.xb1_qb)={vdd}
.ic v(xdut.xcol5.xb1_q)={vdd} v(xdut.xcol5.xb1_qb)={0}
.ic v(xdut.xcol6.xb1_q)={0} v(xdut.xcol6.xb1_qb)={vdd}
.ic v(xdut.xcol7.xb1_q)={vdd} v(xdut.xcol7.xb1_qb)={0}
.ic v(xdut.xcol8.xb1_q)={0} v(xdut.xcol8.xb1_qb)={vdd}
.ic v(xdut.xcol9.xb1_q)={vdd} v(xdut.xcol9.xb1_qb)={0}
.ic v(xdut.xcol10.xb1_q)={0} v(xdut.xcol10.xb1_qb)={vdd}
.ic v(xdut.xcol11.xb1_q)={vdd} v(xdut.xcol11.xb1_qb)={0}
.ic v(xdut.xcol12.xb1_q)={0} v(xdut.xcol12.xb1_qb)={vdd}
.ic v(xdut.xcol13.xb1_q)={vdd} v(xdut.xcol13.xb1_qb)={0}
.ic v(xdut.xcol14.xb1_q)={0} v(xdut.xcol14.xb1_qb)={vdd}
.ic v(xdut.xcol15.xb1_q)={vdd} v(xdut.xcol15.xb1_qb)={0}
.ic v(xdut.xcol0.xb2_q)={vdd} v(xdut.xcol0.xb2_qb)={0}
.ic v(xdut.xcol1.xb2_q)={0} v(xdut.xcol1.xb2_qb)={vdd}
.ic v(xdut.xcol2.xb2_q)={vdd} v(xdut.xcol2.xb2_qb)={0}
.ic v(xdut.xcol3.xb2_q)={0} v(xdut.xcol3.xb2_qb)={vdd}
.ic v(xdut.xcol4.xb2_q)={vdd} v(xdut.xcol4.xb2_qb)={0}
.ic v(xdut.xcol5.xb2_q)={0} v(xdut.xcol5.xb2_qb)={vdd}
.ic v(xdut.xcol6.xb2_q)={vdd} v(xdut.xcol6.xb2_qb)={0}
.ic v(xdut.xcol7.xb2_q)={0} v(xdut.xcol7.xb2_qb)={vdd}
.ic v(xdut.xcol8.xb2_q)={vdd} v(xdut.xcol8.xb2_qb)={0}
.ic v(xdut.xcol9.xb2_q)={0} v(xdut.xcol9.xb2_qb)={vdd}
.ic v(xdut.xcol10.xb2_q)={vdd} v(xdut.xcol10.xb2_qb)={0}
.ic v(xdut.xcol11.xb2_q)={0} v(xdut.xcol11.xb2_qb)={vdd}
.ic v(xdut.xcol12.xb2_q)={vdd} v(xdut.xcol12.xb2_qb)={0}
.ic v(xdut.xcol13.xb2_q)={0} v(xdut.xcol13.xb2_qb)={vdd}
.ic v(xdut.xcol14.xb2_q)={vdd} v(xdut.xcol14.xb2_qb)={0}
.ic v(xdut.xcol15.xb2_q)={0} v(xdut.xcol15.xb2_qb)={vdd}
.ic v(xdut.xcol0.xb3_q)={0} v(xdut.xcol0.xb3_qb)={vdd}
.ic v(xdut.xcol1.xb3_q)={vdd} v(xdut.xcol1.xb3_qb)={0}
.ic v(xdut.xcol2.xb3_q)={0} v(xdut.xcol2.xb3_qb)={vdd}
.ic v(xdut.xcol3.xb3_q)={vdd} v(xdut.xcol3.xb3_qb)={0}
.ic v(xdut.xcol4.xb3_q)={0} v(xdut.xcol4.xb3_qb)={vdd}
.ic v(xdut.xcol5.xb3_q)={vdd} v(xdut.xcol5.xb3_qb)={0}
.ic v(xdut.xcol6.xb3_q)={0} v(xdut.xcol6.xb3_qb)={vdd}
.ic v(xdut.xcol7.xb3_q)={vdd} v(xdut.xcol7.xb3_qb)={0}
.ic v(xdut.xcol8.xb3_q)={0} v(xdut.xcol8.xb3_qb)={vdd}
.ic v(xdut.xcol9.xb3_q)={vdd} v(xdut.xcol9.xb3_qb)={0}
.ic v(xdut.xcol10.xb3_q)={0} v(xdut.xcol10.xb3_qb)={vdd}
.ic v(xdut.xcol11.xb3_q)={vdd} v(xdut.xcol11.xb3_qb)={0}
.ic v(xdut.xcol12.xb3_q)={0} v(xdut.xcol12.xb3_qb)={vdd}
.ic v(xdut.xcol13.xb3_q)={vdd} v(xdut.xcol13.xb3_qb)={0}
.ic v(xdut.xcol14.xb3_q)={0} v(xdut.xcol14.xb3_qb)={vdd}
.ic v(xdut.xcol15.xb3_q)={vdd} v(xdut.xcol15.xb3_qb)={0}
.ic v(xdut.xcol0.xb4_q)={vdd} v(xdut.xcol0.xb4_qb)={0}
.ic v(xdut.xcol1.xb4_q)={0} v(xdut.xcol1.xb4_qb)={vdd}
.ic v(xdut.xcol2.xb4_q)={vdd} v(xdut.xcol2.xb4_qb)={0}
.ic v(xdut.xcol3.xb4_q)={0} v(xdut.xcol3.xb4_qb)={vdd}
.ic v(xdut.xcol4.xb4_q)={vdd} v(xdut.xcol4.xb4_qb)={0}
.ic v(xdut.xcol5.xb4_q)={0} v(xdut.xcol5.xb4_qb)={vdd}
.ic v(xdut.xcol6.xb4_q)={vdd} v(xdut.xcol6.xb4_qb)={0}
.ic v(xdut.xcol7.xb4_q)={0} v(xdut.xcol7.xb4_qb)={vdd}
.ic v(xdut.xcol8.xb4_q)={vdd} v(xdut.xcol8.xb4_qb)={0}
.ic v(xdut.xcol9.xb4_q)={0} v(xdut.xcol9.xb4_qb)={vdd}
.ic v(xdut.xcol10.xb4_q)={vdd} v(xdut.xcol10.xb4_qb)={0}
.ic v(xdut.xcol11.xb4_q)={0} v(xdut.xcol11.xb4_qb)={vdd}
.ic v(xdut.xcol12.xb4_q)={vdd} v(xdut.xcol12.xb4_qb)={0}
.ic v(xdut.xcol13.xb4_q)={0} v(xdut.xcol13.xb4_qb)={vdd}
.ic v(xdut.xcol14.xb4_q)={vdd} v(xdut.xcol14.xb4_qb)={0}
.ic v(xdut.xcol15.xb4_q)={0} v(xdut.xcol15.xb4_qb)={vdd}
.ic v(xdut.xcol0.xb5_q)={0} v(xdut.xcol0.xb5_qb)={vdd}
.ic v(xdut.xcol1.xb5_q)={vdd} v(xdut.xcol1.xb5_qb)={0}
.ic v(xdut.xcol2.xb5_q)={0} v(xdut.xcol2.xb5_qb)={vdd}
.ic v(xdut.xcol3.xb5_q)={vdd} v(xdut.xcol3.xb5_qb)={0}
.ic v(xdut.xcol4.xb5_q)={0} v(xdut.xcol4.xb5_qb)={vdd}
.ic v(xdut.xcol5.xb5_q)={vdd} v(xdut.xcol5.xb5_qb)={0}
.ic v(xdut.xcol6.xb5_q)={0} v(xdut.xcol6.xb5_qb)={vdd}
.ic v(xdut.xcol7.xb5_q)={vdd} v(xdut.xcol7.xb5_qb)={0}
.ic v(xdut.xcol8.xb5_q)={0} v(xdut.xcol8.xb5_qb)={vdd}
.ic v(xdut.xcol9.xb5_q)={vdd} v(xdut.xcol9.xb5_qb)={0}
.ic v(xdut.xcol10.xb5_q)={0} v(xdut.xcol10.xb5_qb)={vdd}
.ic v(xdut.xcol11.xb5_q)={vdd} v(xdut.xcol11.xb5_qb)={0}
.ic v(xdut.xcol12.xb5_q)={0} v(xdut.xcol12.xb5_qb)={vdd}
.ic v(xdut.xcol13.xb5_q)={vdd} v(xdut.xcol13.xb5_qb)={0}
.ic v(xdut.xcol14.xb5_q)={0} v(xdut.xcol14.xb5_qb)={vdd}
.ic v(xdut.xcol15.xb5_q)={vdd} v(xdut.xcol15.xb5_qb)={0}
.ic v(xdut.xcol0.xb6_q)={vdd} v(xdut.xcol0.xb6_qb)={0}
.ic v(xdut.xcol1.xb6_q)={0} v(xdut.xcol1.xb6_qb)={vdd}
.ic v(xdut.xcol2.xb6_q)={vdd} v(xdut.xcol2.xb6_qb)={0}
.ic v(xdut.xcol3.xb6_q)={0} v(xdut.xcol3.xb6_qb)={vdd}
.ic v(xdut.xcol4.xb6_q)={vdd} v(xdut.xcol4.xb6_qb)={0}
.ic v(xdut.xcol5.xb6_q)={0} v(xdut.xcol5.xb6_qb)={vdd}
.ic v(xdut.xcol6.xb6_q)={vdd} v(xdut.xcol6.xb6_qb)={0}
.ic v(xdut.xcol7.xb6_q)={0} v(xdut.xcol7.xb6_qb)={vdd}
.ic v(xdut.xcol8.xb6_q)={vdd} v(xdut.xcol8.xb6_qb)={0}
.ic v(xdut.xcol9.xb6_q)={0} v(xdut.xcol9.xb6_qb)={vdd}
.ic v(xdut.xcol10.xb6_q)={vdd} v(xdut.xcol10.xb6_qb)={0}
.ic v(xdut.xcol11.xb6_q)={0} v(xdut.xcol11.xb6_qb)={vdd}
.ic v(xdut.xcol12.xb6_q)={vdd} v(xdut.xcol12.xb6_qb)={0}
.ic v(xdut.xcol13.xb6_q)={0} v(xdut.xcol13.xb6_qb)={vdd}
.ic v(xdut.xcol14.xb6_q)={vdd} v(xdut.xcol14.xb6_qb)={0}
.ic v(xdut.xcol15.xb6_q)={0} v(xdut.xcol15.xb6_qb)={vdd}
.ic v(xdut.xcol0.xb7_q)={0} v(xdut.xcol0.xb7_qb)={vdd}
.ic v(xdut.xcol1.xb7_q)={vdd} v(xdut.xcol1.xb7_qb)={0}
.ic v(xdut.xcol2.xb7_q)={0} v(xdut.xcol2.xb7_qb)={vdd}
.ic v(xdut.xcol3.xb7_q)={vdd} v(xdut.xcol3.xb7_qb)={0}
.ic v(xdut.xcol4.xb7_q)={0} v(xdut.xcol4.xb7_qb)={vdd}
.ic v(xdut.xcol5.xb7_q)={vdd} v(xdut.xcol5.xb7_qb)={0}
.ic v(xdut.xcol6.xb7_q)={0} v(xdut.xcol6.xb7_qb)={vdd}
.ic v(xdut.xcol7.xb7_q)={vdd} v(xdut.xcol7.xb7_qb)={0}
.ic v(xdut.xcol8.xb7_q)={0} v(xdut.xcol8.xb7_qb)={vdd}
.ic v(xdut.xcol9.xb7_q)={vdd} v(xdut.xcol9.xb7_qb)={0}
.ic v(xdut.xcol10.xb7_q)={0} v(xdut.xcol10.xb7_qb)={vdd}
.ic v(xdut.xcol11.xb7_q)={vdd} v(xdut.xcol11.xb7_qb)={0}
.ic v(xdut.xcol12.xb7_q)={0} v(xdut.xcol12.xb7_qb)={vdd}
.ic v(xdut.xcol13.xb7_q)={vdd} v(xdut.xcol13.xb7_qb)={0}
.ic v(xdut.xcol14.xb7_q)={0} v(xdut.xcol14.xb7_qb)={vdd}
.ic v(xdut.xcol15.xb7_q)={vdd} v(xdut.xcol15.xb7_qb)={0}
.ic v(xdut.xcol0.xb8_q)={vdd} v(xdut.xcol0.xb8_qb)={0}
.ic v(xdut.xcol1.xb8_q)={0} v(xdut.xcol1.xb8_qb)={vdd}
.ic v(xdut.xcol2.xb8_q)={vdd} v(xdut.xcol2.xb8_qb)={0}
.ic v(xdut.xcol3.xb8_q)={0} v(xdut.xcol3.xb8_qb)={vdd}
.ic v(xdut.xcol4.xb8_q)={vdd} v(xdut.xcol4.xb8_qb)={0}
.ic v(xdut.xcol5.xb8_q)={0} v(xdut.xcol5.xb8_qb)={vdd}
.ic v(xdut.xcol6.xb8_q)={vdd} v(xdut.xcol6.xb8_qb)={0}
.ic v(xdut.xcol7.xb8_q)={0} v(xdut.xcol7.xb8_qb)={vdd}
.ic v(xdut.xcol8.xb8_q)={vdd} v(xdut.xcol8.xb8_qb)={0}
.ic v(xdut.xcol9.xb8_q)={0} v(xdut.xcol9.xb8_qb)={vdd}
.ic v(xdut.xcol10.xb8_q)={vdd} v(xdut.xcol10.xb8_qb)={0}
.ic v(xdut.xcol11.xb8_q)={0} v(xdut.xcol11.xb8_qb)={vdd}
.ic v(xdut.xcol12.xb8_q)={vdd} v(xdut.xcol12.xb8_qb)={0}
.ic v(xdut.xcol13.xb8_q)={0} v(xdut.xcol13.xb8_qb)={vdd}
.ic v(xdut.xcol14.xb8_q)={vdd} v(xdut.xcol14.xb8_qb)={0}
.ic v(xdut.xcol15.xb8_q)={0} v(xdut.xcol15.xb8_qb)={vdd}
.ic v(xdut.xcol0.xb9_q)={0} v(xdut.xcol0.xb9_qb)={vdd}
.ic v(xdut.xcol1.xb9_q)={vdd} v(xdut.xcol1.xb9_qb)={0}
.ic v(xdut.xcol2.xb9_q)={0} v(xdut.xcol2.xb9_qb)={vdd}
.ic v(xdut.xcol3.xb9_q)={vdd} v(xdut.xcol3.xb9_qb)={0}
.ic v(xdut.xcol4.xb9_q)={0} v(xdut.xcol4.xb9_qb)={vdd}
.ic v(xdut.xcol5.xb9_q)={vdd} v(xdut.xcol5.xb9_qb)={0}
.ic v(xdut.xcol6.xb9_q)={0} v(xdut.xcol6.xb9_qb)={vdd}
.ic v(xdut.xcol7.xb9_q)={vdd} v(xdut.xcol7.xb9_qb)={0}
.ic v(xdut.xcol8.xb9_q)={0} v(xdut.xcol8.xb9_qb)={vdd}
.ic v(xdut.xcol9.xb9_q)={vdd} v(xdut.xcol9.xb9_qb)={0}
.ic v(xdut.xcol10.xb9_q)={0} v(xdut.xcol10.xb9_qb)={vdd}
.ic v(xdut.xcol11.xb9_q)={vdd} v(xdut.xcol11.xb9_qb)={0}
.ic v(xdut.xcol12.xb9_q)={0} v(xdut.xcol12.xb9_qb)={vdd}
.ic v(xdut.xcol13.xb9_q)={vdd} v(xdut.xcol13.xb9_qb)={0}
.ic v(xdut.xcol14.xb9_q)={0} v(xdut.xcol14.xb9_qb)={vdd}
.ic v(xdut.xcol15.xb9_q)={vdd} v(xdut.xcol15.xb9_qb)={0}
.ic v(xdut.xcol0.xb10_q)={vdd} v(xdut.xcol0.xb10_qb)={0}
.ic v(xdut.xcol1.xb10_q)={0} v(xdut.xcol1.xb10_qb)={vdd}
.ic v(xdut.xcol2.xb10_q)={vdd} v(xdut.xcol2.xb10_qb)={0}
.ic v(xdut.xcol3.xb10_q)={0} v(xdut.xcol3.xb10_qb)={vdd}
.ic v(xdut.xcol4.xb10_q)={vdd} v(xdut.xcol4.xb10_qb)={0}
.ic v(xdut.xcol5.xb10_q)={0} v(xdut.xcol5.xb10_qb)={vdd}
.ic v(xdut.xcol6.xb10_q)={vdd} v(xdut.xcol6.xb10_qb)={0}
.ic v(xdut.xcol7.xb10_q)={0} v(xdut.xcol7.xb10_qb)={vdd}
.ic v(xdut.xcol8.xb10_q)={vdd} v(xdut.xcol8.xb10_qb)={0}
.ic v(xdut.xcol9.xb10_q)={0} v(xdut.xcol9.xb10_qb)={vdd}
.ic v(xdut.xcol10.xb10_q)={vdd} v(xdut.xcol10.xb10_qb)={0}
.ic v(xdut.xcol11.xb10_q)={0} v(xdut.xcol11.xb10_qb)={vdd}
.ic v(xdut.xcol12.xb10_q)={vdd} v(xdut.xcol12.xb10_qb)={0}
.ic v(xdut.xcol13.xb10_q)={0} v(xdut.xcol13.xb10_qb)={vdd}
.ic v(xdut.xcol14.xb10_q)={vdd} v(xdut.xcol14.xb10_qb)={0}
.ic v(xdut.xcol15.xb10_q)={0} v(xdut.xcol15.xb10_qb)={vdd}
.ic v(xdut.xcol0.xb11_q)={0} v(xdut.xcol0.xb11_qb)={vdd}
.ic v(xdut.xcol1.xb11_q)={vdd} v(xdut.xcol1.xb11_qb)={0}
.ic v(xdut.xcol2.xb11_q)={0} v(xdut.xcol2.xb11_qb)={vdd}
.ic v(xdut.xcol3.xb11_q)={vdd} v(xdut.xcol3.xb11_qb)={0}
.ic v(xdut.xcol4.xb11_q)={0} v(xdut.xcol4.xb11_qb)={vdd}
.ic v(xdut.xcol5.xb11_q)={vdd} v(xdut.xcol5.xb11_qb)={0}
.ic v(xdut.xcol6.xb11_q)={0} v(xdut.xcol6.xb11_qb)={vdd}
.ic v(xdut.xcol7.xb11_q)={vdd} v(xdut.xcol7.xb11_qb)={0}
.ic v(xdut.xcol8.xb11_q)={0} v(xdut.xcol8.xb11_qb)={vdd}
.ic v(xdut.xcol9.xb11_q)={vdd} v(xdut.xcol9.xb11_qb)={0}
.ic v(xdut.xcol10.xb11_q)={0} v(xdut.xcol10.xb11_qb)={vdd}
.ic v(xdut.xcol11.xb11_q)={vdd} v(xdut.xcol11.xb11_qb)={0}
.ic v(xdut.xcol12.xb11_q)={0} v(xdut.xcol12.xb11_qb)={vdd}
.ic v(xdut.xcol13.xb11_q)={vdd} v(xdut.xcol13.xb11_qb)={0}
.ic v(xdut.xcol14.xb11_q)={0} v(xdut.xcol14.xb11_qb)={vdd}
.ic v(xdut.xcol15.xb11_q)={vdd} v(xdut.xcol15.xb11_qb)={0}
.ic v(xdut.xcol0.xb12_q)={vdd} v(xdut.xcol0.xb12_qb)={0}
.ic v(xdut.xcol1.xb12_q)={0} v(xdut.xcol1.xb12_qb)={vdd}
.ic v(xdut.xcol2.xb12_q)={vdd} v(xdut.xcol2.xb12_qb)={0}
.ic v(xdut.xcol3.xb12_q)={0} v(xdut.xcol3.xb12_qb)={vdd}
.ic v(xdut.xcol4.xb12_q)={vdd} v(xdut.xcol4.xb12_qb)={0}
.ic v(xdut.xcol5.xb12_q)={0} v(xdut.xcol5.xb12_qb)={vdd}
.ic v(xdut.xcol6.xb12_q)={vdd} v(xdut.xcol6.xb12_qb)={0}
.ic v(xdut.xcol7.xb12_q)={0} v(xdut.xcol7.xb12_qb)={vdd}
.ic v(xdut.xcol8.xb12_q)={vdd} v(xdut.xcol8.xb12_qb)={0}
.ic v(xdut.xcol9.xb12_q)={0} v(xdut.xcol9.xb12_qb)={vdd}
.ic v(xdut.xcol10.xb12_q)={vdd} v(xdut.xcol10.xb12_qb)={0}
.ic v(xdut.xcol11.xb12_q)={0} v(xdut.xcol11.xb12_qb)={vdd}
.ic v(xdut.xcol12.xb12_q)={vdd} v(xdut.xcol12.xb12_qb)={0}
.ic v(xdut.xcol13.xb12_q)={0} v(xdut.xcol13.xb12_qb)={vdd}
.ic v(xdut.xcol14.xb12_q)={vdd} v(xdut.xcol14.xb12_qb)={0}
.ic v(xdut.xcol15.xb12_q)={0} v(xdut.xcol15.xb12_qb)={vdd}
.ic v(xdut.xcol0.xb13_q)={0} v(xdut.xcol0.xb13_qb)={vdd}
.ic v(xdut.xcol1.xb13_q)={vdd} v(xdut.xcol1.xb13_qb)={0}
.ic v(xdut.xcol2.xb13_q)={0} v(xdut.xcol2.xb13_qb)={vdd}
.ic v(xdut.xcol3.xb13_q)={vdd} v(xdut.xcol3.xb13_qb)={0}
.ic v(xdut.xcol4.xb13_q)={0} v(xdut.xcol4.xb13_qb)={vdd}
.ic v(xdut.xcol5.xb13_q)={vdd} v(xdut.xcol5.xb13_qb)={0}
.ic v(xdut.xcol6.xb13_q)={0} v(xdut.xcol6.xb13_qb)={vdd}
.ic v(xdut.xcol7.xb13_q)={vdd} v(xdut.xcol7.xb13_qb)={0}
.ic v(xdut.xcol8.xb13_q)={0} v(xdut.xcol8.xb13_qb)={vdd}
.ic v(xdut.xcol9.xb13_q)={vdd} v(xdut.xcol9.xb13_qb)={0}
.ic v(xdut.xcol10.xb13_q)={0} v(xdut.xcol10.xb13_qb)={vdd}
.ic v(xdut.xcol11.xb13_q)={vdd} v(xdut.xcol11.xb13_qb)={0}
.ic v(xdut.xcol12.xb13_q)={0} v(xdut.xcol12.xb13_qb)={vdd}
.ic v(xdut.xcol13.xb13_q)={vdd} v(xdut.xcol13.xb13_qb)={0}
.ic v(xdut.xcol14.xb13_q)={0} v(xdut.xcol14.xb13_qb)={vdd}
.ic v(xdut.xcol15.xb13_q)={vdd} v(xdut.xcol15.xb13_qb)={0}
.ic v(xdut.xcol0.xb14_q)={vdd} v(xdut.xcol0.xb14_qb)={0}
.ic v(xdut.xcol1.xb14_q)={0} v(xdut.xcol1.xb14_qb)={vdd}
.ic v(xdut.xcol2.xb14_q)={vdd} v(xdut.xcol2.xb14_qb)={0}
.ic v(xdut.xcol3.xb14_q)={0} v(xdut.xcol3.xb14_qb)={vdd}
.ic v(xdut.xcol4.xb14_q)={vdd} v(xdut.xcol4.xb14_qb)={0}
.ic v(xdut.xcol5.xb14_q)={0} v(xdut.xcol5.xb14_qb)={vdd}
.ic v(xdut.xcol6.xb14_q)={vdd} v(xdut.xcol6.xb14_qb)={0}
.ic v(xdut.xcol7.xb14_q)={0} v(xdut.xcol7.xb14_qb)={vdd}
.ic v(xdut.xcol8.xb14_q)={vdd} v(xdut.xcol8.xb14_qb)={0}
.ic v(xdut.xcol9.xb14_q)={0} v(xdut.xcol9.xb14_qb)={vdd}
.ic v(xdut.xcol10.xb14_q)={vdd} v(xdut.xcol10.xb14_qb)={0}
.ic v(xdut.xcol11.xb14_q)={0} v(xdut.xcol11.xb14_qb)={vdd}
.ic v(xdut.xcol12.xb14_q)={vdd} v(xdut.xcol12.xb14_qb)={0}
.ic v(xdut.xcol13.xb14_q)={0} v(xdut.xcol13.xb14_qb)={vdd}
.ic v(xdut.xcol14.xb14_q)={vdd} v(xdut.xcol14.xb14_qb)={0}
.ic v(xdut.xcol15.xb14_q)={0} v(xdut.xcol15.xb14_qb)={vdd}
.ic v(xdut.xcol0.xb15_q)={0} v(xdut.xcol0.xb15_qb)={vdd}
.ic v(xdut.xcol1.xb15_q)={vdd} v(xdut.xcol1.xb15_qb)={0}
.ic v(xdut.xcol2.xb15_q)={0} v(xdut.xcol2.xb15_qb)={vdd}
.ic v(xdut.xcol3.xb15_q)={vdd} v(xdut.xcol3.xb15_qb)={0}
.ic v(xdut.xcol4.xb15_q)={0} v(xdut.xcol4.xb15_qb)={vdd}
.ic v(xdut.xcol5.xb15_q)={vdd} v(xdut.xcol5.xb15_qb)={0}
.ic v(xdut.xcol6.xb15_q)={0} v(xdut.xcol6.xb15_qb)={vdd}
.ic v(xdut.xcol7.xb15_q)={vdd} v(xdut.xcol7.xb15_qb)={0}
.ic v(xdut.xcol8.xb15_q)={0} v(xdut.xcol8.xb15_qb)={vdd}
.ic v(xdut.xcol9.xb15_q)={vdd} v(xdut.xcol9.xb15_qb)={0}
.ic v(xdut.xcol10.xb15_q)={0} v(xdut.xcol10.xb15_qb)={vdd}
.ic v(xdut.xcol11.xb15_q)={vdd} v(xdut.xcol11.xb15_qb)={0}
.ic v(xdut.xcol12.xb15_q)={0} v(xdut.xcol12.xb15_qb)={vdd}
.ic v(xdut.xcol13.xb15_q)={vdd} v(xdut.xcol13.xb15_qb)={0}
.ic v(xdut.xcol14.xb15_q)={0} v(xdut.xcol14.xb15_qb)={vdd}
.ic v(xdut.xcol15.xb15_q)={vdd} v(xdut.xcol15.xb15_qb)={0}
.ic v(xdut.xctl.xq0.qi)={0} v(xdut.xctl.xq0.qn)={vdd} v(xdut.xctl.xq0.s)=0 v(xdut.xctl.xq0.r)=0
.ic v(xdut.xcol0.bl)={vdd} v(xdut.xcol0.blb)={vdd} v(xdut.sa_q0)={vdd} v(xdut.sa_qb0)={vdd}
.ic v(xdut.xctl.xq1.qi)={0} v(xdut.xctl.xq1.qn)={vdd} v(xdut.xctl.xq1.s)=0 v(xdut.xctl.xq1.r)=0
.ic v(xdut.xcol1.bl)={vdd} v(xdut.xcol1.blb)={vdd} v(xdut.sa_q1)={vdd} v(xdut.sa_qb1)={vdd}
.ic v(xdut.xctl.xq2.qi)={0} v(xdut.xctl.xq2.qn)={vdd} v(xdut.xctl.xq2.s)=0 v(xdut.xctl.xq2.r)=0
.ic v(xdut.xcol2.bl)={vdd} v(xdut.xcol2.blb)={vdd} v(xdut.sa_q2)={vdd} v(xdut.sa_qb2)={vdd}
.ic v(xdut.xctl.xq3.qi)={0} v(xdut.xctl.xq3.qn)={vdd} v(xdut.xctl.xq3.s)=0 v(xdut.xctl.xq3.r)=0
.ic v(xdut.xcol3.bl)={vdd} v(xdut.xcol3.blb)={vdd} v(xdut.sa_q3)={vdd} v(xdut.sa_qb3)={vdd}
.ic v(xdut.xctl.xq4.qi)={0} v(xdut.xctl.xq4.qn)={vdd} v(xdut.xctl.xq4.s)=0 v(xdut.xctl.xq4.r)=0
.ic v(xdut.xcol4.bl)={vdd} v(xdut.xcol4.blb)={vdd} v(xdut.sa_q4)={vdd} v(xdut.sa_qb4)={vdd}
.ic v(xdut.xctl.xq5.qi)={0} v(xdut.xctl.xq5.qn)={vdd} v(xdut.xctl.xq5.s)=0 v(xdut.xctl.xq5.r)=0
.ic v(xdut.xcol5.bl)={vdd} v(xdut.xcol5.blb)={vdd} v(xdut.sa_q5)={vdd} v(xdut.sa_qb5)={vdd}
.ic v(xdut.xctl.xq6.qi)={0} v(xdut.xctl.xq6.qn)={vdd} v(xdut.xctl.xq6.s)=0 v(xdut.xctl.xq6.r)=0
.ic v(xdut.xcol6.bl)={vdd} v(xdut.xcol6.blb)={vdd} v(xdut.sa_q6)={vdd} v(xdut.sa_qb6)={vdd}
.ic v(xdut.xctl.xq7.qi)={0} v(xdut.xctl.xq7.qn)={vdd} v(xdut.xctl.xq7.s)=0 v(xdut.xctl.xq7.r)=0
.ic v(xdut.xcol7.bl)={vdd} v(xdut.xcol7.blb)={vdd} v(xdut.sa_q7)={vdd} v(xdut.sa_qb7)={vdd}
.ic v(xdut.xctl.xq8.qi)={0} v(xdut.xctl.xq8.qn)={vdd} v(xdut.xctl.xq8.s)=0 v(xdut.xctl.xq8.r)=0
.ic v(xdut.xcol8.bl)={vdd} v(xdut.xcol8.blb)={vdd} v(xdut.sa_q8)={vdd} v(xdut.sa_qb8)={vdd}
.ic v(xdut.xctl.xq9.qi)={0} v(xdut.xctl.xq9.qn)={vdd} v(xdut.xctl.xq9.s)=0 v(xdut.xctl.xq9.r)=0
.ic v(xdut.xcol9.bl)={vdd} v(xdut.xcol9.blb)={vdd} v(xdut.sa_q9)={vdd} v(xdut.sa_qb9)={vdd}
.ic v(xdut.xctl.xq10.qi)={0} v(xdut.xctl.xq10.qn)={vdd} v(xdut.xctl.xq10.s)=0 v(xdut.xctl.xq10.r)=0
.ic v(xdut.xcol10.bl)={vdd} v(xdut.xcol10.blb)={vdd} v(xdut.sa_q10)={vdd} v(xdut.sa_qb10)={vdd}
.ic v(xdut.xctl.xq11.qi)={0} v(xdut.xctl.xq11.qn)={vdd} v(xdut.xctl.xq11.s)=0 v(xdut.xctl.xq11.r)=0
.ic v(xdut.xcol11.bl)={vdd} v(xdut.xcol11.blb)={vdd} v(xdut.sa_q11)={vdd} v(xdut.sa_qb11)={vdd}
.ic v(xdut.xctl.xq12.qi)={0} v(xdut.xctl.xq12.qn)={vdd} v(xdut.xctl.xq12.s)=0 v(xdut.xctl.xq12.r)=0
.ic v(xdut.xcol12.bl)={vdd} v(xdut.xcol12.blb)={vdd} v(xdut.sa_q12)={vdd} v(xdut.sa_qb12)={vdd}
.ic v(xdut.xctl.xq13.qi)={0} v(xdut.xctl.xq13.qn)={vdd} v(xdut.xctl.xq13.s)=0 v(xdut.xctl.xq13.r)=0
.ic v(xdut.xcol13.bl)={vdd} v(xdut.xcol13.blb)={vdd} v(xdut.sa_q13)={vdd} v(xdut.sa_qb13)={vdd}
.ic v(xdut.xctl.xq14.qi)={0} v(xdut.xctl.xq14.qn)={vdd} v(xdut.xctl.xq14.s)=0 v(xdut.xctl.xq14.r)=0
.ic v(xdut.xcol14.bl)={vdd} v(xdut.xcol14.blb)={vdd} v(xdut.sa_q14)={vdd} v(xdut.sa_qb14)={vdd}
.ic v(xdut.xctl.xq15.qi)={0} v(xdut.xctl.xq15.qn)={vdd} v(xdut.xctl.xq15.s)=0 v(xdut.xctl.xq15.r)=0
.ic v(xdut.xcol15.bl)={vdd} v(xdut.xcol15.blb)={vdd} v(xdut.sa_q15)={vdd} v(xdut.sa_qb15)={vdd}
.ic v(xdut.xctl.xlatch_cen.x)={vdd} v(xdut.xctl.cen_l)=0
.ic v(xdut.xctl.xlatch_we.x)=0 v(xdut.xctl.we_l)={vdd}
.ic v(xdut.xctl.xlatch_a0.x)=0 v(xdut.a_l0)={vdd}
.ic v(xdut.xctl.xlatch_a1.x)=0 v(xdut.a_l1)={vdd}
.ic v(xdut.xctl.xlatch_a2.x)={vdd} v(xdut.a_l2)=0
.ic v(xdut.xctl.xlatch_a3.x)={vdd} v(xdut.a_l3)=0
.ic v(xdut.xctl.xlatch_d0.x)=0 v(xdut.din0)={vdd}
.ic v(xdut.xctl.xlatch_d1.x)={vdd} v(xdut.din1)=0
.ic v(xdut.xctl.xlatch_d2.x)=0 v(xdut.din2)={vdd}
.ic v(xdut.xctl.xlatch_d3.x)={vdd} v(xdut.din3)=0
.ic v(xdut.xctl.xlatch_d4.x)=0 v(xdut.din4)={vdd}
.ic v(xdut.xctl.xlatch_d5.x)={vdd} v(xdut.din5)=0
.ic v(xdut.xctl.xlatch_d6.x)=0 v(xdut.din6)={vdd}
.ic v(xdut.xctl.xlatch_d7.x)={vdd} v(xdut.din7)=0
.ic v(xdut.xctl.xlatch_d8.x)=0 v(xdut.din8)={vdd}
.ic v(xdut.xctl.xlatch_d9.x)={vdd} v(xdut.din9)=0
.ic v(xdut.xctl.xlatch_d10.x)=0 v(xdut.din10)={vdd}
.ic v(xdut.xctl.xlatch_d11.x)={vdd} v(xdut.din11)=0
.ic v(xdut.xctl.xlatch_d12.x)=0 v(xdut.din12)={vdd}
.ic v(xdut.xctl.xlatch_d13.x)={vdd} v(xdut.din13)=0
.ic v(xdut.xctl.xlatch_d14.x)=0 v(xdut.din14)={vdd}
.ic v(xdut.xctl.xlatch_d15.x)={vdd} v(xdut.din15)=0
.ic v(xdut.xctl.clkn)={vdd} v(xdut.xctl.clkb)=0 v(xdut.xctl.req)={vdd} v(xdut.xctl.gon)={vdd} v(xdut.xctl.go)=0 v(xdut.xctl.rd)=0 v(xdut.xctl.open)={vdd} v(xdut.xctl.saen)={vdd} v(xdut.xctl.saeb)={vdd} v(xdut.xctl.capturedn)={vdd} v(xdut.xctl.rbusyn)={vdd} v(xdut.xctl.rbusy_late)=0 v(xdut.xctl.xrbusy_late.net1)={vdd} v(xdut.xctl.xrbusy_d.n)={vdd} v(xdut.xctl.xsae.taper1)=0 v(xdut.xctl.xsae.taper2)={vdd} v(xdut.xctl.wa)={vdd} v(xdut.xctl.rbusy_d)=0 v(xdut.xctl.wr_read)={vdd} v(xdut.xctl.wany)=0 v(xdut.xctl.wlenb)={vdd} v(xdut.xctl.wlen_d)=0 v(xdut.xctl.idle_access)={vdd} v(xdut.xctl.idle_read)={vdd} v(xdut.xctl.busy_any)=0 v(xdut.xctl.pchn)={vdd} v(xdut.xctl.wr0)=0 v(xdut.xctl.openb)=0 v(xdut.xctl.idle_fast)={vdd} v(xdut.xctl.busy_fast)=0 v(xdut.xctl.pch_pre)={vdd} v(xdut.xctl.wr_pre)={vdd}
.ic v(xdut.start)=0 v(xdut.rbusy)=0 v(xdut.sae)=0 v(xdut.wlen)=0 v(xdut.pch_b)=0 v(xdut.wr)=0
.ic v(xdut.wl0)=0 v(xdut.wl1)=0 v(xdut.wl2)=0 v(xdut.wl3)=0 v(xdut.wl4)=0 v(xdut.wl5)=0 v(xdut.wl6)=0 v(xdut.wl7)=0 v(xdut.wl8)=0 v(xdut.wl9)=0 v(xdut.wl10)=0 v(xdut.wl11)=0 v(xdut.wl12)=0 v(xdut.wl13)=0 v(xdut.wl14)=0 v(xdut.wl15)=0
.ic v(xdut.xctl.xbusy.net5)=0 v(xdut.xctl.xbusy.net2)={vdd} v(xdut.xctl.xbusy.net6)={vdd} v(xdut.xctl.xbusy.net4)=0
.tran 0.1n 11.000n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
save v(xdut.wl3) v(xdut.xcol0.xb3_q) v(xdut.xcol0.xb3_qb) v(xdut.xcol1.xb3_q) v(xdut.xcol1.xb3_qb) v(xdut.xcol2.xb3_q) v(xdut.xcol2.xb3_qb) v(xdut.xcol3.xb3_q) v(xdut.xcol3.xb3_qb) v(xdut.xcol4.xb3_q) v(xdut.xcol4.xb3_qb) v(xdut.xcol5.xb3_q) v(xdut.xcol5.xb3_qb) v(xdut.xcol6.xb3_q) v(xdut.xcol6.xb3_qb) v(xdut.xcol7.xb3_q) v(xdut.xcol7.xb3_qb) v(xdut.xcol8.xb3_q) v(xdut.xcol8.xb3_qb) v(xdut.xcol9.xb3_q) v(xdut.xcol9.xb3_qb) v(xdut.xcol10.xb3_q) v(xdut.xcol10.xb3_qb) v(xdut.xcol11.xb3_q) v(xdut.xcol11.xb3_qb) v(xdut.xcol12.xb3_q) v(xdut.xcol12.xb3_qb) v(xdut.xcol13.xb3_q) v(xdut.xcol13.xb3_qb) v(xdut.xcol14.xb3_q) v(xdut.xcol14.xb3_qb) v(xdut.xcol15.xb3_q) v(xdut.xcol15.xb3_qb)
run
wrdata write.txt v(xdut.wl3) v(xdut.xcol0.xb3_q) v(xdut.xcol0.xb3_qb) v(xdut.xcol1.xb3_q) v(xdut.xcol1.xb3_qb) v(xdut.xcol2.xb3_q) v(xdut.xcol2.xb3_qb) v(xdut.xcol3.xb3_q) v(xdut.xcol3.xb3_qb) v(xdut.xcol4.xb3_q) v(xdut.xcol4.xb3_qb) v(xdut.xcol5.xb3_q) v(xdut.xcol5.xb3_qb) v(xdut.xcol6.xb3_q) v(xdut.xcol6.xb3_qb) v(xdut.xcol7.xb3_q) v(xdut.xcol7.xb3_qb) v(xdut.xcol8.xb3_q) v(xdut.xcol8.xb3_qb) v(xdut.xcol9.xb3_q) v(xdut.xcol9.xb3_qb) v(xdut.xcol10.xb3_q) v(xdut.xcol10.xb3_qb) v(xdut.xcol11.xb3_q) v(xdut.xcol11.xb3_qb) v(xdut.xcol12.xb3_q) v(xdut.xcol12.xb3_qb) v(xdut.xcol13.xb3_q) v(xdut.xcol13.xb3_qb) v(xdut.xcol14.xb3_q) v(xdut.xcol14.xb3_qb) v(xdut.xcol15.xb3_q) v(xdut.xcol15.xb3_qb)
echo cycles = 2
.endc
.end
