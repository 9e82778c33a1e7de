hansamp noise per sample

* ngspice has no periodic noise analysis, so the figure is an estimate: .noise of the
* tracking path integrated at the cell capacitor, plus kT/C, plus the readout .noise.
* The default sparse solver is kept because KLU returns wrong .noise results.

* supply and bias currents
vsupply vdd 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u
ireadr vdd ib_readr 20u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 dc 0 ac 1

* tracking path, cells 0 and 1 tracking
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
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

* readout path, cell 0 holding mid-range and selected
* In hold the held node settles to trk through the off switch, which sets its operating point.
vtrkr trkr 0 0.26 ac 0
xr trkr 0 outr ib_readr vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
clinr outr 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell_r outr 0 250f

* lone rppd of the feedback size, driven by a current source
irppd 0 nrppd dc 0 ac 1
xrppd nrppd 0 0 rppd w=2u l=7.4u

* lone cell capacitor for kT/C
icap 0 ncap dc 0 ac 1
xcap ncap 0 cap_cmim w=10u l=10u
rcap ncap 0 1g

* thermometer
btemp kelvin 0 v = temper + 273.15

.control
let boltzmann = 1.380649e-23
let tk = 0
let r_rppd = 0
let c_cell = 0
let rppd_noise_ratio = 0
let track_var = 0
let readout_var = 0
let idc = vector(2)
let idc[1] = 0.35m
let idc_now = 0
let k = 0

* read the temperature, the rppd resistance and the cell capacitance
op
let tk = v(kelvin)
ac lin 1 1meg 1meg
let r_rppd = mag(v(nrppd))
let c_cell = 1 / (2 * pi * 1e6 * mag(v(ncap)))
echo "temperature $&tk K, rppd $&r_rppd Ohm, cell capacitor $&c_cell F"

* check that rppd makes 4kTR in .noise, flat over a 1 MHz band
noise v(nrppd) irppd lin 2 1meg 2meg
let rppd_noise_ratio = onoise_total * onoise_total / (1e6 * 4 * boltzmann * tk * r_rppd)
print rppd_noise_ratio

* tracking path noise at the cell capacitor, worst of the range ends
while k < 2
  let idc_now = idc[k]
  alter isensor dc = idc_now
  noise v(xa.x0.held) isensor dec 20 1k 20g
  let held_total = onoise_total
  echo "sensor dc $&idc_now A: tracking path $&held_total V rms"
  if held_total * held_total > track_var
    let track_var = held_total * held_total
  end
  let k = k + 1
end

* readout noise on the line
noise v(outr) vtrkr dec 20 1k 20g
let readout_var = onoise_total * onoise_total

* sum in quadrature
* The tracking figure already holds the switch's own thermal noise, so adding kT/C counts it twice.
let track_mv = 1000 * sqrt(track_var)
let ktc_mv = 1000 * sqrt(boltzmann * tk / c_cell)
let readout_mv = 1000 * sqrt(readout_var)
print track_mv ktc_mv readout_mv
if rppd_noise_ratio < 0.9
  echo "error: rppd noise is $&rppd_noise_ratio of 4kTR, total_mv withheld"
else
  if rppd_noise_ratio > 1.1
    echo "error: rppd noise is $&rppd_noise_ratio of 4kTR, total_mv withheld"
  else
    let total_mv = sqrt(track_mv * track_mv + ktc_mv * ktc_mv + readout_mv * readout_mv)
    print total_mv
  end
end
.endc
.end
