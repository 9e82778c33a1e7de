hansamp droop of a held sample over a 4.2 us readout

.param i_held=0.35m i_after=0

* supply, bench drivers and bias currents
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF; the current moves to the other end 10 ns after the sample
csensor in 0 2p
isensor in 0 pwl(0 {i_held} 30n {i_held} 31n {i_after})

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
ccmp tia_out 0 50f

* cell 0 samples at 20 ns and holds; nothing is read
vq q0_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xbq q0 q0_source vdrv 0 sg13g2_buf_1
xbh hold_b vdrv vdrv 0 sg13g2_buf_1
xa trk hold_b out ib_read vdd 0
+ q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cadc out 0 2p

.control
save v(xa.x0.held) v(trk)

* top of the range held while trk sits at the bottom
tran 1n 4.25u 0 20n
meas tran top_start find v(xa.x0.held) at=21n
meas tran top_end find v(xa.x0.held) at=4.221u
meas tran trk_bottom find v(trk) at=4.221u
let droop_top_mv = 1e3 * (top_end - top_start)
print droop_top_mv

* keep the first run's figures across the reset
set top_mv = "$&droop_top_mv"
set bottom_trk = "$&trk_bottom"
destroy

* bottom of the range held while trk sits at the top
alterparam i_held=0
alterparam i_after=0.35m
reset
tran 1n 4.25u 0 20n
meas tran bottom_start find v(xa.x0.held) at=21n
meas tran bottom_end find v(xa.x0.held) at=4.221u
meas tran trk_top find v(trk) at=4.221u
let droop_bottom_mv = 1e3 * (bottom_end - bottom_start)
print droop_bottom_mv

if trk_top - $bottom_trk < 0.2
  echo "error: trk did not move across the range"
  quit 1
end
let droop_mv = max(abs($top_mv), abs(droop_bottom_mv))
print droop_mv
.endc
.end
