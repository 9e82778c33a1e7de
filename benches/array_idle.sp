hansamp readout line after idle spacing

* supply and bench drivers
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
iread vdd ib_read 20u

* trk at the bottom of the range, through a 100 Ohm source
vtrk trk_source 0 0.12
rtrk trk_source trk 100

* three events with the same input: after power-up, 1 us and 100 us after a readout
vq q0_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0
+ 1.3u 0 1.30005u {vdd} 1.31u {vdd} 1.31005u 0
+ 101.5u 0 101.50005u {vdd} 101.51u {vdd} 101.51005u 0)
vrs rsel_source 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0
+ 1.32u 0 1.32005u {vdd} 1.52u {vdd} 1.52005u 0
+ 101.52u 0 101.52005u {vdd} 101.72u {vdd} 101.72005u 0)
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
* The line is read only where it has settled, and every source edge is a breakpoint, so a
* 200 ns largest step is enough.
tran 1n 101.8u 0 200n

* reads 190 ns after selection
meas tran read_first find v(out) at=290n
meas tran read_short find v(out) at=1.51u
meas tran read_long find v(out) at=101.71u

* line back at its idle level one read-clock period after the last deselection
* The idle level is taken 100 us into the long idle spacing, where the line has long settled.
meas tran idle_level find v(out) at=101.4u
meas tran line_after find v(out) at=1.645u
let idle_shift_mv = 1e3 * abs(read_long - read_short)
let line_recovery_mv = 1e3 * abs(line_after - idle_level)
let read_short_mv = 1e3 * read_short
print read_short_mv
print idle_shift_mv
print line_recovery_mv
.endc
.end
