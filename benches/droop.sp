hansamp droop of a held sample, idle and over a readout

* cell 0 holds the top of the range while trk sits at the bottom; the bench repeats with both swapped
.param held_top=1
.param i_held={held_top*0.35m} i_other={0.35m-i_held}

* bias currents of the front end
itia vdd ib_tia 100u
isf vdd ib_sf 50u

* sensor, 2 pF; the current sits at the held end only while cell 0 tracks it
csensor in 0 2p
isensor in 0 pwl(0 {i_other} {t_move} {i_other} {t_move+1n} {i_held}
+ {t_return} {i_held} {t_return+1n} {i_other})

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ccmp tia_out 0 65f

.include benches/droop_readout.inc

.end
