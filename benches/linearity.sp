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
ccmp tia_out 0 50f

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

.control
save v(out)
let reads = vector(8)
let k = 0

* one held sample per current, read 110 ns after selection as in readout
foreach current 0 50u 100u 150u 200u 250u 300u 350u
  alter isensor dc = $current
  tran 20p 150n 0 100p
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
