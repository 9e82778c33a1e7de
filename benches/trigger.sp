hansamp trigger delay at 10 mV overdrive

.param threshold=0.52 sweep=0 istart=0 ifinal=30u tstep=2n tedge=100p

* supplies, one source for each block so the comparator current reads alone
vsupply vdd 0 {vdd}
vtia vdd vdd_tia 0
vcmp vdd vdd_cmp 0
vbuffer vdd vdd_buf 0

* bias currents
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u
icmp vdd_cmp ib_cmp 50u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 pwl(0 {istart} {tstep} {istart} {tstep+tedge} {ifinal})

* front end with two tracking cells as its load
xtia in tia_out trk ib_tia ib_sf vdd_tia 0 hansamp_tia
vq vdd qon 0
xa trk vdd out ib_read vdd 0
+ qon qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cline out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

* threshold from a DAC with its decoupling, ramped only for the offset
vlevel level 0 pwl(0 {threshold+sweep} 10n {threshold+sweep} 110n {threshold-sweep} 120n {threshold-sweep} 220n {threshold+sweep})
rlevel level vth 1k
clevel vth 0 1p

* comparator, trig into a standard cell
xdut tia_out vth trig ib_cmp vdd_cmp 0 hansamp_trigger
* wire estimate to the catch flop
ctrig trig 0 5f
xcatch caught trig vdd_buf 0 sg13g2_buf_1

.control
save tia_out vth trig vdd vcmp#branch
set valid = 1

* rest level, logic threshold and transimpedance
op
let restvalue = v(tia_out)
let halfvalue = v(vdd)/2
set restlevel = "$&restvalue"
set half = "$&halfvalue"
alterparam istart = 40u
reset
op
let gain = (v(tia_out) - $restlevel)/40u
set transimpedance = "$&gain"
echo rest level $restlevel V, transimpedance $transimpedance Ohm

* case a, 20 mV below to 10 mV above a threshold 20 mV above rest
let thr = $restlevel + 0.02
let low = (thr - 0.02 - $restlevel)/$transimpedance
set low = "$&low"
set thrlevel = "$&thr"
alterparam threshold = $thrlevel
let target = thr + 0.01
set target = "$&target"
let high = (target - $restlevel)/$transimpedance
set high = "$&high"

* correct the final current for the front end's own nonlinearity
alterparam istart = $high
reset
op
let high = $high + ($target - v(tia_out))/$transimpedance
set high = "$&high"
alterparam istart = $low
alterparam ifinal = $high
reset
tran 2p 6n 0 20p
let tin = -1
let tout = -1
let before = 1
meas tran tin when v(tia_out)=$thrlevel rise=1
meas tran tout when v(trig)=$half rise=1
meas tran before find v(trig) at=1.9n
meas tran settled find v(tia_out) at=6n
meas tran isupply avg i(vcmp) from=1n to=1.9n
let overdrive = (settled - $thrlevel)*1e3
echo case a settles $&overdrive mV over the threshold
let current = isupply*1e3
set icmp_ma = "$&current"
if tin > 0 & tout > tin & before < $half
  let delay = (tout - tin)*1e9
  set delay_a = "$&delay"
else
  set valid = 0
  echo case a gave no valid delay
end

* case b, rest to 10 mV above a threshold 150 mV above rest
let thr = $restlevel + 0.15
set thrlevel = "$&thr"
alterparam threshold = $thrlevel
let target = thr + 0.01
set target = "$&target"
let high = (target - $restlevel)/$transimpedance
set high = "$&high"

* correct the final current for the front end's own nonlinearity
alterparam istart = $high
reset
op
let high = $high + ($target - v(tia_out))/$transimpedance
set high = "$&high"
alterparam istart = 0
alterparam ifinal = $high
reset
tran 2p 6n 0 20p
let tin = -1
let tout = -1
let before = 1
meas tran tin when v(tia_out)=$thrlevel rise=1
meas tran tout when v(trig)=$half rise=1
meas tran before find v(trig) at=1.9n
meas tran settled find v(tia_out) at=6n
let overdrive = (settled - $thrlevel)*1e3
echo case b settles $&overdrive mV over the threshold
if tin > 0 & tout > tin & before < $half
  let delay = (tout - tin)*1e9
  set delay_b = "$&delay"
else
  set valid = 0
  echo case b gave no valid delay
end

* offset and hysteresis at the rest level, threshold ramped down then up
* A slow ramp stands in for a dc sweep, because every dc point of the front end
* with its array falls back to a transient operating point.
alterparam threshold = $restlevel
alterparam sweep = 5m
alterparam istart = 0
alterparam ifinal = 0
reset
tran 10p 220n 0 0.5n
let tripdown = 0
let tripup = 0
meas tran tdown when v(trig)=$half rise=1
meas tran tup when v(trig)=$half fall=1
meas tran tripdown find v(vth) at=$&tdown
meas tran tripup find v(vth) at=$&tup
meas tran inpdown find v(tia_out) at=$&tdown
meas tran inpup find v(tia_out) at=$&tup
let offset = ((inpdown - tripdown) + (inpup - tripup))/2*1e3
let hysteresis = (tripup - tripdown)*1e3
set offset_mv = "$&offset"
set hysteresis_mv = "$&hysteresis"

* figures
echo delay_a_ns = $delay_a
echo delay_b_ns = $delay_b
echo icmp_ma = $icmp_ma
echo offset_mv = $offset_mv
echo hysteresis_mv = $hysteresis_mv
if $valid = 1
  let worst = max($delay_a, $delay_b)
  echo delay_ns = $&worst
end
.endc
.end
