hansamp pedestal spread across the cells under mismatch

* Loosen reltol to 1e-3 to halve the run time. Without mismatch the reads of the record then
* scatter by about 0.03 mV rms about their trend, as at 1e-4.
* Trapezoids with KLU take a quarter fewer timepoints through the sampling.
.options reltol=1e-3 method=trap klu

.param t_read=40n t_slot=125n
.csparam t_read={t_read} t_slot={t_slot}

* supply, bench drivers and bias currents
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF, a constant 0.175 mA leaving in
csensor in 0 2p
isensor in 0 dc 0.175m

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ccmp tia_out 0 65f

* 1 GHz complementary clock, 40 ps edges, 100 Ohm source, stopped after 24 cycles
vckp ckp_source 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n 24)
vckn ckn_source 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n 24)
rckp ckp_source ck_p 100
rckn ckn_source ck_n 100

* controller outputs through kit buffers
* Run falls 80 ps after a ck_p rising edge, so hold replaces a phase 2 edge, and the ring stops
* 35 steps after reset with cell 4 newest. Cells 0 and 1, which track from reset until the first
* steps, have then sampled again after a whole turn.
vrun run_source 0 pwl(0 0 2n 0 2.1n {vdd} 19.58n {vdd} 19.68n 0)
vrst rst_source 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
xbrun run run_source vdrv 0 sg13g2_buf_1
xbrst ring_reset rst_source vdrv 0 sg13g2_buf_1

* clock generator and ring
xclk ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd 0 hansamp_clkgen
xring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd 0 hansamp_ring

* read every cell at 8 MHz oldest first, from cell 5 to cell 3, then the newer stop cell 4
vrs0 rsel_source0 0 pulse(0 {vdd} {t_read+27*t_slot} 50p 50p {t_slot-50p} 1)
vrs1 rsel_source1 0 pulse(0 {vdd} {t_read+28*t_slot} 50p 50p {t_slot-50p} 1)
vrs2 rsel_source2 0 pulse(0 {vdd} {t_read+29*t_slot} 50p 50p {t_slot-50p} 1)
vrs3 rsel_source3 0 pulse(0 {vdd} {t_read+30*t_slot} 50p 50p {t_slot-50p} 1)
vrs4 rsel_source4 0 pulse(0 {vdd} {t_read+31*t_slot} 50p 50p {t_slot-50p} 1)
vrs5 rsel_source5 0 pulse(0 {vdd} {t_read} 50p 50p {t_slot-50p} 1)
vrs6 rsel_source6 0 pulse(0 {vdd} {t_read+1*t_slot} 50p 50p {t_slot-50p} 1)
vrs7 rsel_source7 0 pulse(0 {vdd} {t_read+2*t_slot} 50p 50p {t_slot-50p} 1)
vrs8 rsel_source8 0 pulse(0 {vdd} {t_read+3*t_slot} 50p 50p {t_slot-50p} 1)
vrs9 rsel_source9 0 pulse(0 {vdd} {t_read+4*t_slot} 50p 50p {t_slot-50p} 1)
vrs10 rsel_source10 0 pulse(0 {vdd} {t_read+5*t_slot} 50p 50p {t_slot-50p} 1)
vrs11 rsel_source11 0 pulse(0 {vdd} {t_read+6*t_slot} 50p 50p {t_slot-50p} 1)
vrs12 rsel_source12 0 pulse(0 {vdd} {t_read+7*t_slot} 50p 50p {t_slot-50p} 1)
vrs13 rsel_source13 0 pulse(0 {vdd} {t_read+8*t_slot} 50p 50p {t_slot-50p} 1)
vrs14 rsel_source14 0 pulse(0 {vdd} {t_read+9*t_slot} 50p 50p {t_slot-50p} 1)
vrs15 rsel_source15 0 pulse(0 {vdd} {t_read+10*t_slot} 50p 50p {t_slot-50p} 1)
vrs16 rsel_source16 0 pulse(0 {vdd} {t_read+11*t_slot} 50p 50p {t_slot-50p} 1)
vrs17 rsel_source17 0 pulse(0 {vdd} {t_read+12*t_slot} 50p 50p {t_slot-50p} 1)
vrs18 rsel_source18 0 pulse(0 {vdd} {t_read+13*t_slot} 50p 50p {t_slot-50p} 1)
vrs19 rsel_source19 0 pulse(0 {vdd} {t_read+14*t_slot} 50p 50p {t_slot-50p} 1)
vrs20 rsel_source20 0 pulse(0 {vdd} {t_read+15*t_slot} 50p 50p {t_slot-50p} 1)
vrs21 rsel_source21 0 pulse(0 {vdd} {t_read+16*t_slot} 50p 50p {t_slot-50p} 1)
vrs22 rsel_source22 0 pulse(0 {vdd} {t_read+17*t_slot} 50p 50p {t_slot-50p} 1)
vrs23 rsel_source23 0 pulse(0 {vdd} {t_read+18*t_slot} 50p 50p {t_slot-50p} 1)
vrs24 rsel_source24 0 pulse(0 {vdd} {t_read+19*t_slot} 50p 50p {t_slot-50p} 1)
vrs25 rsel_source25 0 pulse(0 {vdd} {t_read+20*t_slot} 50p 50p {t_slot-50p} 1)
vrs26 rsel_source26 0 pulse(0 {vdd} {t_read+21*t_slot} 50p 50p {t_slot-50p} 1)
vrs27 rsel_source27 0 pulse(0 {vdd} {t_read+22*t_slot} 50p 50p {t_slot-50p} 1)
vrs28 rsel_source28 0 pulse(0 {vdd} {t_read+23*t_slot} 50p 50p {t_slot-50p} 1)
vrs29 rsel_source29 0 pulse(0 {vdd} {t_read+24*t_slot} 50p 50p {t_slot-50p} 1)
vrs30 rsel_source30 0 pulse(0 {vdd} {t_read+25*t_slot} 50p 50p {t_slot-50p} 1)
vrs31 rsel_source31 0 pulse(0 {vdd} {t_read+26*t_slot} 50p 50p {t_slot-50p} 1)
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
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ hansamp_array
cadc out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

* start from the reset state, which the operating point does not find on its own
.nodeset v(xring.xm0.x)={vdd} v(xring.xs0.x)={vdd}
.nodeset v(xring.xm1.x)=0 v(xring.xs1.x)=0
.nodeset v(xring.xm2.x)=0 v(xring.xs2.x)=0
.nodeset v(xring.xm3.x)=0 v(xring.xs3.x)=0
.nodeset v(xring.xm4.x)=0 v(xring.xs4.x)=0
.nodeset v(xring.xm5.x)=0 v(xring.xs5.x)=0
.nodeset v(xring.xm6.x)=0 v(xring.xs6.x)=0
.nodeset v(xring.xm7.x)=0 v(xring.xs7.x)=0
.nodeset v(xring.xm8.x)=0 v(xring.xs8.x)=0
.nodeset v(xring.xm9.x)=0 v(xring.xs9.x)=0
.nodeset v(xring.xm10.x)=0 v(xring.xs10.x)=0
.nodeset v(xring.xm11.x)=0 v(xring.xs11.x)=0
.nodeset v(xring.xm12.x)=0 v(xring.xs12.x)=0
.nodeset v(xring.xm13.x)=0 v(xring.xs13.x)=0
.nodeset v(xring.xm14.x)=0 v(xring.xs14.x)=0
.nodeset v(xring.xm15.x)=0 v(xring.xs15.x)=0
.nodeset v(xclk.xsn1.x)=0 v(xclk.xsn2.x)=0 v(xclk.xsn3.x)=0
.nodeset v(xclk.xsp1.x)=0 v(xclk.xsp2.x)=0 v(xclk.xsp3.x)=0 v(xclk.xr1)=0 v(xclk.xr2)=0

* start every held node at the input's level, as after earlier ring turns
* From the operating point the held nodes sit near 0.54 V, and their first sampling pulls the idle
* line 20 mV down. The held nodes then follow its recovery, a spread of about 1 mV that a running
* recorder never sees. 0.237 V is trk at 0.175 mA at tt.
.ic v(xa.x0.held)=0.237
.ic v(xa.x1.held)=0.237
.ic v(xa.x2.held)=0.237
.ic v(xa.x3.held)=0.237
.ic v(xa.x4.held)=0.237
.ic v(xa.x5.held)=0.237
.ic v(xa.x6.held)=0.237
.ic v(xa.x7.held)=0.237
.ic v(xa.x8.held)=0.237
.ic v(xa.x9.held)=0.237
.ic v(xa.x10.held)=0.237
.ic v(xa.x11.held)=0.237
.ic v(xa.x12.held)=0.237
.ic v(xa.x13.held)=0.237
.ic v(xa.x14.held)=0.237
.ic v(xa.x15.held)=0.237
.ic v(xa.x16.held)=0.237
.ic v(xa.x17.held)=0.237
.ic v(xa.x18.held)=0.237
.ic v(xa.x19.held)=0.237
.ic v(xa.x20.held)=0.237
.ic v(xa.x21.held)=0.237
.ic v(xa.x22.held)=0.237
.ic v(xa.x23.held)=0.237
.ic v(xa.x24.held)=0.237
.ic v(xa.x25.held)=0.237
.ic v(xa.x26.held)=0.237
.ic v(xa.x27.held)=0.237
.ic v(xa.x28.held)=0.237
.ic v(xa.x29.held)=0.237
.ic v(xa.x30.held)=0.237
.ic v(xa.x31.held)=0.237

.control
save v(out) v(hold_b) v(vdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
let t_stop = t_read + 32 * t_slot + 5n
tran 50p $&t_stop 0 20n
let half = v(vdd)[0] / 2

* hold must rise at least 1 ns before the clock stops at 24 ns
let hold_time = -1
meas tran hold_time when v(hold_b)=half fall=last
if hold_time < 0 or hold_time > 23n
  echo "error: no hold before the clock stopped"
  quit 1
end

* the idle line must stay within 5 mV while the ring samples
* A larger dip means that the held nodes did not start near the input's level.
let line_start = -1
let line_low = -1
meas tran line_start find v(out) at=0
meas tran line_low min v(out) from=0 to=$&t_read
if line_start < 0 or line_low < 0
  echo "error: no idle line level"
  quit 1
end
let line_dip_mv = 1e3 * (line_start - line_low)
print line_dip_mv
if line_dip_mv > 5
  echo "error: the idle line dipped while the ring sampled"
  quit 1
end

* stop position: the newer of the two adjacent latches left high
let high = vector(32)
let k = 0
while k < 32
  let level = -1
  meas tran level find v(q{$&k}) at=$&t_read
  * A low latch output reads a few tens of nV below zero under trapezoids.
  if level < -0.5
    echo "error: no level of q$&k"
    quit 1
  end
  let high[k] = level gt half
  let k = k + 1
end
let newer = -1
let k = 0
while k < 32
  let before = k - 1
  if before < 0
    let before = 31
  end
  if high[k] * high[before] > 0
    let newer = k
  end
  let k = k + 1
end
if mean(high) * 32 <> 2 or newer < 0
  echo "error: the ring did not stop with two adjacent latches high"
  quit 1
end
if newer <> 4
  echo "error: the ring stopped at $&newer, so the cells are not read oldest first"
  quit 1
end

* read every cell just before the next read-clock edge
let reads = vector(32)
let k = 0
while k < 32
  let slot = k - 5
  if slot < 0
    let slot = slot + 32
  end
  let at_read = t_read + (slot + 1) * t_slot - 5n
  let read = -1
  meas tran read find v(out) at=$&at_read
  if read < 0
    echo "error: no line voltage for cell $&k"
    quit 1
  end
  let reads[k] = read
  let k = k + 1
end

* spread of the 31 record cells, leaving out the newer stop cell
let keep = unitvec(32)
let keep[newer] = 0
let pedestal = mean(reads * keep) * 32 / 31
let spread_mv = 1e3 * sqrt(mean(keep * (reads - pedestal) ^ 2) * 32 / 31)
let range_mv = 1e3 * (vecmax(reads * keep + (1 - keep) * pedestal) - vecmin(reads * keep + (1 - keep) * pedestal))
let pedestal_mv = 1e3 * pedestal
let stop_position = newer
print pedestal_mv
print range_mv
print stop_position
print spread_mv
.endc
.end
