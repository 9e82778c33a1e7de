hansamp tracking bandwidth, sensor current to cell capacitor

* supply and bias currents
vsupply vdd 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 dc 0 ac 1

* front end, trigger comparator input as its load
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ctrigger tia_out 0 65f

* array in track mode, cells 0 and 1 tracking, no cell read
vq1 vdd qon 0
xa trk vdd out ib_read vdd 0
+ qon qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cline out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

.control
save tia_out trk xa.x0.held
let bw_worst = 1e12
let idc = vector(2)
let idc[1] = 0.35m
let k = 0
while k < 2

  * set the sensor current
  let idc_now = idc[k]
  alter isensor dc = idc_now
  ac dec 40 1meg 10g

  * find the first -3 dB crossing against the 1 MHz level
  * Preset to -1, because a failed measure keeps its old value.
  let held_db = db(v(xa.x0.held))
  let trk_db = db(v(trk))
  let out_db = db(v(tia_out))
  meas ac held_lf find held_db at = 1meg
  meas ac trk_lf find trk_db at = 1meg
  meas ac out_lf find out_db at = 1meg
  let f_held = -1
  let f_trk = -1
  let f_out = -1
  let held_3db = held_lf - 3
  let trk_3db = trk_lf - 3
  let out_3db = out_lf - 3
  meas ac f_held when held_db = held_3db cross = 1
  meas ac f_trk when trk_db = trk_3db cross = 1
  meas ac f_out when out_db = out_3db cross = 1
  meas ac peak_db max held_db
  let peaking = peak_db - held_lf
  echo "sensor dc $&idc_now A: held -3 dB at $&f_held Hz, trk $&f_trk Hz, tia_out $&f_out Hz, peaking $&peaking dB"
  if f_held < 0
    echo "error: no -3 dB point on the cell capacitor below 10 GHz"
    quit 1
  end
  if f_held < bw_worst
    let bw_worst = f_held
  end
  let k = k + 1
end

* report the worse end of the range
let bw_mhz = bw_worst / 1e6
print bw_mhz
.endc
.end
