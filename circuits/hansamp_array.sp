* hansamp sampling array

.include hansamp_cell.sp

.subckt hansamp_array trk hold_b out ib_read vdd vss
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31

* cells, one by one so that each draws its own mismatch
x0 trk q0 hold_b rsel0 out vdd vss hansamp_cell
x1 trk q1 hold_b rsel1 out vdd vss hansamp_cell
x2 trk q2 hold_b rsel2 out vdd vss hansamp_cell
x3 trk q3 hold_b rsel3 out vdd vss hansamp_cell
x4 trk q4 hold_b rsel4 out vdd vss hansamp_cell
x5 trk q5 hold_b rsel5 out vdd vss hansamp_cell
x6 trk q6 hold_b rsel6 out vdd vss hansamp_cell
x7 trk q7 hold_b rsel7 out vdd vss hansamp_cell
x8 trk q8 hold_b rsel8 out vdd vss hansamp_cell
x9 trk q9 hold_b rsel9 out vdd vss hansamp_cell
x10 trk q10 hold_b rsel10 out vdd vss hansamp_cell
x11 trk q11 hold_b rsel11 out vdd vss hansamp_cell
x12 trk q12 hold_b rsel12 out vdd vss hansamp_cell
x13 trk q13 hold_b rsel13 out vdd vss hansamp_cell
x14 trk q14 hold_b rsel14 out vdd vss hansamp_cell
x15 trk q15 hold_b rsel15 out vdd vss hansamp_cell
x16 trk q16 hold_b rsel16 out vdd vss hansamp_cell
x17 trk q17 hold_b rsel17 out vdd vss hansamp_cell
x18 trk q18 hold_b rsel18 out vdd vss hansamp_cell
x19 trk q19 hold_b rsel19 out vdd vss hansamp_cell
x20 trk q20 hold_b rsel20 out vdd vss hansamp_cell
x21 trk q21 hold_b rsel21 out vdd vss hansamp_cell
x22 trk q22 hold_b rsel22 out vdd vss hansamp_cell
x23 trk q23 hold_b rsel23 out vdd vss hansamp_cell
x24 trk q24 hold_b rsel24 out vdd vss hansamp_cell
x25 trk q25 hold_b rsel25 out vdd vss hansamp_cell
x26 trk q26 hold_b rsel26 out vdd vss hansamp_cell
x27 trk q27 hold_b rsel27 out vdd vss hansamp_cell
x28 trk q28 hold_b rsel28 out vdd vss hansamp_cell
x29 trk q29 hold_b rsel29 out vdd vss hansamp_cell
x30 trk q30 hold_b rsel30 out vdd vss hansamp_cell
x31 trk q31 hold_b rsel31 out vdd vss hansamp_cell

* line source, weak inversion so that it keeps 0.15 V to vdd
* ib_read enters a diode; the PMOS pair mirrors 1:1 onto the line
xbn ib_read ib_read vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm pbias ib_read vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xls out pbias vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* wire estimates, 32 cells at 6 um pitch, 0.2 fF/um
cw_trk trk vss 40f
cw_hold hold_b vss 40f
cw_out out vss 40f

.ends hansamp_array
