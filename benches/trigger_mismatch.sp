hansamp trigger comparator under mismatch

* Each corner's TIA, seen from tia_out with two tracking cells of the extracted array, its
* 2 pF sensor and 65 fF of comparator load, from an ac and an op run of hansamp_tia at that
* corner: the rest level, the peak of the closed-loop output impedance (54 to 64 Ohm at 1 MHz,
* rising to its peak between 400 and 500 MHz) and the time constant of the closed-loop
* transimpedance, 1/(2 pi f3dB).
*   corner    rest (V)  |Zout| peak (Ohm)  f3dB (MHz)  tau (ps)
*   tt        0.4024    322                472         337
*   ss_cold   0.4517    332                452         352
*   ss_hot    0.4297    361                408         390
*   ff_hot    0.3494    316                476         334
.param rest=0.4024 rtia=322 tau=337p
.param ramp=0 low=0 step=0 tramp=350n

* supplies, one for the comparator and one for the standard cell behind it
vsupply vdd 0 {vdd}
vcmp vdd vdd_cmp 0
vbuffer vdd vdd_buf 0
icmp vdd_cmp ib_cmp 50u

* temperature, read back to pick the corner's row of the table
btemp tsense 0 v=temper

* TIA output as a Thevenin source: a slow ramp up and down, or a step with the TIA's time constant
vramp ramp_source 0 pwl(0 {low} 5n {low} {5n+tramp} {low+ramp} {5n+2*tramp} {low})
vstep step_source ramp_source exp(0 {step} 5n {tau} 1 1)
rtia step_source inp {rtia}

* threshold from a DAC with its decoupling, 20 mV above rest
vlevel level 0 {rest+0.02}
rlevel level vth 1k
clevel vth 0 1p

* comparator, trig into a standard cell
xdut inp vth trig ib_cmp vdd_cmp 0 hansamp_trigger
* wire estimate to the catch flop
ctrig trig 0 5f
xcatch caught trig vdd_buf 0 sg13g2_buf_1

.control
save inp vth trig vdd tsense
set valid = 1

* pick the corner's TIA from the supply and the temperature
op
let supply = v(vdd)
let kelvin = v(tsense)
let found = 0
if abs(supply - 1.2) < 1e-3 & abs(kelvin - 27) < 0.5
  set corner = tt
  let found = 1
  set restlevel = 0.4024
  alterparam rest = 0.4024
  alterparam rtia = 322
  alterparam tau = 337p
end
if abs(supply - 1.08) < 1e-3 & abs(kelvin) < 0.5
  set corner = ss_cold
  let found = 1
  set restlevel = 0.4517
  alterparam rest = 0.4517
  alterparam rtia = 332
  alterparam tau = 352p
end
if abs(supply - 1.08) < 1e-3 & abs(kelvin - 70) < 0.5
  set corner = ss_hot
  let found = 1
  set restlevel = 0.4297
  alterparam rest = 0.4297
  alterparam rtia = 361
  alterparam tau = 390p
end
if abs(supply - 1.32) < 1e-3 & abs(kelvin - 70) < 0.5
  set corner = ff_hot
  let found = 1
  set restlevel = 0.3494
  alterparam rest = 0.3494
  alterparam rtia = 316
  alterparam tau = 334p
end
if found = 0
  echo "error: no TIA in the table for $&supply V and $&kelvin C"
  quit 1
end
echo TIA of $corner
let half = supply/2
set half = "$&half"

* ramp from rest to 50 mV past the threshold and back, 0.2 mV/ns
* The mean of the two trip points cancels most of the comparator's delay on the ramp, but the
* hysteresis keeps it: it reads about 0.2 mV wider than on the trigger bench's 0.05 mV/ns ramp.
alterparam low = $restlevel
alterparam ramp = 0.07
reset
tran 100p 710n 0 0.5n
let before = 1
let tup = -1
let tdown = -1
meas tran before find v(trig) at=4.9n
meas tran tup when v(trig)=$half rise=1
if tup > 0 & before < $half
  meas tran tdown when v(trig)=$half fall=1 from=$&tup
end
if before >= $half
  set valid = 0
  echo trig is high at rest, 20 mV below the threshold
end
if tup <= 0
  set valid = 0
  echo trig never rose on the ramp
end
if tdown <= 0
  set valid = 0
  echo trig never fell on the ramp
end
if $valid = 1
  meas tran threshold find v(vth) at=4.9n
  meas tran triprise find v(inp) at=$&tup
  meas tran tripfall find v(inp) at=$&tdown
  let offset = ((triprise + tripfall)/2 - threshold)*1e3
  let hysteresis = (triprise - tripfall)*1e3
  let offsetabs = abs(offset)
  set offset_mv = "$&offset"
  set offset_abs_mv = "$&offsetabs"
  set hysteresis_mv = "$&hysteresis"
  set triprise = "$&triprise"
  echo rising trip $triprise V, threshold $&threshold V
end

* step from 20 mV below to 10 mV above the rising trip point, with the TIA's time constant
if $valid = 1
  let start = triprise - 0.02
  set start = "$&start"
  alterparam ramp = 0
  alterparam low = $start
  alterparam step = 0.03
  reset
  tran 2p 11n 0 20p
  let before = 1
  let tin = -1
  let tout = -1
  meas tran before find v(trig) at=4.9n
  meas tran tin when v(inp)=$triprise rise=1
  meas tran tout when v(trig)=$half rise=1
  if tin > 0 & tout > tin & before < $half
    let delay = (tout - tin)*1e9
    set delay_ns = "$&delay"
  else
    set valid = 0
    echo the step gave no valid delay
  end
end

* figures
if $valid = 1
  echo offset_mv = $offset_mv
  echo hysteresis_mv = $hysteresis_mv
  echo offset_abs_mv = $offset_abs_mv
  echo delay_ns = $delay_ns
end
.endc
.end
