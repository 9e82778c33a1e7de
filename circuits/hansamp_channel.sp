* hansamp channel

.subckt hansamp_channel in vth ck_p ck_n run ring_reset trig out
+ ib_tia ib_sf ib_cmp ib_read vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31

* front end
xtia in tia_out trk ib_tia ib_sf vdd vss hansamp_tia
xcmp tia_out vth trig ib_cmp vdd vss hansamp_trigger

* clocks and pointer ring
xclk ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd vss hansamp_clkgen
xring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss hansamp_ring

* sampling array
xa trk hold_b out ib_read vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ hansamp_array

* wire estimates between blocks, 0.2 fF/um
cw_tia tia_out vss 20f
cw_trk trk vss 30f
cw_hold hold_b vss 30f
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cw_well out vss 250f

.ends hansamp_channel
