* Typed out by spice/typeout.py; edit that, not this file.

.subckt daecol64 CLK CEN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 TRIM3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

xctl CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ line sa_q0 sa_q1 sa_q2 sa_q3 sa_q4 sa_q5 sa_q6 sa_q7 sa_q8 sa_q9 sa_q10 sa_q11 sa_q12 sa_q13 sa_q14 sa_q15
+ sa_qb0 sa_qb1 sa_qb2 sa_qb3 sa_qb4 sa_qb5 sa_qb6 sa_qb7 sa_qb8 sa_qb9 sa_qb10 sa_qb11 sa_qb12 sa_qb13 sa_qb14 sa_qb15
+ rtrip rbusy a_l0 a_l1 a_l2 a_l3 wlen pch_b wr sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS control64
xhigh CLK rbusy wlen A4 A5 a_l4 a_l5 VDD VSS high_address

xline rtrip TRIM0 TRIM1 TRIM2 TRIM3 line VDD VSS fine_delay

xdec a_l0 a_l1 a_l2 a_l3 a_l4 a_l5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 rwl VDD VSS decoder64

xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din0 sa_q0 sa_qb0 VDD VSS column64
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din1 sa_q1 sa_qb1 VDD VSS column64
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din2 sa_q2 sa_qb2 VDD VSS column64
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din3 sa_q3 sa_qb3 VDD VSS column64
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din4 sa_q4 sa_qb4 VDD VSS column64
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din5 sa_q5 sa_qb5 VDD VSS column64
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din6 sa_q6 sa_qb6 VDD VSS column64
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din7 sa_q7 sa_qb7 VDD VSS column64
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din8 sa_q8 sa_qb8 VDD VSS column64
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din9 sa_q9 sa_qb9 VDD VSS column64
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din10 sa_q10 sa_qb10 VDD VSS column64
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din11 sa_q11 sa_qb11 VDD VSS column64
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din12 sa_q12 sa_qb12 VDD VSS column64
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din13 sa_q13 sa_qb13 VDD VSS column64
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din14 sa_q14 sa_qb14 VDD VSS column64
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pch_b sae wr din15 sa_q15 sa_qb15 VDD VSS column64

* replica slice beside column 15
xrep rwl pch_b rtrip VDD VSS replica

* Wire loads outside the array, as in the 16-row macro. RWL crosses the 16 slices to reach the replica
* and carries a row's wire and gate load there, so it rises no earlier than the far end of a wordline.
xcwl0 wl0 VSS cparasitic c=1f
xcwl1 wl1 VSS cparasitic c=1f
xcwl2 wl2 VSS cparasitic c=1f
xcwl3 wl3 VSS cparasitic c=1f
xcwl4 wl4 VSS cparasitic c=1f
xcwl5 wl5 VSS cparasitic c=1f
xcwl6 wl6 VSS cparasitic c=1f
xcwl7 wl7 VSS cparasitic c=1f
xcwl8 wl8 VSS cparasitic c=1f
xcwl9 wl9 VSS cparasitic c=1f
xcwl10 wl10 VSS cparasitic c=1f
xcwl11 wl11 VSS cparasitic c=1f
xcwl12 wl12 VSS cparasitic c=1f
xcwl13 wl13 VSS cparasitic c=1f
xcwl14 wl14 VSS cparasitic c=1f
xcwl15 wl15 VSS cparasitic c=1f
xcwl16 wl16 VSS cparasitic c=1f
xcwl17 wl17 VSS cparasitic c=1f
xcwl18 wl18 VSS cparasitic c=1f
xcwl19 wl19 VSS cparasitic c=1f
xcwl20 wl20 VSS cparasitic c=1f
xcwl21 wl21 VSS cparasitic c=1f
xcwl22 wl22 VSS cparasitic c=1f
xcwl23 wl23 VSS cparasitic c=1f
xcwl24 wl24 VSS cparasitic c=1f
xcwl25 wl25 VSS cparasitic c=1f
xcwl26 wl26 VSS cparasitic c=1f
xcwl27 wl27 VSS cparasitic c=1f
xcwl28 wl28 VSS cparasitic c=1f
xcwl29 wl29 VSS cparasitic c=1f
xcwl30 wl30 VSS cparasitic c=1f
xcwl31 wl31 VSS cparasitic c=1f
xcwl32 wl32 VSS cparasitic c=1f
xcwl33 wl33 VSS cparasitic c=1f
xcwl34 wl34 VSS cparasitic c=1f
xcwl35 wl35 VSS cparasitic c=1f
xcwl36 wl36 VSS cparasitic c=1f
xcwl37 wl37 VSS cparasitic c=1f
xcwl38 wl38 VSS cparasitic c=1f
xcwl39 wl39 VSS cparasitic c=1f
xcwl40 wl40 VSS cparasitic c=1f
xcwl41 wl41 VSS cparasitic c=1f
xcwl42 wl42 VSS cparasitic c=1f
xcwl43 wl43 VSS cparasitic c=1f
xcwl44 wl44 VSS cparasitic c=1f
xcwl45 wl45 VSS cparasitic c=1f
xcwl46 wl46 VSS cparasitic c=1f
xcwl47 wl47 VSS cparasitic c=1f
xcwl48 wl48 VSS cparasitic c=1f
xcwl49 wl49 VSS cparasitic c=1f
xcwl50 wl50 VSS cparasitic c=1f
xcwl51 wl51 VSS cparasitic c=1f
xcwl52 wl52 VSS cparasitic c=1f
xcwl53 wl53 VSS cparasitic c=1f
xcwl54 wl54 VSS cparasitic c=1f
xcwl55 wl55 VSS cparasitic c=1f
xcwl56 wl56 VSS cparasitic c=1f
xcwl57 wl57 VSS cparasitic c=1f
xcwl58 wl58 VSS cparasitic c=1f
xcwl59 wl59 VSS cparasitic c=1f
xcwl60 wl60 VSS cparasitic c=1f
xcwl61 wl61 VSS cparasitic c=1f
xcwl62 wl62 VSS cparasitic c=1f
xcwl63 wl63 VSS cparasitic c=1f
xcrwl rwl VSS cparasitic c=49f
xcpch_b pch_b VSS cparasitic c=2f
xcsae sae VSS cparasitic c=2f
xcwr wr VSS cparasitic c=2f
xcdin0 din0 VSS cparasitic c=1f
xcdin1 din1 VSS cparasitic c=1f
xcdin2 din2 VSS cparasitic c=1f
xcdin3 din3 VSS cparasitic c=1f
xcdin4 din4 VSS cparasitic c=1f
xcdin5 din5 VSS cparasitic c=1f
xcdin6 din6 VSS cparasitic c=1f
xcdin7 din7 VSS cparasitic c=1f
xcdin8 din8 VSS cparasitic c=1f
xcdin9 din9 VSS cparasitic c=1f
xcdin10 din10 VSS cparasitic c=1f
xcdin11 din11 VSS cparasitic c=1f
xcdin12 din12 VSS cparasitic c=1f
xcdin13 din13 VSS cparasitic c=1f
xcdin14 din14 VSS cparasitic c=1f
xcdin15 din15 VSS cparasitic c=1f
xcline line VSS cparasitic c=2f
xcrtrip rtrip VSS cparasitic c=2f
.ends daecol64
