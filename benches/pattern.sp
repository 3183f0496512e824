* daecol pattern: checkerboard and its inverse at 200 MHz, trim code 15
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
vclk clk_src 0 pwl(0.0000n 0 0.9750n 0 1.0250n {vdd} 3.4750n {vdd} 3.5250n 0 5.9750n 0 6.0250n {vdd} 8.4750n {vdd} 8.5250n 0 10.9750n 0 11.0250n {vdd} 13.4750n {vdd} 13.5250n 0 15.9750n 0 16.0250n {vdd} 18.4750n {vdd} 18.5250n 0 20.9750n 0 21.0250n {vdd} 23.4750n {vdd} 23.5250n 0 25.9750n 0 26.0250n {vdd} 28.4750n {vdd} 28.5250n 0 30.9750n 0 31.0250n {vdd} 33.4750n {vdd} 33.5250n 0 35.9750n 0 36.0250n {vdd} 38.4750n {vdd} 38.5250n 0 40.9750n 0 41.0250n {vdd} 43.4750n {vdd} 43.5250n 0 45.9750n 0 46.0250n {vdd} 48.4750n {vdd} 48.5250n 0 50.9750n 0 51.0250n {vdd} 53.4750n {vdd} 53.5250n 0 55.9750n 0 56.0250n {vdd} 58.4750n {vdd} 58.5250n 0 60.9750n 0 61.0250n {vdd} 63.4750n {vdd} 63.5250n 0 65.9750n 0 66.0250n {vdd} 68.4750n {vdd} 68.5250n 0 70.9750n 0 71.0250n {vdd} 73.4750n {vdd} 73.5250n 0 75.9750n 0 76.0250n {vdd} 78.4750n {vdd} 78.5250n 0 80.9750n 0 81.0250n {vdd} 83.4750n {vdd} 83.5250n 0 85.9750n 0 86.0250n {vdd} 88.4750n {vdd} 88.5250n 0 90.9750n 0 91.0250n {vdd} 93.4750n {vdd} 93.5250n 0 95.9750n 0 96.0250n {vdd} 98.4750n {vdd} 98.5250n 0 100.9750n 0 101.0250n {vdd} 103.4750n {vdd} 103.5250n 0 105.9750n 0 106.0250n {vdd} 108.4750n {vdd} 108.5250n 0 110.9750n 0 111.0250n {vdd} 113.4750n {vdd} 113.5250n 0 115.9750n 0 116.0250n {vdd} 118.4750n {vdd} 118.5250n 0 120.9750n 0 121.0250n {vdd} 123.4750n {vdd} 123.5250n 0 125.9750n 0 126.0250n {vdd} 128.4750n {vdd} 128.5250n 0 130.9750n 0 131.0250n {vdd} 133.4750n {vdd} 133.5250n 0 135.9750n 0 136.0250n {vdd} 138.4750n {vdd} 138.5250n 0 140.9750n 0 141.0250n {vdd} 143.4750n {vdd} 143.5250n 0 145.9750n 0 146.0250n {vdd} 148.4750n {vdd} 148.5250n 0 150.9750n 0 151.0250n {vdd} 153.4750n {vdd} 153.5250n 0 155.9750n 0 156.0250n {vdd} 158.4750n {vdd} 158.5250n 0 160.9750n 0 161.0250n {vdd} 163.4750n {vdd} 163.5250n 0 165.9750n 0 166.0250n {vdd} 168.4750n {vdd} 168.5250n 0 170.9750n 0 171.0250n {vdd} 173.4750n {vdd} 173.5250n 0 175.9750n 0 176.0250n {vdd} 178.4750n {vdd} 178.5250n 0 180.9750n 0 181.0250n {vdd} 183.4750n {vdd} 183.5250n 0 185.9750n 0 186.0250n {vdd} 188.4750n {vdd} 188.5250n 0 190.9750n 0 191.0250n {vdd} 193.4750n {vdd} 193.5250n 0 195.9750n 0 196.0250n {vdd} 198.4750n {vdd} 198.5250n 0 200.9750n 0 201.0250n {vdd} 203.4750n {vdd} 203.5250n 0 205.9750n 0 206.0250n {vdd} 208.4750n {vdd} 208.5250n 0 210.9750n 0 211.0250n {vdd} 213.4750n {vdd} 213.5250n 0 215.9750n 0 216.0250n {vdd} 218.4750n {vdd} 218.5250n 0 220.9750n 0 221.0250n {vdd} 223.4750n {vdd} 223.5250n 0 225.9750n 0 226.0250n {vdd} 228.4750n {vdd} 228.5250n 0 230.9750n 0 231.0250n {vdd} 233.4750n {vdd} 233.5250n 0 235.9750n 0 236.0250n {vdd} 238.4750n {vdd} 238.5250n 0 240.9750n 0 241.0250n {vdd} 243.4750n {vdd} 243.5250n 0 245.9750n 0 246.0250n {vdd} 248.4750n {vdd} 248.5250n 0 250.9750n 0 251.0250n {vdd} 253.4750n {vdd} 253.5250n 0 255.9750n 0 256.0250n {vdd} 258.4750n {vdd} 258.5250n 0 260.9750n 0 261.0250n {vdd} 263.4750n {vdd} 263.5250n 0 265.9750n 0 266.0250n {vdd} 268.4750n {vdd} 268.5250n 0 270.9750n 0 271.0250n {vdd} 273.4750n {vdd} 273.5250n 0 275.9750n 0 276.0250n {vdd} 278.4750n {vdd} 278.5250n 0 280.9750n 0 281.0250n {vdd} 283.4750n {vdd} 283.5250n 0 285.9750n 0 286.0250n {vdd} 288.4750n {vdd} 288.5250n 0 290.9750n 0 291.0250n {vdd} 293.4750n {vdd} 293.5250n 0 295.9750n 0 296.0250n {vdd} 298.4750n {vdd} 298.5250n 0 300.9750n 0 301.0250n {vdd} 303.4750n {vdd} 303.5250n 0 305.9750n 0 306.0250n {vdd} 308.4750n {vdd} 308.5250n 0 310.9750n 0 311.0250n {vdd} 313.4750n {vdd} 313.5250n 0 315.9750n 0 316.0250n {vdd} 318.4750n {vdd} 318.5250n 0)
rclk clk_src CLK 50
vcen cen_src 0 pwl(0.0000n 0)
rcen cen_src CEN 50
vwe we_src 0 pwl(0.0000n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rwe we_src WE 50
va0 a0_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 81.0750n 0 81.1250n {vdd} 86.0750n {vdd} 86.1250n 0 91.0750n 0 91.1250n {vdd} 96.0750n {vdd} 96.1250n 0 101.0750n 0 101.1250n {vdd} 106.0750n {vdd} 106.1250n 0 111.0750n 0 111.1250n {vdd} 116.0750n {vdd} 116.1250n 0 121.0750n 0 121.1250n {vdd} 126.0750n {vdd} 126.1250n 0 131.0750n 0 131.1250n {vdd} 136.0750n {vdd} 136.1250n 0 141.0750n 0 141.1250n {vdd} 146.0750n {vdd} 146.1250n 0 151.0750n 0 151.1250n {vdd} 156.0750n {vdd} 156.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 241.0750n {vdd} 241.1250n 0 246.0750n 0 246.1250n {vdd} 251.0750n {vdd} 251.1250n 0 256.0750n 0 256.1250n {vdd} 261.0750n {vdd} 261.1250n 0 266.0750n 0 266.1250n {vdd} 271.0750n {vdd} 271.1250n 0 276.0750n 0 276.1250n {vdd} 281.0750n {vdd} 281.1250n 0 286.0750n 0 286.1250n {vdd} 291.0750n {vdd} 291.1250n 0 296.0750n 0 296.1250n {vdd} 301.0750n {vdd} 301.1250n 0 306.0750n 0 306.1250n {vdd} 311.0750n {vdd} 311.1250n 0)
ra0 a0_src A0 50
va1 a1_src 0 pwl(0.0000n 0 6.0750n 0 6.1250n {vdd} 16.0750n {vdd} 16.1250n 0 26.0750n 0 26.1250n {vdd} 36.0750n {vdd} 36.1250n 0 46.0750n 0 46.1250n {vdd} 56.0750n {vdd} 56.1250n 0 66.0750n 0 66.1250n {vdd} 76.0750n {vdd} 76.1250n 0 86.0750n 0 86.1250n {vdd} 96.0750n {vdd} 96.1250n 0 106.0750n 0 106.1250n {vdd} 116.0750n {vdd} 116.1250n 0 126.0750n 0 126.1250n {vdd} 136.0750n {vdd} 136.1250n 0 146.0750n 0 146.1250n {vdd} 156.0750n {vdd} 156.1250n 0 166.0750n 0 166.1250n {vdd} 176.0750n {vdd} 176.1250n 0 186.0750n 0 186.1250n {vdd} 196.0750n {vdd} 196.1250n 0 206.0750n 0 206.1250n {vdd} 216.0750n {vdd} 216.1250n 0 226.0750n 0 226.1250n {vdd} 246.0750n {vdd} 246.1250n 0 256.0750n 0 256.1250n {vdd} 266.0750n {vdd} 266.1250n 0 276.0750n 0 276.1250n {vdd} 286.0750n {vdd} 286.1250n 0 296.0750n 0 296.1250n {vdd} 306.0750n {vdd} 306.1250n 0)
ra1 a1_src A1 50
va2 a2_src 0 pwl(0.0000n 0 16.0750n 0 16.1250n {vdd} 36.0750n {vdd} 36.1250n 0 56.0750n 0 56.1250n {vdd} 76.0750n {vdd} 76.1250n 0 96.0750n 0 96.1250n {vdd} 116.0750n {vdd} 116.1250n 0 136.0750n 0 136.1250n {vdd} 156.0750n {vdd} 156.1250n 0 176.0750n 0 176.1250n {vdd} 196.0750n {vdd} 196.1250n 0 216.0750n 0 216.1250n {vdd} 256.0750n {vdd} 256.1250n 0 276.0750n 0 276.1250n {vdd} 296.0750n {vdd} 296.1250n 0)
ra2 a2_src A2 50
va3 a3_src 0 pwl(0.0000n 0 36.0750n 0 36.1250n {vdd} 76.0750n {vdd} 76.1250n 0 116.0750n 0 116.1250n {vdd} 156.0750n {vdd} 156.1250n 0 196.0750n 0 196.1250n {vdd} 276.0750n {vdd} 276.1250n 0)
ra3 a3_src A3 50
vd0 d0_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd0 d0_src D0 50
vd1 d1_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd1 d1_src D1 50
vd2 d2_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd2 d2_src D2 50
vd3 d3_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd3 d3_src D3 50
vd4 d4_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd4 d4_src D4 50
vd5 d5_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd5 d5_src D5 50
vd6 d6_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd6 d6_src D6 50
vd7 d7_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd7 d7_src D7 50
vd8 d8_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd8 d8_src D8 50
vd9 d9_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd9 d9_src D9 50
vd10 d10_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd10 d10_src D10 50
vd11 d11_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd11 d11_src D11 50
vd12 d12_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd12 d12_src D12 50
vd13 d13_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd13 d13_src D13 50
vd14 d14_src 0 pwl(0.0000n {vdd} 1.0750n {vdd} 1.1250n 0 6.0750n 0 6.1250n {vdd} 11.0750n {vdd} 11.1250n 0 16.0750n 0 16.1250n {vdd} 21.0750n {vdd} 21.1250n 0 26.0750n 0 26.1250n {vdd} 31.0750n {vdd} 31.1250n 0 36.0750n 0 36.1250n {vdd} 41.0750n {vdd} 41.1250n 0 46.0750n 0 46.1250n {vdd} 51.0750n {vdd} 51.1250n 0 56.0750n 0 56.1250n {vdd} 61.0750n {vdd} 61.1250n 0 66.0750n 0 66.1250n {vdd} 71.0750n {vdd} 71.1250n 0 161.0750n 0 161.1250n {vdd} 166.0750n {vdd} 166.1250n 0 171.0750n 0 171.1250n {vdd} 176.0750n {vdd} 176.1250n 0 181.0750n 0 181.1250n {vdd} 186.0750n {vdd} 186.1250n 0 191.0750n 0 191.1250n {vdd} 196.0750n {vdd} 196.1250n 0 201.0750n 0 201.1250n {vdd} 206.0750n {vdd} 206.1250n 0 211.0750n 0 211.1250n {vdd} 216.0750n {vdd} 216.1250n 0 221.0750n 0 221.1250n {vdd} 226.0750n {vdd} 226.1250n 0 231.0750n 0 231.1250n {vdd} 236.0750n {vdd} 236.1250n 0)
rd14 d14_src D14 50
vd15 d15_src 0 pwl(0.0000n 0 1.0750n 0 1.1250n {vdd} 6.0750n {vdd} 6.1250n 0 11.0750n 0 11.1250n {vdd} 16.0750n {vdd} 16.1250n 0 21.0750n 0 21.1250n {vdd} 26.0750n {vdd} 26.1250n 0 31.0750n 0 31.1250n {vdd} 36.0750n {vdd} 36.1250n 0 41.0750n 0 41.1250n {vdd} 46.0750n {vdd} 46.1250n 0 51.0750n 0 51.1250n {vdd} 56.0750n {vdd} 56.1250n 0 61.0750n 0 61.1250n {vdd} 66.0750n {vdd} 66.1250n 0 71.0750n 0 71.1250n {vdd} 76.0750n {vdd} 76.1250n 0 156.0750n 0 156.1250n {vdd} 161.0750n {vdd} 161.1250n 0 166.0750n 0 166.1250n {vdd} 171.0750n {vdd} 171.1250n 0 176.0750n 0 176.1250n {vdd} 181.0750n {vdd} 181.1250n 0 186.0750n 0 186.1250n {vdd} 191.0750n {vdd} 191.1250n 0 196.0750n 0 196.1250n {vdd} 201.0750n {vdd} 201.1250n 0 206.0750n 0 206.1250n {vdd} 211.0750n {vdd} 211.1250n 0 216.0750n 0 216.1250n {vdd} 221.0750n {vdd} 221.1250n 0 226.0750n 0 226.1250n {vdd} 231.0750n {vdd} 231.1250n 0)
rd15 d15_src D15 50
vtrim0 trim0_src 0 pwl(0.0000n {vdd})
rtrim0 trim0_src TRIM0 50
vtrim1 trim1_src 0 pwl(0.0000n {vdd})
rtrim1 trim1_src TRIM1 50
vtrim2 trim2_src 0 pwl(0.0000n {vdd})
rtrim2 trim2_src TRIM2 50
vtrim3 trim3_src 0 pwl(0.0000n {vdd})
rtrim3 trim3_src TRIM3 50
.ic v(xdut.xcol0.xb0_q)={0} v(xdut.xcol0.xb0_qb)={vdd}
.ic v(xdut.xcol1.xb0_q)={vdd} v(xdut.xcol1.xb0_qb)={0}
.ic v(xdut.xcol2.xb0_q)={0} v(xdut.xcol2.xb0_qb)={vdd}
.ic v(xdut.xcol3.xb0_q)={vdd} v(xdut.xcol3.xb0_qb)={0}
.ic v(xdut.xcol4.xb0_q)={0} v(xdut.xcol4.xb0_qb)={vdd}
.ic v(xdut.xcol5.xb0_q)={vdd} v(xdut.xcol5.xb0_qb)={0}
.ic v(xdut.xcol6.xb0_q)={0} v(xdut.xcol6.xb0_qb)={vdd}
.ic v(xdut.xcol7.xb0_q)={vdd} v(xdut.xcol7.xb0_qb)={0}
.ic v(xdut.xcol8.xb0_q)={0} v(xdut.xcol8.xb0_qb)={vdd}
.ic v(xdut.xcol9.xb0_q)={vdd} v(xdut.xcol9.xb0_qb)={0}
.ic v(xdut.xcol10.xb0_q)={0} v(xdut.xcol10.xb0_qb)={vdd}
.ic v(xdut.xcol11.xb0_q)={vdd} v(xdut.xcol11.xb0_qb)={0}
.ic v(xdut.xcol12.xb0_q)={0} v(xdut.xcol12.xb0_qb)={vdd}
.ic v(xdut.xcol13.xb0_q)={vdd} v(xdut.xcol13.xb0_qb)={0}
.ic v(xdut.xcol14.xb0_q)={0} v(xdut.xcol14.xb0_qb)={vdd}
.ic v(xdut.xcol15.xb0_q)={vdd} v(xdut.xcol15.xb0_qb)={0}
.ic v(xdut.xcol0.xb1_q)={vdd} v(xdut.xcol0.xb1_qb)={0}
.ic v(xdut.xcol1.xb1_q)={0} v(xdut.xcol1.xb1_qb)={vdd}
.ic v(xdut.xcol2.xb1_q)={vdd} v(xdut.xcol2.xb1_qb)={0}
.ic v(xdut.xcol3.xb1_q)={0} v(xdut.xcol3.xb1_qb)={vdd}
.ic v(xdut.xcol4.xb1_q)={vdd} v(xdut.xcol4.xb1_qb)={0}
.ic v(xdut.xcol5.xb1_q)={0} v(xdut.xcol5.xb1_qb)={vdd}
.ic v(xdut.xcol6.xb1_q)={vdd} v(xdut.xcol6.xb1_qb)={0}
.ic v(xdut.xcol7.xb1_q)={0} v(xdut.xcol7.xb1_qb)={vdd}
.ic v(xdut.xcol8.xb1_q)={vdd} v(xdut.xcol8.xb1_qb)={0}
.ic v(xdut.xcol9.xb1_q)={0} v(xdut.xcol9.xb1_qb)={vdd}
.ic v(xdut.xcol10.xb1_q)={vdd} v(xdut.xcol10.xb1_qb)={0}
.ic v(xdut.xcol11.xb1_q)={0} v(xdut.xcol11.xb1_qb)={vdd}
.ic v(xdut.xcol12.xb1_q)={vdd} v(xdut.xcol12.xb1_qb)={0}
.ic v(xdut.xcol13.xb1_q)={0} v(xdut.xcol13.xb1_qb)={vdd}
.ic v(xdut.xcol14.xb1_q)={vdd} v(xdut.xcol14.xb1_qb)={0}
.ic v(xdut.xcol15.xb1_q)={0} v(xdut.xcol15.xb1_qb)={vdd}
.ic v(xdut.xcol0.xb2_q)={0} v(xdut.xcol0.xb2_qb)={vdd}
.ic v(xdut.xcol1.xb2_q)={vdd} v(xdut.xcol1.xb2_qb)={0}
.ic v(xdut.xcol2.xb2_q)={0} v(xdut.xcol2.xb2_qb)={vdd}
.ic v(xdut.xcol3.xb2_q)={vdd} v(xdut.xcol3.xb2_qb)={0}
.ic v(xdut.xcol4.xb2_q)={0} v(xdut.xcol4.xb2_qb)={vdd}
.ic v(xdut.xcol5.xb2_q)={vdd} v(xdut.xcol5.xb2_qb)={0}
.ic v(xdut.xcol6.xb2_q)={0} v(xdut.xcol6.xb2_qb)={vdd}
.ic v(xdut.xcol7.xb2_q)={vdd} v(xdut.xcol7.xb2_qb)={0}
.ic v(xdut.xcol8.xb2_q)={0} v(xdut.xcol8.xb2_qb)={vdd}
.ic v(xdut.xcol9.xb2_q)={vdd} v(xdut.xcol9.xb2_qb)={0}
.ic v(xdut.xcol10.xb2_q)={0} v(xdut.xcol10.xb2_qb)={vdd}
.ic v(xdut.xcol11.xb2_q)={vdd} v(xdut.xcol11.xb2_qb)={0}
.ic v(xdut.xcol12.xb2_q)={0} v(xdut.xcol12.xb2_qb)={vdd}
.ic v(xdut.xcol13.xb2_q)={vdd} v(xdut.xcol13.xb2_qb)={0}
.ic v(xdut.xcol14.xb2_q)={0} v(xdut.xcol14.xb2_qb)={vdd}
.ic v(xdut.xcol15.xb2_q)={vdd} v(xdut.xcol15.xb2_qb)={0}
.ic v(xdut.xcol0.xb3_q)={vdd} v(xdut.xcol0.xb3_qb)={0}
.ic v(xdut.xcol1.xb3_q)={0} v(xdut.xcol1.xb3_qb)={vdd}
.ic v(xdut.xcol2.xb3_q)={vdd} v(xdut.xcol2.xb3_qb)={0}
.ic v(xdut.xcol3.xb3_q)={0} v(xdut.xcol3.xb3_qb)={vdd}
.ic v(xdut.xcol4.xb3_q)={vdd} v(xdut.xcol4.xb3_qb)={0}
.ic v(xdut.xcol5.xb3_q)={0} v(xdut.xcol5.xb3_qb)={vdd}
.ic v(xdut.xcol6.xb3_q)={vdd} v(xdut.xcol6.xb3_qb)={0}
.ic v(xdut.xcol7.xb3_q)={0} v(xdut.xcol7.xb3_qb)={vdd}
.ic v(xdut.xcol8.xb3_q)={vdd} v(xdut.xcol8.xb3_qb)={0}
.ic v(xdut.xcol9.xb3_q)={0} v(xdut.xcol9.xb3_qb)={vdd}
.ic v(xdut.xcol10.xb3_q)={vdd} v(xdut.xcol10.xb3_qb)={0}
.ic v(xdut.xcol11.xb3_q)={0} v(xdut.xcol11.xb3_qb)={vdd}
.ic v(xdut.xcol12.xb3_q)={vdd} v(xdut.xcol12.xb3_qb)={0}
.ic v(xdut.xcol13.xb3_q)={0} v(xdut.xcol13.xb3_qb)={vdd}
.ic v(xdut.xcol14.xb3_q)={vdd} v(xdut.xcol14.xb3_qb)={0}
.ic v(xdut.xcol15.xb3_q)={0} v(xdut.xcol15.xb3_qb)={vdd}
.ic v(xdut.xcol0.xb4_q)={0} v(xdut.xcol0.xb4_qb)={vdd}
.ic v(xdut.xcol1.xb4_q)={vdd} v(xdut.xcol1.xb4_qb)={0}
.ic v(xdut.xcol2.xb4_q)={0} v(xdut.xcol2.xb4_qb)={vdd}
.ic v(xdut.xcol3.xb4_q)={vdd} v(xdut.xcol3.xb4_qb)={0}
.ic v(xdut.xcol4.xb4_q)={0} v(xdut.xcol4.xb4_qb)={vdd}
.ic v(xdut.xcol5.xb4_q)={vdd} v(xdut.xcol5.xb4_qb)={0}
.ic v(xdut.xcol6.xb4_q)={0} v(xdut.xcol6.xb4_qb)={vdd}
.ic v(xdut.xcol7.xb4_q)={vdd} v(xdut.xcol7.xb4_qb)={0}
.ic v(xdut.xcol8.xb4_q)={0} v(xdut.xcol8.xb4_qb)={vdd}
.ic v(xdut.xcol9.xb4_q)={vdd} v(xdut.xcol9.xb4_qb)={0}
.ic v(xdut.xcol10.xb4_q)={0} v(xdut.xcol10.xb4_qb)={vdd}
.ic v(xdut.xcol11.xb4_q)={vdd} v(xdut.xcol11.xb4_qb)={0}
.ic v(xdut.xcol12.xb4_q)={0} v(xdut.xcol12.xb4_qb)={vdd}
.ic v(xdut.xcol13.xb4_q)={vdd} v(xdut.xcol13.xb4_qb)={0}
.ic v(xdut.xcol14.xb4_q)={0} v(xdut.xcol14.xb4_qb)={vdd}
.ic v(xdut.xcol15.xb4_q)={vdd} v(xdut.xcol15.xb4_qb)={0}
.ic v(xdut.xcol0.xb5_q)={vdd} v(xdut.xcol0.xb5_qb)={0}
.ic v(xdut.xcol1.xb5_q)={0} v(xdut.xcol1.xb5_qb)={vdd}
.ic v(xdut.xcol2.xb5_q)={vdd} v(xdut.xcol2.xb5_qb)={0}
.ic v(xdut.xcol3.xb5_q)={0} v(xdut.xcol3.xb5_qb)={vdd}
.ic v(xdut.xcol4.xb5_q)={vdd} v(xdut.xcol4.xb5_qb)={0}
.ic v(xdut.xcol5.xb5_q)={0} v(xdut.xcol5.xb5_qb)={vdd}
.ic v(xdut.xcol6.xb5_q)={vdd} v(xdut.xcol6.xb5_qb)={0}
.ic v(xdut.xcol7.xb5_q)={0} v(xdut.xcol7.xb5_qb)={vdd}
.ic v(xdut.xcol8.xb5_q)={vdd} v(xdut.xcol8.xb5_qb)={0}
.ic v(xdut.xcol9.xb5_q)={0} v(xdut.xcol9.xb5_qb)={vdd}
.ic v(xdut.xcol10.xb5_q)={vdd} v(xdut.xcol10.xb5_qb)={0}
.ic v(xdut.xcol11.xb5_q)={0} v(xdut.xcol11.xb5_qb)={vdd}
.ic v(xdut.xcol12.xb5_q)={vdd} v(xdut.xcol12.xb5_qb)={0}
.ic v(xdut.xcol13.xb5_q)={0} v(xdut.xcol13.xb5_qb)={vdd}
.ic v(xdut.xcol14.xb5_q)={vdd} v(xdut.xcol14.xb5_qb)={0}
.ic v(xdut.xcol15.xb5_q)={0} v(xdut.xcol15.xb5_qb)={vdd}
.ic v(xdut.xcol0.xb6_q)={0} v(xdut.xcol0.xb6_qb)={vdd}
.ic v(xdut.xcol1.xb6_q)={vdd} v(xdut.xcol1.xb6_qb)={0}
.ic v(xdut.xcol2.xb6_q)={0} v(xdut.xcol2.xb6_qb)={vdd}
.ic v(xdut.xcol3.xb6_q)={vdd} v(xdut.xcol3.xb6_qb)={0}
.ic v(xdut.xcol4.xb6_q)={0} v(xdut.xcol4.xb6_qb)={vdd}
.ic v(xdut.xcol5.xb6_q)={vdd} v(xdut.xcol5.xb6_qb)={0}
.ic v(xdut.xcol6.xb6_q)={0} v(xdut.xcol6.xb6_qb)={vdd}
.ic v(xdut.xcol7.xb6_q)={vdd} v(xdut.xcol7.xb6_qb)={0}
.ic v(xdut.xcol8.xb6_q)={0} v(xdut.xcol8.xb6_qb)={vdd}
.ic v(xdut.xcol9.xb6_q)={vdd} v(xdut.xcol9.xb6_qb)={0}
.ic v(xdut.xcol10.xb6_q)={0} v(xdut.xcol10.xb6_qb)={vdd}
.ic v(xdut.xcol11.xb6_q)={vdd} v(xdut.xcol11.xb6_qb)={0}
.ic v(xdut.xcol12.xb6_q)={0} v(xdut.xcol12.xb6_qb)={vdd}
.ic v(xdut.xcol13.xb6_q)={vdd} v(xdut.xcol13.xb6_qb)={0}
.ic v(xdut.xcol14.xb6_q)={0} v(xdut.xcol14.xb6_qb)={vdd}
.ic v(xdut.xcol15.xb6_q)={vdd} v(xdut.xcol15.xb6_qb)={0}
.ic v(xdut.xcol0.xb7_q)={vdd} v(xdut.xcol0.xb7_qb)={0}
.ic v(xdut.xcol1.xb7_q)={0} v(xdut.xcol1.xb7_qb)={vdd}
.ic v(xdut.xcol2.xb7_q)={vdd} v(xdut.xcol2.xb7_qb)={0}
.ic v(xdut.xcol3.xb7_q)={0} v(xdut.xcol3.xb7_qb)={vdd}
.ic v(xdut.xcol4.xb7_q)={vdd} v(xdut.xcol4.xb7_qb)={0}
.ic v(xdut.xcol5.xb7_q)={0} v(xdut.xcol5.xb7_qb)={vdd}
.ic v(xdut.xcol6.xb7_q)={vdd} v(xdut.xcol6.xb7_qb)={0}
.ic v(xdut.xcol7.xb7_q)={0} v(xdut.xcol7.xb7_qb)={vdd}
.ic v(xdut.xcol8.xb7_q)={vdd} v(xdut.xcol8.xb7_qb)={0}
.ic v(xdut.xcol9.xb7_q)={0} v(xdut.xcol9.xb7_qb)={vdd}
.ic v(xdut.xcol10.xb7_q)={vdd} v(xdut.xcol10.xb7_qb)={0}
.ic v(xdut.xcol11.xb7_q)={0} v(xdut.xcol11.xb7_qb)={vdd}
.ic v(xdut.xcol12.xb7_q)={vdd} v(xdut.xcol12.xb7_qb)={0}
.ic v(xdut.xcol13.xb7_q)={0} v(xdut.xcol13.xb7_qb)={vdd}
.ic v(xdut.xcol14.xb7_q)={vdd} v(xdut.xcol14.xb7_qb)={0}
.ic v(xdut.xcol15.xb7_q)={0} v(xdut.xcol15.xb7_qb)={vdd}
.ic v(xdut.xcol0.xb8_q)={0} v(xdut.xcol0.xb8_qb)={vdd}
.ic v(xdut.xcol1.xb8_q)={vdd} v(xdut.xcol1.xb8_qb)={0}
.ic v(xdut.xcol2.xb8_q)={0} v(xdut.xcol2.xb8_qb)={vdd}
.ic v(xdut.xcol3.xb8_q)={vdd} v(xdut.xcol3.xb8_qb)={0}
.ic v(xdut.xcol4.xb8_q)={0} v(xdut.xcol4.xb8_qb)={vdd}
.ic v(xdut.xcol5.xb8_q)={vdd} v(xdut.xcol5.xb8_qb)={0}
.ic v(xdut.xcol6.xb8_q)={0} v(xdut.xcol6.xb8_qb)={vdd}
.ic v(xdut.xcol7.xb8_q)={vdd} v(xdut.xcol7.xb8_qb)={0}
.ic v(xdut.xcol8.xb8_q)={0} v(xdut.xcol8.xb8_qb)={vdd}
.ic v(xdut.xcol9.xb8_q)={vdd} v(xdut.xcol9.xb8_qb)={0}
.ic v(xdut.xcol10.xb8_q)={0} v(xdut.xcol10.xb8_qb)={vdd}
.ic v(xdut.xcol11.xb8_q)={vdd} v(xdut.xcol11.xb8_qb)={0}
.ic v(xdut.xcol12.xb8_q)={0} v(xdut.xcol12.xb8_qb)={vdd}
.ic v(xdut.xcol13.xb8_q)={vdd} v(xdut.xcol13.xb8_qb)={0}
.ic v(xdut.xcol14.xb8_q)={0} v(xdut.xcol14.xb8_qb)={vdd}
.ic v(xdut.xcol15.xb8_q)={vdd} v(xdut.xcol15.xb8_qb)={0}
.ic v(xdut.xcol0.xb9_q)={vdd} v(xdut.xcol0.xb9_qb)={0}
.ic v(xdut.xcol1.xb9_q)={0} v(xdut.xcol1.xb9_qb)={vdd}
.ic v(xdut.xcol2.xb9_q)={vdd} v(xdut.xcol2.xb9_qb)={0}
.ic v(xdut.xcol3.xb9_q)={0} v(xdut.xcol3.xb9_qb)={vdd}
.ic v(xdut.xcol4.xb9_q)={vdd} v(xdut.xcol4.xb9_qb)={0}
.ic v(xdut.xcol5.xb9_q)={0} v(xdut.xcol5.xb9_qb)={vdd}
.ic v(xdut.xcol6.xb9_q)={vdd} v(xdut.xcol6.xb9_qb)={0}
.ic v(xdut.xcol7.xb9_q)={0} v(xdut.xcol7.xb9_qb)={vdd}
.ic v(xdut.xcol8.xb9_q)={vdd} v(xdut.xcol8.xb9_qb)={0}
.ic v(xdut.xcol9.xb9_q)={0} v(xdut.xcol9.xb9_qb)={vdd}
.ic v(xdut.xcol10.xb9_q)={vdd} v(xdut.xcol10.xb9_qb)={0}
.ic v(xdut.xcol11.xb9_q)={0} v(xdut.xcol11.xb9_qb)={vdd}
.ic v(xdut.xcol12.xb9_q)={vdd} v(xdut.xcol12.xb9_qb)={0}
.ic v(xdut.xcol13.xb9_q)={0} v(xdut.xcol13.xb9_qb)={vdd}
.ic v(xdut.xcol14.xb9_q)={vdd} v(xdut.xcol14.xb9_qb)={0}
.ic v(xdut.xcol15.xb9_q)={0} v(xdut.xcol15.xb9_qb)={vdd}
.ic v(xdut.xcol0.xb10_q)={0} v(xdut.xcol0.xb10_qb)={vdd}
.ic v(xdut.xcol1.xb10_q)={vdd} v(xdut.xcol1.xb10_qb)={0}
.ic v(xdut.xcol2.xb10_q)={0} v(xdut.xcol2.xb10_qb)={vdd}
.ic v(xdut.xcol3.xb10_q)={vdd} v(xdut.xcol3.xb10_qb)={0}
.ic v(xdut.xcol4.xb10_q)={0} v(xdut.xcol4.xb10_qb)={vdd}
.ic v(xdut.xcol5.xb10_q)={vdd} v(xdut.xcol5.xb10_qb)={0}
.ic v(xdut.xcol6.xb10_q)={0} v(xdut.xcol6.xb10_qb)={vdd}
.ic v(xdut.xcol7.xb10_q)={vdd} v(xdut.xcol7.xb10_qb)={0}
.ic v(xdut.xcol8.xb10_q)={0} v(xdut.xcol8.xb10_qb)={vdd}
.ic v(xdut.xcol9.xb10_q)={vdd} v(xdut.xcol9.xb10_qb)={0}
.ic v(xdut.xcol10.xb10_q)={0} v(xdut.xcol10.xb10_qb)={vdd}
.ic v(xdut.xcol11.xb10_q)={vdd} v(xdut.xcol11.xb10_qb)={0}
.ic v(xdut.xcol12.xb10_q)={0} v(xdut.xcol12.xb10_qb)={vdd}
.ic v(xdut.xcol13.xb10_q)={vdd} v(xdut.xcol13.xb10_qb)={0}
.ic v(xdut.xcol14.xb10_q)={0} v(xdut.xcol14.xb10_qb)={vdd}
.ic v(xdut.xcol15.xb10_q)={vdd} v(xdut.xcol15.xb10_qb)={0}
.ic v(xdut.xcol0.xb11_q)={vdd} v(xdut.xcol0.xb11_qb)={0}
.ic v(xdut.xcol1.xb11_q)={0} v(xdut.xcol1.xb11_qb)={vdd}
.ic v(xdut.xcol2.xb11_q)={vdd} v(xdut.xcol2.xb11_qb)={0}
.ic v(xdut.xcol3.xb11_q)={0} v(xdut.xcol3.xb11_qb)={vdd}
.ic v(xdut.xcol4.xb11_q)={vdd} v(xdut.xcol4.xb11_qb)={0}
.ic v(xdut.xcol5.xb11_q)={0} v(xdut.xcol5.xb11_qb)={vdd}
.ic v(xdut.xcol6.xb11_q)={vdd} v(xdut.xcol6.xb11_qb)={0}
.ic v(xdut.xcol7.xb11_q)={0} v(xdut.xcol7.xb11_qb)={vdd}
.ic v(xdut.xcol8.xb11_q)={vdd} v(xdut.xcol8.xb11_qb)={0}
.ic v(xdut.xcol9.xb11_q)={0} v(xdut.xcol9.xb11_qb)={vdd}
.ic v(xdut.xcol10.xb11_q)={vdd} v(xdut.xcol10.xb11_qb)={0}
.ic v(xdut.xcol11.xb11_q)={0} v(xdut.xcol11.xb11_qb)={vdd}
.ic v(xdut.xcol12.xb11_q)={vdd} v(xdut.xcol12.xb11_qb)={0}
.ic v(xdut.xcol13.xb11_q)={0} v(xdut.xcol13.xb11_qb)={vdd}
.ic v(xdut.xcol14.xb11_q)={vdd} v(xdut.xcol14.xb11_qb)={0}
.ic v(xdut.xcol15.xb11_q)={0} v(xdut.xcol15.xb11_qb)={vdd}
.ic v(xdut.xcol0.xb12_q)={0} v(xdut.xcol0.xb12_qb)={vdd}
.ic v(xdut.xcol1.xb12_q)={vdd} v(xdut.xcol1.xb12_qb)={0}
.ic v(xdut.xcol2.xb12_q)={0} v(xdut.xcol2.xb12_qb)={vdd}
.ic v(xdut.xcol3.xb12_q)={vdd} v(xdut.xcol3.xb12_qb)={0}
.ic v(xdut.xcol4.xb12_q)={0} v(xdut.xcol4.xb12_qb)={vdd}
.ic v(xdut.xcol5.xb12_q)={vdd} v(xdut.xcol5.xb12_qb)={0}
.ic v(xdut.xcol6.xb12_q)={0} v(xdut.xcol6.xb12_qb)={vdd}
.ic v(xdut.xcol7.xb12_q)={vdd} v(xdut.xcol7.xb12_qb)={0}
.ic v(xdut.xcol8.xb12_q)={0} v(xdut.xcol8.xb12_qb)={vdd}
.ic v(xdut.xcol9.xb12_q)={vdd} v(xdut.xcol9.xb12_qb)={0}
.ic v(xdut.xcol10.xb12_q)={0} v(xdut.xcol10.xb12_qb)={vdd}
.ic v(xdut.xcol11.xb12_q)={vdd} v(xdut.xcol11.xb12_qb)={0}
.ic v(xdut.xcol12.xb12_q)={0} v(xdut.xcol12.xb12_qb)={vdd}
.ic v(xdut.xcol13.xb12_q)={vdd} v(xdut.xcol13.xb12_qb)={0}
.ic v(xdut.xcol14.xb12_q)={0} v(xdut.xcol14.xb12_qb)={vdd}
.ic v(xdut.xcol15.xb12_q)={vdd} v(xdut.xcol15.xb12_qb)={0}
.ic v(xdut.xcol0.xb13_q)={vdd} v(xdut.xcol0.xb13_qb)={0}
.ic v(xdut.xcol1.xb13_q)={0} v(xdut.xcol1.xb13_qb)={vdd}
.ic v(xdut.xcol2.xb13_q)={vdd} v(xdut.xcol2.xb13_qb)={0}
.ic v(xdut.xcol3.xb13_q)={0} v(xdut.xcol3.xb13_qb)={vdd}
.ic v(xdut.xcol4.xb13_q)={vdd} v(xdut.xcol4.xb13_qb)={0}
.ic v(xdut.xcol5.xb13_q)={0} v(xdut.xcol5.xb13_qb)={vdd}
.ic v(xdut.xcol6.xb13_q)={vdd} v(xdut.xcol6.xb13_qb)={0}
.ic v(xdut.xcol7.xb13_q)={0} v(xdut.xcol7.xb13_qb)={vdd}
.ic v(xdut.xcol8.xb13_q)={vdd} v(xdut.xcol8.xb13_qb)={0}
.ic v(xdut.xcol9.xb13_q)={0} v(xdut.xcol9.xb13_qb)={vdd}
.ic v(xdut.xcol10.xb13_q)={vdd} v(xdut.xcol10.xb13_qb)={0}
.ic v(xdut.xcol11.xb13_q)={0} v(xdut.xcol11.xb13_qb)={vdd}
.ic v(xdut.xcol12.xb13_q)={vdd} v(xdut.xcol12.xb13_qb)={0}
.ic v(xdut.xcol13.xb13_q)={0} v(xdut.xcol13.xb13_qb)={vdd}
.ic v(xdut.xcol14.xb13_q)={vdd} v(xdut.xcol14.xb13_qb)={0}
.ic v(xdut.xcol15.xb13_q)={0} v(xdut.xcol15.xb13_qb)={vdd}
.ic v(xdut.xcol0.xb14_q)={0} v(xdut.xcol0.xb14_qb)={vdd}
.ic v(xdut.xcol1.xb14_q)={vdd} v(xdut.xcol1.xb14_qb)={0}
.ic v(xdut.xcol2.xb14_q)={0} v(xdut.xcol2.xb14_qb)={vdd}
.ic v(xdut.xcol3.xb14_q)={vdd} v(xdut.xcol3.xb14_qb)={0}
.ic v(xdut.xcol4.xb14_q)={0} v(xdut.xcol4.xb14_qb)={vdd}
.ic v(xdut.xcol5.xb14_q)={vdd} v(xdut.xcol5.xb14_qb)={0}
.ic v(xdut.xcol6.xb14_q)={0} v(xdut.xcol6.xb14_qb)={vdd}
.ic v(xdut.xcol7.xb14_q)={vdd} v(xdut.xcol7.xb14_qb)={0}
.ic v(xdut.xcol8.xb14_q)={0} v(xdut.xcol8.xb14_qb)={vdd}
.ic v(xdut.xcol9.xb14_q)={vdd} v(xdut.xcol9.xb14_qb)={0}
.ic v(xdut.xcol10.xb14_q)={0} v(xdut.xcol10.xb14_qb)={vdd}
.ic v(xdut.xcol11.xb14_q)={vdd} v(xdut.xcol11.xb14_qb)={0}
.ic v(xdut.xcol12.xb14_q)={0} v(xdut.xcol12.xb14_qb)={vdd}
.ic v(xdut.xcol13.xb14_q)={vdd} v(xdut.xcol13.xb14_qb)={0}
.ic v(xdut.xcol14.xb14_q)={0} v(xdut.xcol14.xb14_qb)={vdd}
.ic v(xdut.xcol15.xb14_q)={vdd} v(xdut.xcol15.xb14_qb)={0}
.ic v(xdut.xcol0.xb15_q)={vdd} v(xdut.xcol0.xb15_qb)={0}
.ic v(xdut.xcol1.xb15_q)={0} v(xdut.xcol1.xb15_qb)={vdd}
.ic v(xdut.xcol2.xb15_q)={vdd} v(xdut.xcol2.xb15_qb)={0}
.ic v(xdut.xcol3.xb15_q)={0} v(xdut.xcol3.xb15_qb)={vdd}
.ic v(xdut.xcol4.xb15_q)={vdd} v(xdut.xcol4.xb15_qb)={0}
.ic v(xdut.xcol5.xb15_q)={0} v(xdut.xcol5.xb15_qb)={vdd}
.ic v(xdut.xcol6.xb15_q)={vdd} v(xdut.xcol6.xb15_qb)={0}
.ic v(xdut.xcol7.xb15_q)={0} v(xdut.xcol7.xb15_qb)={vdd}
.ic v(xdut.xcol8.xb15_q)={vdd} v(xdut.xcol8.xb15_qb)={0}
.ic v(xdut.xcol9.xb15_q)={0} v(xdut.xcol9.xb15_qb)={vdd}
.ic v(xdut.xcol10.xb15_q)={vdd} v(xdut.xcol10.xb15_qb)={0}
.ic v(xdut.xcol11.xb15_q)={0} v(xdut.xcol11.xb15_qb)={vdd}
.ic v(xdut.xcol12.xb15_q)={vdd} v(xdut.xcol12.xb15_qb)={0}
.ic v(xdut.xcol13.xb15_q)={0} v(xdut.xcol13.xb15_qb)={vdd}
.ic v(xdut.xcol14.xb15_q)={vdd} v(xdut.xcol14.xb15_qb)={0}
.ic v(xdut.xcol15.xb15_q)={0} v(xdut.xcol15.xb15_qb)={vdd}
.ic v(xdut.xctl.xq0.qi)={0} v(xdut.xctl.xq0.qn)={vdd} v(xdut.xctl.xq0.s)=0 v(xdut.xctl.xq0.r)=0
.ic v(xdut.xcol0.bl)={vdd} v(xdut.xcol0.blb)={vdd} v(xdut.sa_q0)={vdd} v(xdut.sa_qb0)={vdd}
.ic v(xdut.xctl.xq1.qi)={vdd} v(xdut.xctl.xq1.qn)={0} v(xdut.xctl.xq1.s)=0 v(xdut.xctl.xq1.r)=0
.ic v(xdut.xcol1.bl)={vdd} v(xdut.xcol1.blb)={vdd} v(xdut.sa_q1)={vdd} v(xdut.sa_qb1)={vdd}
.ic v(xdut.xctl.xq2.qi)={0} v(xdut.xctl.xq2.qn)={vdd} v(xdut.xctl.xq2.s)=0 v(xdut.xctl.xq2.r)=0
.ic v(xdut.xcol2.bl)={vdd} v(xdut.xcol2.blb)={vdd} v(xdut.sa_q2)={vdd} v(xdut.sa_qb2)={vdd}
.ic v(xdut.xctl.xq3.qi)={vdd} v(xdut.xctl.xq3.qn)={0} v(xdut.xctl.xq3.s)=0 v(xdut.xctl.xq3.r)=0
.ic v(xdut.xcol3.bl)={vdd} v(xdut.xcol3.blb)={vdd} v(xdut.sa_q3)={vdd} v(xdut.sa_qb3)={vdd}
.ic v(xdut.xctl.xq4.qi)={0} v(xdut.xctl.xq4.qn)={vdd} v(xdut.xctl.xq4.s)=0 v(xdut.xctl.xq4.r)=0
.ic v(xdut.xcol4.bl)={vdd} v(xdut.xcol4.blb)={vdd} v(xdut.sa_q4)={vdd} v(xdut.sa_qb4)={vdd}
.ic v(xdut.xctl.xq5.qi)={vdd} v(xdut.xctl.xq5.qn)={0} v(xdut.xctl.xq5.s)=0 v(xdut.xctl.xq5.r)=0
.ic v(xdut.xcol5.bl)={vdd} v(xdut.xcol5.blb)={vdd} v(xdut.sa_q5)={vdd} v(xdut.sa_qb5)={vdd}
.ic v(xdut.xctl.xq6.qi)={0} v(xdut.xctl.xq6.qn)={vdd} v(xdut.xctl.xq6.s)=0 v(xdut.xctl.xq6.r)=0
.ic v(xdut.xcol6.bl)={vdd} v(xdut.xcol6.blb)={vdd} v(xdut.sa_q6)={vdd} v(xdut.sa_qb6)={vdd}
.ic v(xdut.xctl.xq7.qi)={vdd} v(xdut.xctl.xq7.qn)={0} v(xdut.xctl.xq7.s)=0 v(xdut.xctl.xq7.r)=0
.ic v(xdut.xcol7.bl)={vdd} v(xdut.xcol7.blb)={vdd} v(xdut.sa_q7)={vdd} v(xdut.sa_qb7)={vdd}
.ic v(xdut.xctl.xq8.qi)={0} v(xdut.xctl.xq8.qn)={vdd} v(xdut.xctl.xq8.s)=0 v(xdut.xctl.xq8.r)=0
.ic v(xdut.xcol8.bl)={vdd} v(xdut.xcol8.blb)={vdd} v(xdut.sa_q8)={vdd} v(xdut.sa_qb8)={vdd}
.ic v(xdut.xctl.xq9.qi)={vdd} v(xdut.xctl.xq9.qn)={0} v(xdut.xctl.xq9.s)=0 v(xdut.xctl.xq9.r)=0
.ic v(xdut.xcol9.bl)={vdd} v(xdut.xcol9.blb)={vdd} v(xdut.sa_q9)={vdd} v(xdut.sa_qb9)={vdd}
.ic v(xdut.xctl.xq10.qi)={0} v(xdut.xctl.xq10.qn)={vdd} v(xdut.xctl.xq10.s)=0 v(xdut.xctl.xq10.r)=0
.ic v(xdut.xcol10.bl)={vdd} v(xdut.xcol10.blb)={vdd} v(xdut.sa_q10)={vdd} v(xdut.sa_qb10)={vdd}
.ic v(xdut.xctl.xq11.qi)={vdd} v(xdut.xctl.xq11.qn)={0} v(xdut.xctl.xq11.s)=0 v(xdut.xctl.xq11.r)=0
.ic v(xdut.xcol11.bl)={vdd} v(xdut.xcol11.blb)={vdd} v(xdut.sa_q11)={vdd} v(xdut.sa_qb11)={vdd}
.ic v(xdut.xctl.xq12.qi)={0} v(xdut.xctl.xq12.qn)={vdd} v(xdut.xctl.xq12.s)=0 v(xdut.xctl.xq12.r)=0
.ic v(xdut.xcol12.bl)={vdd} v(xdut.xcol12.blb)={vdd} v(xdut.sa_q12)={vdd} v(xdut.sa_qb12)={vdd}
.ic v(xdut.xctl.xq13.qi)={vdd} v(xdut.xctl.xq13.qn)={0} v(xdut.xctl.xq13.s)=0 v(xdut.xctl.xq13.r)=0
.ic v(xdut.xcol13.bl)={vdd} v(xdut.xcol13.blb)={vdd} v(xdut.sa_q13)={vdd} v(xdut.sa_qb13)={vdd}
.ic v(xdut.xctl.xq14.qi)={0} v(xdut.xctl.xq14.qn)={vdd} v(xdut.xctl.xq14.s)=0 v(xdut.xctl.xq14.r)=0
.ic v(xdut.xcol14.bl)={vdd} v(xdut.xcol14.blb)={vdd} v(xdut.sa_q14)={vdd} v(xdut.sa_qb14)={vdd}
.ic v(xdut.xctl.xq15.qi)={vdd} v(xdut.xctl.xq15.qn)={0} v(xdut.xctl.xq15.s)=0 v(xdut.xctl.xq15.r)=0
.ic v(xdut.xcol15.bl)={vdd} v(xdut.xcol15.blb)={vdd} v(xdut.sa_q15)={vdd} v(xdut.sa_qb15)={vdd}
.ic v(xdut.xctl.xlatch_cen.x)={vdd} v(xdut.xctl.cen_l)=0
.ic v(xdut.xctl.xlatch_we.x)=0 v(xdut.xctl.we_l)={vdd}
.ic v(xdut.xctl.xlatch_a0.x)={vdd} v(xdut.a_l0)=0
.ic v(xdut.xctl.xlatch_a1.x)={vdd} v(xdut.a_l1)=0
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
.tran 0.1n 321.000n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.pch_b) v(xdut.sae) v(xdut.wr) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
wrdata pattern.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.pch_b) v(xdut.sae) v(xdut.wr) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
echo cycles = 64
.endc
.end
