hansamp comparator rising trip point, the comparator alone

.param threshold=0.42
.csparam threshold={threshold}

* supply and bias
vsupply vdd 0 {vdd}
icmp vdd ib_cmp 50u

* input swept through the threshold, vth from a stiff source
vin inp 0 dc {threshold}
vth vth 0 {threshold}

* comparator, trig into a standard cell
xdut inp vth trig ib_cmp vdd 0 hansamp_trigger
ctrig trig 0 5f
xcatch caught trig vdd 0 sg13g2_buf_1

.control
save trig vdd
let trip = -1
let low = threshold - 0.03
let high = threshold + 0.03
dc vin $&low $&high 20u
let half = v(vdd)[0]/2
meas dc trip when v(trig)=half rise=1
if trip < 0
  echo "error: trig never rose on the sweep"
  quit 1
end
print trip
.endc
.end
