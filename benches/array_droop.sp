hansamp array droop of a held sample, idle and over a readout

* cell 0 holds the top of the range while trk sits at the bottom; the bench repeats with both swapped
* Both ends are trk at 0 and 0.35 mA from the TIA at ff_hot, the only corner of this row.
.param held_top=1
.param trk_bottom=0.123 trk_top=0.354
.param trk_held={held_top*trk_top+(1-held_top)*trk_bottom}
.param trk_other={held_top*trk_bottom+(1-held_top)*trk_top}

* trk from the front end; trk sits at the held end only while cell 0 tracks it
* 57 Ohm is the TIA follower's output impedance at ff_hot and 1 MHz with no input (52 Ohm at 0.35 mA).
vtrk trk_source 0 pwl(0 {trk_other} {t_move} {trk_other} {t_move+1n} {trk_held}
+ {t_return} {trk_held} {t_return+1n} {trk_other})
rtrk trk_source trk 57

.include benches/droop_readout.inc

.end
