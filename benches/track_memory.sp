hansamp track-window memory, a cell one ring turn after it held the other end of the range

.param held_start=0.1
.param idc=0

* supply, bench drivers and bias currents
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF, DC current leaving in
csensor in 0 2p
isensor in 0 dc {idc}

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ccmp tia_out 0 65f

* cell 0 tracks for one 1 ns window of the ring, from 10 ns, through a kit buffer
vq q0_source 0 pwl(0 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
xbq q0 q0_source vdrv 0 sg13g2_buf_1
xbh hold_b vdrv vdrv 0 sg13g2_buf_1
xa trk hold_b out ib_read vdd 0
+ q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cadc out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

* held nodes: cell 0 starts at the level it held one ring turn before, the others on the baseline
.ic v(xa.x0_held)={held_start}
.ic v(xa.x1_held)=0.1 v(xa.x2_held)=0.1 v(xa.x3_held)=0.1 v(xa.x4_held)=0.1 v(xa.x5_held)=0.1 v(xa.x6_held)=0.1 v(xa.x7_held)=0.1 v(xa.x8_held)=0.1
.ic v(xa.x9_held)=0.1 v(xa.x10_held)=0.1 v(xa.x11_held)=0.1 v(xa.x12_held)=0.1 v(xa.x13_held)=0.1 v(xa.x14_held)=0.1 v(xa.x15_held)=0.1 v(xa.x16_held)=0.1
.ic v(xa.x17_held)=0.1 v(xa.x18_held)=0.1 v(xa.x19_held)=0.1 v(xa.x20_held)=0.1 v(xa.x21_held)=0.1 v(xa.x22_held)=0.1 v(xa.x23_held)=0.1 v(xa.x24_held)=0.1
.ic v(xa.x25_held)=0.1 v(xa.x26_held)=0.1 v(xa.x27_held)=0.1 v(xa.x28_held)=0.1 v(xa.x29_held)=0.1 v(xa.x30_held)=0.1 v(xa.x31_held)=0.1

.control
save trk xa.x0_held

* trk at both ends of the range
op
let bottom = v(trk)
set bottom = "$&bottom"
destroy
alterparam idc = 0.35m
reset
op
let top = v(trk)
set top = "$&top"
destroy
echo trk from $bottom to $top V

* one window at the bottom of the range, started from the bottom and from the top
alterparam idc = 0
alterparam held_start = $bottom
reset
tran 5p 13n 0 20p
meas tran held_a find v(xa.x0_held) at=12.5n
set held_a = "$&held_a"
destroy
alterparam held_start = $top
reset
tran 5p 13n 0 20p
meas tran held_b find v(xa.x0_held) at=12.5n
set held_b = "$&held_b"
destroy

* the same at the top of the range
alterparam idc = 0.35m
alterparam held_start = $top
reset
tran 5p 13n 0 20p
meas tran held_c find v(xa.x0_held) at=12.5n
set held_c = "$&held_c"
destroy
alterparam held_start = $bottom
reset
tran 5p 13n 0 20p
meas tran held_d find v(xa.x0_held) at=12.5n
set held_d = "$&held_d"
destroy

* memory of the other end, in mV and as a share of the step
echo held after one window: $held_a $held_b at the bottom, $held_c $held_d at the top
let memory_bottom_mv = 1e3 * ($held_b - $held_a)
let memory_top_mv = 1e3 * ($held_c - $held_d)
let memory_pct = 100 * max(abs($held_b - $held_a), abs($held_c - $held_d)) / abs($top - $bottom)
print memory_bottom_mv memory_top_mv memory_pct
.endc
.end
