hansamp front end loop stability

* supply and bias currents
vsupply vdd 0 {vdd}
vtia vdd vdd_tia 0
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 dc 0

* ac test currents at both ends of the feedback network
iprobe_in 0 in dc 0 ac 0
iprobe_out 0 tia_out dc 0 ac 0

* front end, trigger comparator input and tracking array as its load
xtia in tia_out trk ib_tia ib_sf vdd_tia 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ctrigger tia_out 0 65f
vq vdd qon 0
xa trk vdd out ib_read vdd 0
+ qon qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cline out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

.control
save in tia_out trk vtia#branch
let pm_worst = 1000
let idc = vector(2)
let idc[1] = 0.35m
let k = 0
while k < 2

  * set the sensor current
  let idc_now = idc[k]
  alter isensor dc = idc_now
  op
  let supply_ma = 1000 * i(vtia)
  echo "sensor dc $&idc_now A: in $&v(in) V, tia_out $&v(tia_out) V, trk $&v(trk) V, block supply $&supply_ma mA"

  * inject at in, then at tia_out
  alter @iprobe_in[acmag] = 1
  alter @iprobe_out[acmag] = 0
  ac dec 40 100k 20g
  let z11 = v(in)
  let z21 = v(tia_out)
  set first = $curplot
  alter @iprobe_in[acmag] = 0
  alter @iprobe_out[acmag] = 1
  ac dec 40 100k 20g
  let z12 = v(in)
  let z22 = v(tia_out)

  * Take the return ratio of the non-reciprocal part of the in to tia_out two-port.
  * The port list leaves no break point in the feedback branch, and this keeps every load in place.
  let z11 = {$first}.z11
  let z21 = {$first}.z21
  let det = z11 * z22 - z12 * z21
  let y11 = z22 / det
  let y12 = -z12 / det
  let y21 = -z21 / det
  let y22 = z11 / det
  let tloop = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
  let tmag = abs(tloop)
  let tphase = cph(tloop) * 180 / pi
  let zt = abs(z21)
  let zout = abs(z22)

  * find crossover and margin
  * Preset to -1, because a failed measure keeps its old value.
  let f_cross = -1
  let f_tia = -1
  meas ac t_dc find tmag at = 1e6
  meas ac t_dc_phase find tphase at = 1e6
  meas ac f_cross when tmag = 1 fall = 1
  meas ac phase_cross find tphase at = f_cross
  meas ac zt_lf find zt at = 1e6
  let zt_3db = zt_lf / sqrt(2)
  meas ac f_tia when zt = zt_3db fall = 1
  meas ac zout_lf find zout at = 1e6
  meas ac zout_100m find zout at = 100e6
  if f_cross < 0
    echo "error: loop gain never falls through 1"
    quit 1
  end
  let pm = 180 + phase_cross
  echo "loop gain $&t_dc at phase $&t_dc_phase deg, crossover $&f_cross Hz, margin $&pm deg"
  echo "transimpedance $&zt_lf Ohm, -3 dB at $&f_tia Hz, output impedance $&zout_lf Ohm at 1 MHz, $&zout_100m Ohm at 100 MHz"
  if pm < pm_worst
    let pm_worst = pm
  end
  let k = k + 1
end
* report the worse end of the range
let phase_margin_deg = pm_worst
print phase_margin_deg
.endc
.end
