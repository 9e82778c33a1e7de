hansamp held-sample linearity, eight DC currents

* supply, bench drivers and bias currents
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF, DC current leaving in
csensor in 0 2p
isensor in 0 dc 0

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ccmp tia_out 0 65f

* cell 0 tracks until 20 ns, then is read from 30 ns
vq q0_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vrs rsel_source 0 pwl(0 0 30n 0 30.05n {vdd})
xbq q0 q0_source vdrv 0 sg13g2_buf_1
xbh hold_b vdrv vdrv 0 sg13g2_buf_1
xbr rsel0 rsel_source vdrv 0 sg13g2_buf_1
xa trk hold_b out ib_read vdd 0
+ q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rsel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cadc out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

* held nodes of the unused cells
* Start them at trk's rest level, as in a recorder idling on its baseline. No source sets them,
* and their followers leak into the line, so the figure moved with wherever the operating
* point left them.
.ic v(xa.x1_held)=0.1 v(xa.x2_held)=0.1 v(xa.x3_held)=0.1 v(xa.x4_held)=0.1 v(xa.x5_held)=0.1 v(xa.x6_held)=0.1 v(xa.x7_held)=0.1 v(xa.x8_held)=0.1
.ic v(xa.x9_held)=0.1 v(xa.x10_held)=0.1 v(xa.x11_held)=0.1 v(xa.x12_held)=0.1 v(xa.x13_held)=0.1 v(xa.x14_held)=0.1 v(xa.x15_held)=0.1 v(xa.x16_held)=0.1
.ic v(xa.x17_held)=0.1 v(xa.x18_held)=0.1 v(xa.x19_held)=0.1 v(xa.x20_held)=0.1 v(xa.x21_held)=0.1 v(xa.x22_held)=0.1 v(xa.x23_held)=0.1 v(xa.x24_held)=0.1
.ic v(xa.x25_held)=0.1 v(xa.x26_held)=0.1 v(xa.x27_held)=0.1 v(xa.x28_held)=0.1 v(xa.x29_held)=0.1 v(xa.x30_held)=0.1 v(xa.x31_held)=0.1

.control
save v(out)
let reads = vector(8)
let k = 0

* one held sample per current, read 110 ns after selection as in readout
foreach current 0 50u 100u 150u 200u 250u 300u 350u
  alter isensor dc = $current
  * The line is read once, settled, so a 1 ns largest step is enough.
  tran 20p 150n 0 1n
  let read = -1
  meas tran read find v(out) at=140n
  if read < 0
    echo "error: no line voltage at $current"
    quit 1
  end
  let reads[k] = read
  let k = k + 1
  destroy
end

* largest deviation from the end-point line, in percent of the span
let span = reads[7] - reads[0]
if abs(span) < 0.05
  echo "error: the held samples do not span the range"
  quit 1
end
let index = vector(8)
let ideal = reads[0] + span * index / 7
let inl_pct = 100 * maximum(abs(reads - ideal)) / abs(span)
let span_mv = 1e3 * span
print reads
print span_mv
print inl_pct
.endc
.end
