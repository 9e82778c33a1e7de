* droop stimulus and measurement

* Included by the droop benches, which drive trk and define held_top (1 holds the top of the
* range in cell 0, 0 the bottom). trk moves to the held end at t_move and back at t_return.

* timing
.param t_rest=20n t_move=30n t_sample=60n t_return=70n
.param t_idle_start=100n t_idle_end=4.3u
.param t_read=4.4u t_slot=125n
.csparam t_idle_start={t_idle_start} t_idle_end={t_idle_end}
.csparam t_sample={t_sample} t_read={t_read} t_slot={t_slot}

* supply, bench drivers and read bias
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
iread vdd ib_read 20u

* cells 1 to 31 sample the other end, then cell 0 samples its own
vq0 q0_source 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+50p} 0)
vqr q_rest_source 0 pwl(0 {vdd} {t_rest} {vdd} {t_rest+50p} 0)
xbq0 q0 q0_source vdrv 0 sg13g2_buf_1
xbqr q_rest q_rest_source vdrv 0 sg13g2_buf_1
xbh hold_b vdrv vdrv 0 sg13g2_buf_1

* read every cell at 8 MHz, cell 0 in the first slot
vrs0 rsel_source0 0 pulse(0 {vdd} {t_read} 50p 50p {t_slot-50p} 1)
vrs1 rsel_source1 0 pulse(0 {vdd} {t_read+1*t_slot} 50p 50p {t_slot-50p} 1)
vrs2 rsel_source2 0 pulse(0 {vdd} {t_read+2*t_slot} 50p 50p {t_slot-50p} 1)
vrs3 rsel_source3 0 pulse(0 {vdd} {t_read+3*t_slot} 50p 50p {t_slot-50p} 1)
vrs4 rsel_source4 0 pulse(0 {vdd} {t_read+4*t_slot} 50p 50p {t_slot-50p} 1)
vrs5 rsel_source5 0 pulse(0 {vdd} {t_read+5*t_slot} 50p 50p {t_slot-50p} 1)
vrs6 rsel_source6 0 pulse(0 {vdd} {t_read+6*t_slot} 50p 50p {t_slot-50p} 1)
vrs7 rsel_source7 0 pulse(0 {vdd} {t_read+7*t_slot} 50p 50p {t_slot-50p} 1)
vrs8 rsel_source8 0 pulse(0 {vdd} {t_read+8*t_slot} 50p 50p {t_slot-50p} 1)
vrs9 rsel_source9 0 pulse(0 {vdd} {t_read+9*t_slot} 50p 50p {t_slot-50p} 1)
vrs10 rsel_source10 0 pulse(0 {vdd} {t_read+10*t_slot} 50p 50p {t_slot-50p} 1)
vrs11 rsel_source11 0 pulse(0 {vdd} {t_read+11*t_slot} 50p 50p {t_slot-50p} 1)
vrs12 rsel_source12 0 pulse(0 {vdd} {t_read+12*t_slot} 50p 50p {t_slot-50p} 1)
vrs13 rsel_source13 0 pulse(0 {vdd} {t_read+13*t_slot} 50p 50p {t_slot-50p} 1)
vrs14 rsel_source14 0 pulse(0 {vdd} {t_read+14*t_slot} 50p 50p {t_slot-50p} 1)
vrs15 rsel_source15 0 pulse(0 {vdd} {t_read+15*t_slot} 50p 50p {t_slot-50p} 1)
vrs16 rsel_source16 0 pulse(0 {vdd} {t_read+16*t_slot} 50p 50p {t_slot-50p} 1)
vrs17 rsel_source17 0 pulse(0 {vdd} {t_read+17*t_slot} 50p 50p {t_slot-50p} 1)
vrs18 rsel_source18 0 pulse(0 {vdd} {t_read+18*t_slot} 50p 50p {t_slot-50p} 1)
vrs19 rsel_source19 0 pulse(0 {vdd} {t_read+19*t_slot} 50p 50p {t_slot-50p} 1)
vrs20 rsel_source20 0 pulse(0 {vdd} {t_read+20*t_slot} 50p 50p {t_slot-50p} 1)
vrs21 rsel_source21 0 pulse(0 {vdd} {t_read+21*t_slot} 50p 50p {t_slot-50p} 1)
vrs22 rsel_source22 0 pulse(0 {vdd} {t_read+22*t_slot} 50p 50p {t_slot-50p} 1)
vrs23 rsel_source23 0 pulse(0 {vdd} {t_read+23*t_slot} 50p 50p {t_slot-50p} 1)
vrs24 rsel_source24 0 pulse(0 {vdd} {t_read+24*t_slot} 50p 50p {t_slot-50p} 1)
vrs25 rsel_source25 0 pulse(0 {vdd} {t_read+25*t_slot} 50p 50p {t_slot-50p} 1)
vrs26 rsel_source26 0 pulse(0 {vdd} {t_read+26*t_slot} 50p 50p {t_slot-50p} 1)
vrs27 rsel_source27 0 pulse(0 {vdd} {t_read+27*t_slot} 50p 50p {t_slot-50p} 1)
vrs28 rsel_source28 0 pulse(0 {vdd} {t_read+28*t_slot} 50p 50p {t_slot-50p} 1)
vrs29 rsel_source29 0 pulse(0 {vdd} {t_read+29*t_slot} 50p 50p {t_slot-50p} 1)
vrs30 rsel_source30 0 pulse(0 {vdd} {t_read+30*t_slot} 50p 50p {t_slot-50p} 1)
vrs31 rsel_source31 0 pulse(0 {vdd} {t_read+31*t_slot} 50p 50p {t_slot-50p} 1)
xbr0 rsel0 rsel_source0 vdrv 0 sg13g2_buf_1
xbr1 rsel1 rsel_source1 vdrv 0 sg13g2_buf_1
xbr2 rsel2 rsel_source2 vdrv 0 sg13g2_buf_1
xbr3 rsel3 rsel_source3 vdrv 0 sg13g2_buf_1
xbr4 rsel4 rsel_source4 vdrv 0 sg13g2_buf_1
xbr5 rsel5 rsel_source5 vdrv 0 sg13g2_buf_1
xbr6 rsel6 rsel_source6 vdrv 0 sg13g2_buf_1
xbr7 rsel7 rsel_source7 vdrv 0 sg13g2_buf_1
xbr8 rsel8 rsel_source8 vdrv 0 sg13g2_buf_1
xbr9 rsel9 rsel_source9 vdrv 0 sg13g2_buf_1
xbr10 rsel10 rsel_source10 vdrv 0 sg13g2_buf_1
xbr11 rsel11 rsel_source11 vdrv 0 sg13g2_buf_1
xbr12 rsel12 rsel_source12 vdrv 0 sg13g2_buf_1
xbr13 rsel13 rsel_source13 vdrv 0 sg13g2_buf_1
xbr14 rsel14 rsel_source14 vdrv 0 sg13g2_buf_1
xbr15 rsel15 rsel_source15 vdrv 0 sg13g2_buf_1
xbr16 rsel16 rsel_source16 vdrv 0 sg13g2_buf_1
xbr17 rsel17 rsel_source17 vdrv 0 sg13g2_buf_1
xbr18 rsel18 rsel_source18 vdrv 0 sg13g2_buf_1
xbr19 rsel19 rsel_source19 vdrv 0 sg13g2_buf_1
xbr20 rsel20 rsel_source20 vdrv 0 sg13g2_buf_1
xbr21 rsel21 rsel_source21 vdrv 0 sg13g2_buf_1
xbr22 rsel22 rsel_source22 vdrv 0 sg13g2_buf_1
xbr23 rsel23 rsel_source23 vdrv 0 sg13g2_buf_1
xbr24 rsel24 rsel_source24 vdrv 0 sg13g2_buf_1
xbr25 rsel25 rsel_source25 vdrv 0 sg13g2_buf_1
xbr26 rsel26 rsel_source26 vdrv 0 sg13g2_buf_1
xbr27 rsel27 rsel_source27 vdrv 0 sg13g2_buf_1
xbr28 rsel28 rsel_source28 vdrv 0 sg13g2_buf_1
xbr29 rsel29 rsel_source29 vdrv 0 sg13g2_buf_1
xbr30 rsel30 rsel_source30 vdrv 0 sg13g2_buf_1
xbr31 rsel31 rsel_source31 vdrv 0 sg13g2_buf_1

* array with the ADC input on its line
xa trk hold_b out ib_read vdd 0
+ q0 q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest
+ q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest q_rest
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ hansamp_array
cadc out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

.control
save v(xa.x0.held) v(trk) v(out)

* instants: both idle ones with trk settled at the other end, both readout ones on the idle line
let t_before = t_read - 5n
let t_after = t_read + 33 * t_slot
let t_held = t_sample + 5n
let t_first = t_read + 2 * t_slot - 10n
let t_last = t_read + 32 * t_slot - 10n
let t_stop = t_after + 5n

foreach end 1 0
  alterparam held_top=$end
  reset
  * Keep reltol at 1e-4: at 1e-3 the idle line read 1.4 mV apart at the two readout instants.
  tran 1n $&t_stop 0 100n

  * preset every measure, so that a failed one cannot pass an old value
  let held_idle_start = -1
  let held_idle_end = -1
  let held_before = -1
  let held_after = -1
  let line_before = -1
  let line_after = -1
  let held_sampled = -1
  let line_first = -1
  let line_last = -1
  let trk_other = -1
  meas tran held_idle_start find v(xa.x0.held) at=$&t_idle_start
  meas tran held_idle_end find v(xa.x0.held) at=$&t_idle_end
  meas tran held_before find v(xa.x0.held) at=$&t_before
  meas tran held_after find v(xa.x0.held) at=$&t_after
  meas tran line_before find v(out) at=$&t_before
  meas tran line_after find v(out) at=$&t_after
  meas tran held_sampled find v(xa.x0.held) at=$&t_held
  meas tran line_first find v(out) at=$&t_first
  meas tran line_last find v(out) at=$&t_last
  meas tran trk_other find v(trk) at=$&t_idle_end
  foreach measure held_idle_start held_idle_end held_before held_after held_sampled line_before line_after line_first line_last trk_other
    let value = $measure
    if value < 0
      echo "error: measure $measure failed with held_top=$end"
      quit 1
    end
  end

  * the line must be back at its idle level at the second readout instant
  * Allow 2 mV, because the idle level itself moves by about a millivolt when held values drift far
  * (the unselected followers leak onto it). A held node follows the line by at most a fifth of a
  * step, so 2 mV of line moves it by at most 0.4 mV.
  let line_shift_mv = 1e3 * (line_after - line_before)
  if abs(line_shift_mv) > 2
    echo "error: the line is not back at its idle level, $&line_shift_mv mV"
    quit 1
  end

  * cell 0 must have sampled the end away from trk
  if abs(held_sampled - trk_other) < 0.15
    echo "error: cell 0 did not sample the held end"
    quit 1
  end

  let idle_mv = 1e3 * (held_idle_end - held_idle_start)
  let read_mv = 1e3 * (held_after - held_before)
  set idle_{$end} = "$&idle_mv"
  set read_{$end} = "$&read_mv"
  set trk_{$end} = "$&trk_other"
  set first_{$end} = "$&line_first"
  set last_{$end} = "$&line_last"
  destroy all
end

* trk and the other cells must have reached the other end in both cases
let trk_span = $trk_0 - $trk_1
if trk_span < 0.2
  echo "error: trk did not move across the range"
  quit 1
end
let first_span = $first_0 - $first_1
let last_span = $last_0 - $last_1
if first_span < 0.15 or last_span < 0.15
  echo "error: the other cells were not read at the other end of the range"
  quit 1
end

let droop_idle_top_mv = $idle_1
let droop_idle_bottom_mv = $idle_0
let droop_read_top_mv = $read_1
let droop_read_bottom_mv = $read_0
print droop_idle_top_mv
print droop_idle_bottom_mv
print droop_read_top_mv
print droop_read_bottom_mv
let droop_mv = max(abs(droop_idle_top_mv), abs(droop_idle_bottom_mv))
let droop_mv = max(droop_mv, abs(droop_read_top_mv))
let droop_mv = max(droop_mv, abs(droop_read_bottom_mv))
print droop_mv
.endc
