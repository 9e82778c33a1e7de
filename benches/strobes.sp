hansamp sampling instants against the 500 ps grid

* Loosen reltol to 1e-3 and integrate by trapezoids, for a quarter of the timepoints of gear at
* 1e-4. On one mismatch sample at ss_cold the grid figure moved by 0.1 ps against gear at 1e-4.
.options reltol=1e-3 method=trap

vsup vdd 0 {vdd}

* 1 GHz complementary clock, 40 ps edges, 100 Ohm source
vckp ckp_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_src ck_p 100
rckn ckn_src ck_n 100

* controller outputs through kit buffers
* Run falls 150 ps after a ck_n rising edge at 19 ns, so hold replaces a phase 1 edge with one running
* edge between it and the window at every corner, and 150 ps after a ck_p rising edge at 21.5 ns, so
* hold replaces a phase 2 edge. Between the stops run is low for one clock period, which both
* synchronisers catch, and then high for 2.5 ns as before.
vrun run_src 0 pwl(0 0 1n 0 1.1n {vdd} 19.1n {vdd} 19.2n 0 20.1n 0 20.2n {vdd} 22.6n {vdd} 22.7n 0)
vrst rst_src 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
xbrun run run_src vdd 0 sg13g2_buf_1
xbrst ring_reset rst_src vdd 0 sg13g2_buf_1

* clock generator and ring
xclk ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd 0 hansamp_clkgen
xring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd 0 hansamp_ring

* array load: trk from a 500 Ohm source at mid-range, 20 uA read bias, 2 pF line, no cell read
vtrk trk_src 0 0.25
rtrk trk_src trk 500
iread vdd ib_read 20u
cout out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f
xa trk hold_b out ib_read vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array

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

.control
save v(vdd) v(hold_b)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xa.x0.track) v(xa.x1.track) v(xa.x2.track) v(xa.x3.track) v(xa.x4.track) v(xa.x5.track) v(xa.x6.track) v(xa.x7.track) v(xa.x8.track) v(xa.x9.track) v(xa.x10.track) v(xa.x11.track) v(xa.x12.track) v(xa.x13.track) v(xa.x14.track) v(xa.x15.track) v(xa.x16.track) v(xa.x17.track) v(xa.x18.track) v(xa.x19.track) v(xa.x20.track) v(xa.x21.track) v(xa.x22.track) v(xa.x23.track) v(xa.x24.track) v(xa.x25.track) v(xa.x26.track) v(xa.x27.track) v(xa.x28.track) v(xa.x29.track) v(xa.x30.track) v(xa.x31.track)
* end 0.3 ns after the second strobe check at ss_cold
tran 50p 25.2n

let half = v(vdd)[0] / 2
let grid = 500p
let ok = 1

* take one running instant of every cell, one ring turn from 4.3 ns
* The ring's first edges after it starts lie up to 50 ps off the grid under mismatch. The window
* leaves them out, as a record does, because the controller keeps its trigger cleared for five
* clocks after arming.
let tw = vector(32)
let i = 0
foreach node xa.x0.track xa.x1.track xa.x2.track xa.x3.track xa.x4.track xa.x5.track xa.x6.track xa.x7.track xa.x8.track xa.x9.track xa.x10.track xa.x11.track xa.x12.track xa.x13.track xa.x14.track xa.x15.track xa.x16.track xa.x17.track xa.x18.track xa.x19.track xa.x20.track xa.x21.track xa.x22.track xa.x23.track xa.x24.track xa.x25.track xa.x26.track xa.x27.track xa.x28.track xa.x29.track xa.x30.track xa.x31.track
  let tk = 0
  meas tran tk when v($node)=half fall=1 from=4.3n
  if tk eq 0
    let ok = 0
  end
  let tw[i] = tk
  let i = i + 1
end

* fold onto the grid
let tref = tw[0]
let r = tw - grid * floor((tw - tref) / grid + 0.5)
let grid_run_ps = sqrt(mean((r - mean(r)) ^ 2)) / 1p

* find both stops
let thold1 = 0
let thold2 = 0
meas tran thold1 when v(hold_b)=half fall=1 from=4.3n
meas tran thold2 when v(hold_b)=half fall=2 from=4.3n
if thold1 eq 0
  let ok = 0
end
if thold2 eq 0
  let ok = 0
end
* check that every running instant came before the first stop
if vecmax(tw) ge thold1
  let ok = 0
end
let tcheck1 = thold1 + 400p
let tcheck2 = thold2 + 400p

* take every cell's last turn-off up to each hold, which for the older cell is the hold-timed one
let th1 = vector(32)
let th2 = vector(32)
let to1 = thold1 + 300p
let to2 = thold2 + 300p
let i = 0
foreach node xa.x0.track xa.x1.track xa.x2.track xa.x3.track xa.x4.track xa.x5.track xa.x6.track xa.x7.track xa.x8.track xa.x9.track xa.x10.track xa.x11.track xa.x12.track xa.x13.track xa.x14.track xa.x15.track xa.x16.track xa.x17.track xa.x18.track xa.x19.track xa.x20.track xa.x21.track xa.x22.track xa.x23.track xa.x24.track xa.x25.track xa.x26.track xa.x27.track xa.x28.track xa.x29.track xa.x30.track xa.x31.track
  let tk = 0
  meas tran tk when v($node)=half fall=last from=4.3n to=to1
  let th1[i] = tk
  let tk = 0
  meas tran tk when v($node)=half fall=last from=4.3n to=to2
  let th2[i] = tk
  let i = i + 1
end

* read the strobes just after each stop
let nt = length(time)
let at1 = floor(nt - mean(time ge tcheck1) * nt + 0.5)
let at2 = floor(nt - mean(time ge tcheck2) * nt + 0.5)
let high1 = vector(32)
let high2 = vector(32)
let i = 0
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
  let high1[i] = v($node)[at1] gt half
  let high2[i] = v($node)[at2] gt half
  let i = i + 1
end

* pick the stop position, the newer of the two high strobes; the older one's cell samples at hold
let newer1 = -1
let newer2 = -1
let i = 0
while i lt 32
  let j = i - 1
  if j lt 0
    let j = 31
  end
  if high1[i] * high1[j] gt 0
    let newer1 = i
  end
  if high2[i] * high2[j] gt 0
    let newer2 = i
  end
  let i = i + 1
end
if newer1 lt 0
  let ok = 0
  let newer1 = 1
end
if newer2 lt 0
  let ok = 0
  let newer2 = 1
end
let older1 = newer1 - 1
if older1 lt 0
  let older1 = 31
end
let older2 = newer2 - 1
if older2 lt 0
  let older2 = 31
end

* form each record from 30 running instants and the hold-timed one, leaving out the newer cell
* The running instants repeat every ring turn, so both records take them from the running turn.
let rec1 = r
let rec1[older1] = th1[older1] - grid * floor((th1[older1] - tref) / grid + 0.5)
let keep1 = unitvec(32)
let keep1[newer1] = 0
let fit1 = mean(rec1 * keep1) * 32 / 31
let grid_stop1_ps = sqrt(mean(keep1 * (rec1 - fit1) ^ 2) * 32 / 31) / 1p
let rec2 = r
let rec2[older2] = th2[older2] - grid * floor((th2[older2] - tref) / grid + 0.5)
let keep2 = unitvec(32)
let keep2[newer2] = 0
let fit2 = mean(rec2 * keep2) * 32 / 31
let grid_stop2_ps = sqrt(mean(keep2 * (rec2 - fit2) ^ 2) * 32 / 31) / 1p

* report the worst of the three
let grid_rms_ps = grid_run_ps
if grid_stop1_ps gt grid_rms_ps
  let grid_rms_ps = grid_stop1_ps
end
if grid_stop2_ps gt grid_rms_ps
  let grid_rms_ps = grid_stop2_ps
end

if ok eq 1
  echo "grid_run_ps = $&grid_run_ps"
  echo "grid_stop1_ps = $&grid_stop1_ps"
  echo "grid_stop2_ps = $&grid_stop2_ps"
  echo "grid_rms_ps = $&grid_rms_ps"
  echo "stop1_position = $&newer1"
  echo "stop2_position = $&newer2"
end
.endc
.end
