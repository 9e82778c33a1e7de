* hansamp pointer ring

* static latch, transparent while clk is high
.subckt hansamp_ring_latch d q clk clk_b clr set_b vdd vss

* input gate, 1 um so that x clears in about 30 ps at tt; its NMOS sets the sampling edge
xtn d clk x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp d clk_b x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* two output stages so that q is true; the second drives the strobe wire and one cell gate
* Twice the minimum width, because their mismatch set most of the per-cell grid error at ss_cold.
xan xb x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xap xb x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon q xb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop q xb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* keeper, off while clk is high, narrow so that reset overrides it
xkp1 kp xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp2 x clk kp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkn2 x clk_b kn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkn1 kn xb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset on x; every latch carries both devices so that all x nodes see the same load
xrn x clr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp x set_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hansamp_ring_latch

.subckt hansamp_ring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss

* reset buffer for 30 clearing and 2 setting devices
xbn1 rst_b ring_reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 rst_b ring_reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 rst rst_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2 rst rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* masters on ph1, slaves on ph2; reset sets flip-flop 0 and clears the rest
xm0 q31 q0 ph1 ph1_b vss rst_b vdd vss hansamp_ring_latch
xs0 q0 q1 ph2 ph2_b vss rst_b vdd vss hansamp_ring_latch
xm1 q1 q2 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs1 q2 q3 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm2 q3 q4 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs2 q4 q5 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm3 q5 q6 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs3 q6 q7 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm4 q7 q8 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs4 q8 q9 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm5 q9 q10 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs5 q10 q11 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm6 q11 q12 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs6 q12 q13 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm7 q13 q14 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs7 q14 q15 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm8 q15 q16 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs8 q16 q17 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm9 q17 q18 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs9 q18 q19 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm10 q19 q20 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs10 q20 q21 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm11 q21 q22 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs11 q22 q23 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm12 q23 q24 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs12 q24 q25 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm13 q25 q26 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs13 q26 q27 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm14 q27 q28 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs14 q28 q29 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch
xm15 q29 q30 ph1 ph1_b rst vdd vdd vss hansamp_ring_latch
xs15 q30 q31 ph2 ph2_b rst vdd vdd vss hansamp_ring_latch

* wire estimates: phase spines along the 255 um row, strobes of at most two 7.5 um pitches in
* the folded order plus the drop to the cell, 60 um each
cw_ph1 ph1 vss 50f
cw_ph1_b ph1_b vss 50f
cw_ph2 ph2 vss 50f
cw_ph2_b ph2_b vss 50f
cw_q0 q0 vss 12f
cw_q1 q1 vss 12f
cw_q2 q2 vss 12f
cw_q3 q3 vss 12f
cw_q4 q4 vss 12f
cw_q5 q5 vss 12f
cw_q6 q6 vss 12f
cw_q7 q7 vss 12f
cw_q8 q8 vss 12f
cw_q9 q9 vss 12f
cw_q10 q10 vss 12f
cw_q11 q11 vss 12f
cw_q12 q12 vss 12f
cw_q13 q13 vss 12f
cw_q14 q14 vss 12f
cw_q15 q15 vss 12f
cw_q16 q16 vss 12f
cw_q17 q17 vss 12f
cw_q18 q18 vss 12f
cw_q19 q19 vss 12f
cw_q20 q20 vss 12f
cw_q21 q21 vss 12f
cw_q22 q22 vss 12f
cw_q23 q23 vss 12f
cw_q24 q24 vss 12f
cw_q25 q25 vss 12f
cw_q26 q26 vss 12f
cw_q27 q27 vss 12f
cw_q28 q28 vss 12f
cw_q29 q29 vss 12f
cw_q30 q30 vss 12f
cw_q31 q31 vss 12f

.ends hansamp_ring
