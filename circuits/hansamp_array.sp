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

* dummy columns at both ends of the row, strobe and select tied off
xdummy0 trk vss hold_b vss out vdd vss hansamp_cell
xdummy1 trk vss hold_b vss out vdd vss hansamp_cell

* line source
* ib_read enters a diode, and the PMOS pair mirrors it 1:1 onto the line
xbn ib_read ib_read vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm pbias ib_read vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L of 40 in 10 um fingers keeps the line source saturated to within 0.15 V of vdd at ss_cold
* The kit model reads single fingers of 20 um about 13% low, so no finger is wider than 10 um.
xbp pbias pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.64u
xls out pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.64u

* any-select detector, wired NOR of the 32 selects
* The pull-up is a 1 uA copy of the line source, so the node draws current only during readout
* and its slow rise filters the gap between two consecutive selects.
xsel0 none rsel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel1 none rsel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel2 none rsel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel3 none rsel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel4 none rsel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel5 none rsel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel6 none rsel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel7 none rsel7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel8 none rsel8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel9 none rsel9 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel10 none rsel10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel11 none rsel11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel12 none rsel12 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel13 none rsel13 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel14 none rsel14 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel15 none rsel15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel16 none rsel16 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel17 none rsel17 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel18 none rsel18 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel19 none rsel19 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel20 none rsel20 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel21 none rsel21 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel22 none rsel22 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel23 none rsel23 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel24 none rsel24 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel25 none rsel25 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel26 none rsel26 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel27 none rsel27 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel28 none rsel28 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel29 none rsel29 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel30 none rsel30 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel31 none rsel31 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* detector devices of the dummy columns
xseldummy0 none vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xseldummy1 none vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnone none pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* restore the edges
xan any none vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap any none vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin idle any vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip idle any vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* idle line reference, a follower with its gate on vss, on whenever no cell is selected
* Twice the cell follower width puts the idle line just below the read of an empty cell. Every
* unselected follower then sits at or below threshold, where its gate capacitance is nearly flat
* and its gate tunnelling small, and every read starts from the same level.
xref ref_drain vss out out sg13_lv_pmos w=20u l=0.3u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
xrefr ref_drain idle vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hansamp_array
