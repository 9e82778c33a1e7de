hansamp clock generator and ring, stop against a running clock

* supplies, one each for the clock generator and the ring to read their currents
vsup vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
vring vdd_ring 0 {vdd}

* 1 GHz complementary clock, 40 ps edges, 100 Ohm source
vckp ckp_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_src ck_p 100
rckn ckn_src ck_n 100

* controller outputs through kit buffers
* Run falls 150 ps after a ck_p rising edge, while the first en2 latch is open, so hold replaces a
* phase 2 edge at every corner. ring_reset pulses at the start and again while stopped.
vrun run_src 0 pwl(0 0 6n 0 6.1n {vdd} 23.58n {vdd} 23.68n 0)
vrst rst_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 30n 0 30.1n {vdd} 31n {vdd} 31.1n 0)
xbrun run run_src vdd 0 sg13g2_buf_1
xbrst ring_reset rst_src vdd 0 sg13g2_buf_1

* device under test
xclk ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd_clk 0 hansamp_clkgen
xring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd_ring 0 hansamp_ring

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

* Loosen reltol to 1e-3 to halve the run time. Without mismatch the running instants then
* scatter by 0.3 to 0.7 ps rms, which sets the resolution of the grid figures.
.options reltol=1e-3

.control
save v(vdd) v(hold_b) i(vclk) i(vring)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xa.x0.track) v(xa.x1.track) v(xa.x2.track) v(xa.x3.track) v(xa.x4.track) v(xa.x5.track) v(xa.x6.track) v(xa.x7.track) v(xa.x8.track) v(xa.x9.track) v(xa.x10.track) v(xa.x11.track) v(xa.x12.track) v(xa.x13.track) v(xa.x14.track) v(xa.x15.track) v(xa.x16.track) v(xa.x17.track) v(xa.x18.track) v(xa.x19.track) v(xa.x20.track) v(xa.x21.track) v(xa.x22.track) v(xa.x23.track) v(xa.x24.track) v(xa.x25.track) v(xa.x26.track) v(xa.x27.track) v(xa.x28.track) v(xa.x29.track) v(xa.x30.track) v(xa.x31.track)
tran 20p 33n

let half = v(vdd)[0] / 2
let grid = 500p
let ok = 1

* find the stop
let tholdb = 0
meas tran tholdb when v(hold_b)=half fall=1 from=20n
if tholdb eq 0
  let ok = 0
end
let tfrom = tholdb - 15.75n
let tstop = tholdb + 1n
let tlate = 29.9n
let treset = 32.5n

* take each cell's first turn-off after tfrom, 31 running instants and the hold-timed one
let t = vector(32)
let i = 0
foreach node xa.x0.track xa.x1.track xa.x2.track xa.x3.track xa.x4.track xa.x5.track xa.x6.track xa.x7.track xa.x8.track xa.x9.track xa.x10.track xa.x11.track xa.x12.track xa.x13.track xa.x14.track xa.x15.track xa.x16.track xa.x17.track xa.x18.track xa.x19.track xa.x20.track xa.x21.track xa.x22.track xa.x23.track xa.x24.track xa.x25.track xa.x26.track xa.x27.track xa.x28.track xa.x29.track xa.x30.track xa.x31.track
  let tk = 0
  meas tran tk when v($node)=half fall=1 from=tfrom
  if tk eq 0
    let ok = 0
  end
  let t[i] = tk
  let i = i + 1
end

* fold onto the grid, then compare the latest instant with the fit of the others
let tref = vecmin(t)
let r = t - grid * floor((t - tref) / grid + 0.5)
let older = t ge (vecmax(t) - 100p)
let nrun = 32 - (mean(older) * 32)
let fit = (mean(r * (1 - older)) * 32) / nrun
let hold_error_ps = ((mean(r * older) * 32) / (mean(older) * 32) - fit) / 1p

* read every strobe after the stop, late in the stop and after reset
let nt = length(time)
let atstop = floor(nt - mean(time ge tstop) * nt + 0.5)
let atreset = floor(nt - mean(time ge treset) * nt + 0.5)
let late = (time ge tstop) * (time le tlate)
let qstop = vector(32)
let qswing = vector(32)
let qreset = vector(32)
let i = 0
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
  let qstop[i] = v($node)[atstop] gt half
  let qswing[i] = vecmax(v($node) * late) - vecmin(v($node) * late + 10 * (1 - late))
  let qreset[i] = v($node)[atreset] gt half
  let i = i + 1
end

* check for two adjacent strobes high and no edge while the clock keeps running
let adjacent = 0
let i = 0
while i lt 32
  let j = i + 1
  if j eq 32
    let j = 0
  end
  let adjacent = adjacent + qstop[i] * qstop[j]
  let i = i + 1
end
let stop_ok = ok * (abs(mean(qstop) * 32 - 2) lt 0.5) * (abs(adjacent - 1) lt 0.5) * (vecmax(qswing) lt half)
let stop_position = 0
let i = 0
while i lt 32
  let j = i - 1
  if j lt 0
    let j = 31
  end
  if qstop[i] * qstop[j] gt 0
    let stop_position = i
  end
  let i = i + 1
end

* check that reset sets both latches of flip-flop 0 and clears the rest
let reset_ok = qreset[0] * qreset[1] * (abs(mean(qreset) * 32 - 2) lt 0.5)

* average the supply currents over one running turn
let iclk = 0
let iring = 0
meas tran iclk avg i(vclk) from=7n to=23n
meas tran iring avg i(vring) from=7n to=23n
let clkgen_ma = -iclk / 1m
let ring_ma = -iring / 1m

if ok eq 1
  echo "hold_error_ps = $&hold_error_ps"
end
echo "stop_ok = $&stop_ok"
echo "stop_position = $&stop_position"
echo "reset_ok = $&reset_ok"
echo "clkgen_ma = $&clkgen_ma"
echo "ring_ma = $&ring_ma"
.endc
.end
