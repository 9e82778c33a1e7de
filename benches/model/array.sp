hansamp model fit, held cells read twice, 4 us apart

* Cells 0, 1 and 2 sample the bottom, middle and top of the range and every other cell the
* middle; each of the three is read at 8 MHz, then again 4 us later.
.param t_read1=200n t_read2=4.2u t_slot=125n
.csparam t_read1={t_read1} t_read2={t_read2} t_slot={t_slot}

* supply, bias currents and bench drivers
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF: bottom, middle and top for the three cells, then the middle
csensor in 0 2p
isensor in 0 pwl(0 0 40n 0 41n 0.175m 70n 0.175m 71n 0.35m 100n 0.35m 101n 0.175m)

* front end, with the comparator's input as load on tia_out
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
* the comparator takes 59 to 64 fF from 100 to 500 MHz
ccmp tia_out 0 65f
cw_tia tia_out 0 20f
cw_trk trk 0 30f

* strobes through kit buffers: cell 0 at 35 ns, cell 1 and the rest at 65 ns, cell 2 at 95 ns
vq0 q0_source 0 pwl(0 {vdd} 35n {vdd} 35.05n 0)
vq1 q1_source 0 pwl(0 {vdd} 65n {vdd} 65.05n 0)
vq2 q2_source 0 pwl(0 {vdd} 95n {vdd} 95.05n 0)
xbq0 q0 q0_source vdrv 0 sg13g2_buf_1
xbq1 q1 q1_source vdrv 0 sg13g2_buf_1
xbq2 q2 q2_source vdrv 0 sg13g2_buf_1
xbh hold_b vdrv vdrv 0 sg13g2_buf_1

* reads of cells 0 to 2, twice

vrs0 rsel_source0 0 pwl(0 0 {t_read1+0*t_slot} 0 {t_read1+0*t_slot+50p} {vdd} {t_read1+1*t_slot} {vdd} {t_read1+1*t_slot+50p} 0
+ {t_read2+0*t_slot} 0 {t_read2+0*t_slot+50p} {vdd} {t_read2+1*t_slot} {vdd} {t_read2+1*t_slot+50p} 0)
xbr0 rsel0 rsel_source0 vdrv 0 sg13g2_buf_1
vrs1 rsel_source1 0 pwl(0 0 {t_read1+1*t_slot} 0 {t_read1+1*t_slot+50p} {vdd} {t_read1+2*t_slot} {vdd} {t_read1+2*t_slot+50p} 0
+ {t_read2+1*t_slot} 0 {t_read2+1*t_slot+50p} {vdd} {t_read2+2*t_slot} {vdd} {t_read2+2*t_slot+50p} 0)
xbr1 rsel1 rsel_source1 vdrv 0 sg13g2_buf_1
vrs2 rsel_source2 0 pwl(0 0 {t_read1+2*t_slot} 0 {t_read1+2*t_slot+50p} {vdd} {t_read1+3*t_slot} {vdd} {t_read1+3*t_slot+50p} 0
+ {t_read2+2*t_slot} 0 {t_read2+2*t_slot+50p} {vdd} {t_read2+3*t_slot} {vdd} {t_read2+3*t_slot+50p} 0)
xbr2 rsel2 rsel_source2 vdrv 0 sg13g2_buf_1

* array with the ADC input on its line
xa trk hold_b out ib_read vdd 0
+ q0 q1 q2 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1 q1
+ rsel0 rsel1 rsel2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cadc out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

.control
save v(xa.x0_held) v(xa.x1_held) v(xa.x2_held) v(out) v(trk)
tran 1n 4.6u 0 20n

* cell 0 held while trk settles at the bottom, middle, top and middle again, for trk's coupling
* into a held node
foreach t_now 39n 69n 99n 130n
  let held_coupled = -1
  let trk_coupled = -1
  meas tran held_coupled find v(xa.x0_held) at=$t_now
  meas tran trk_coupled find v(trk) at=$t_now
  echo "coupling $t_now held $&held_coupled trk $&trk_coupled"
end

* trk just before each cell samples, held values on the idle line before each readout, and the
* line at the end of each slot
let t_idle1 = t_read1 - 2n
let t_idle2 = t_read2 - 2n
let line_idle = -1
meas tran line_idle find v(out) at=$&t_idle1
print line_idle
let trk_sampled = -1
let held_first = -1
let held_second = -1
let out_first = -1
let out_second = -1
let t_end1 = t_read1 + 1 * t_slot - 5n
let t_end2 = t_read2 + 1 * t_slot - 5n
meas tran trk_sampled find v(trk) at=34n
meas tran held_first find v(xa.x0_held) at=$&t_idle1
meas tran held_second find v(xa.x0_held) at=$&t_idle2
meas tran out_first find v(out) at=$&t_end1
meas tran out_second find v(out) at=$&t_end2
echo "cell 0 trk_sampled $&trk_sampled held_first $&held_first held_second $&held_second out_first $&out_first out_second $&out_second"

let trk_sampled = -1
let held_first = -1
let held_second = -1
let out_first = -1
let out_second = -1
let t_end1 = t_read1 + 2 * t_slot - 5n
let t_end2 = t_read2 + 2 * t_slot - 5n
meas tran trk_sampled find v(trk) at=64n
meas tran held_first find v(xa.x1_held) at=$&t_idle1
meas tran held_second find v(xa.x1_held) at=$&t_idle2
meas tran out_first find v(out) at=$&t_end1
meas tran out_second find v(out) at=$&t_end2
echo "cell 1 trk_sampled $&trk_sampled held_first $&held_first held_second $&held_second out_first $&out_first out_second $&out_second"

let trk_sampled = -1
let held_first = -1
let held_second = -1
let out_first = -1
let out_second = -1
let t_end1 = t_read1 + 3 * t_slot - 5n
let t_end2 = t_read2 + 3 * t_slot - 5n
meas tran trk_sampled find v(trk) at=94n
meas tran held_first find v(xa.x2_held) at=$&t_idle1
meas tran held_second find v(xa.x2_held) at=$&t_idle2
meas tran out_first find v(out) at=$&t_end1
meas tran out_second find v(out) at=$&t_end2
echo "cell 2 trk_sampled $&trk_sampled held_first $&held_first held_second $&held_second out_first $&out_first out_second $&out_second"
.endc
.end
