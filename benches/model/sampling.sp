hansamp model fit, switch pedestal and sampling instant on a sine through the front end

* The bench script sets the sensor current's middle i_mid and amplitude i_amp, so that trk spans
* the whole range, the sine's start sine_start and trk's rest level held_start. Until the sine
* starts, trk stands at its middle and every cell that closes onto it holds the rest level, so each
* closing draws trk down by the same step. The sine at 187.5 MHz then takes three periods over one
* ring turn, so each of the 32 cells samples it at its own phase, on rising and falling slopes at
* every level.

* trapezoids at reltol 1e-3, as in the strobes bench
* Gear moved the fitted pedestal by 0.1 mV and the model's peak error by under 0.05 points at ss_hot.
.options reltol=1e-3 method=trap

* supply and bias currents
vsup vdd 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 sin({i_mid} {i_amp} 187.5meg {sine_start})

* front end, with the comparator's input and the channel's wire estimates as load
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
ccmp tia_out 0 65f
cw_tia tia_out 0 20f
cw_trk trk 0 30f

* 1 GHz complementary clock, 40 ps edges, 100 Ohm source
vckp ckp_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_src ck_p 100
rckn ckn_src ck_n 100

* controller outputs through kit buffers: reset released, run from 1.1 ns to the end
vrun run_src 0 pwl(0 0 1n 0 1.1n {vdd})
vrst rst_src 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
xbrun run run_src vdd 0 sg13g2_buf_1
xbrst ring_reset rst_src vdd 0 sg13g2_buf_1

* clock generator and ring
xclk ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd 0 hansamp_clkgen
xring ph1 ph1_b ph2 ph2_b ring_reset
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd 0 hansamp_ring

* array with the ADC input on its line, no cell read
cout out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f
xa trk hold_b out ib_read vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array

* start from the reset state, which the operating point does not find on its own
.nodeset v(xring.xm0.x)={vdd} v(xring.xs0.x)={vdd}
.nodeset v(xring.xm1.x)=0 v(xring.xs1.x)=0
.nodeset v(xring.xm2.x)=0 v(xring.xs2.x)=0
.nodeset v(xring.xm3.x)=0 v(xring.xs3.x)=0
.nodeset v(xring.xm4.x)=0 v(xring.xs4.x)=0
.nodeset v(xring.xm5.x)=0 v(xring.xs5.x)=0
.nodeset v(xring.xm6.x)=0 v(xring.xs6.x)=0
.nodeset v(xring.xm7.x)=0 v(xring.xs7.x)=0
.nodeset v(xring.xm8.x)=0 v(xring.xs8.x)=0
.nodeset v(xring.xm9.x)=0 v(xring.xs9.x)=0
.nodeset v(xring.xm10.x)=0 v(xring.xs10.x)=0
.nodeset v(xring.xm11.x)=0 v(xring.xs11.x)=0
.nodeset v(xring.xm12.x)=0 v(xring.xs12.x)=0
.nodeset v(xring.xm13.x)=0 v(xring.xs13.x)=0
.nodeset v(xring.xm14.x)=0 v(xring.xs14.x)=0
.nodeset v(xring.xm15.x)=0 v(xring.xs15.x)=0
.nodeset v(xclk.xsn1.x)=0 v(xclk.xsn2.x)=0 v(xclk.xsn3.x)=0
.nodeset v(xclk.xsp1.x)=0 v(xclk.xsp2.x)=0 v(xclk.xsp3.x)=0 v(xclk.xr1)=0 v(xclk.xr2)=0

* every held node at trk's rest level, as after earlier ring turns on the baseline
.ic v(xa.x0_held)={held_start}
.ic v(xa.x1_held)={held_start}
.ic v(xa.x2_held)={held_start}
.ic v(xa.x3_held)={held_start}
.ic v(xa.x4_held)={held_start}
.ic v(xa.x5_held)={held_start}
.ic v(xa.x6_held)={held_start}
.ic v(xa.x7_held)={held_start}
.ic v(xa.x8_held)={held_start}
.ic v(xa.x9_held)={held_start}
.ic v(xa.x10_held)={held_start}
.ic v(xa.x11_held)={held_start}
.ic v(xa.x12_held)={held_start}
.ic v(xa.x13_held)={held_start}
.ic v(xa.x14_held)={held_start}
.ic v(xa.x15_held)={held_start}
.ic v(xa.x16_held)={held_start}
.ic v(xa.x17_held)={held_start}
.ic v(xa.x18_held)={held_start}
.ic v(xa.x19_held)={held_start}
.ic v(xa.x20_held)={held_start}
.ic v(xa.x21_held)={held_start}
.ic v(xa.x22_held)={held_start}
.ic v(xa.x23_held)={held_start}
.ic v(xa.x24_held)={held_start}
.ic v(xa.x25_held)={held_start}
.ic v(xa.x26_held)={held_start}
.ic v(xa.x27_held)={held_start}
.ic v(xa.x28_held)={held_start}
.ic v(xa.x29_held)={held_start}
.ic v(xa.x30_held)={held_start}
.ic v(xa.x31_held)={held_start}

.control
set wr_vecnames
set wr_singlescale
save v(trk) v(vdd)
save v(xa.x0_track) v(xa.x1_track) v(xa.x2_track) v(xa.x3_track) v(xa.x4_track) v(xa.x5_track) v(xa.x6_track) v(xa.x7_track) v(xa.x8_track) v(xa.x9_track) v(xa.x10_track) v(xa.x11_track) v(xa.x12_track) v(xa.x13_track) v(xa.x14_track) v(xa.x15_track) v(xa.x16_track) v(xa.x17_track) v(xa.x18_track) v(xa.x19_track) v(xa.x20_track) v(xa.x21_track) v(xa.x22_track) v(xa.x23_track) v(xa.x24_track) v(xa.x25_track) v(xa.x26_track) v(xa.x27_track) v(xa.x28_track) v(xa.x29_track) v(xa.x30_track) v(xa.x31_track)
save v(xa.x0_held) v(xa.x1_held) v(xa.x2_held) v(xa.x3_held) v(xa.x4_held) v(xa.x5_held) v(xa.x6_held) v(xa.x7_held) v(xa.x8_held) v(xa.x9_held) v(xa.x10_held) v(xa.x11_held) v(xa.x12_held) v(xa.x13_held) v(xa.x14_held) v(xa.x15_held) v(xa.x16_held) v(xa.x17_held) v(xa.x18_held) v(xa.x19_held) v(xa.x20_held) v(xa.x21_held) v(xa.x22_held) v(xa.x23_held) v(xa.x24_held) v(xa.x25_held) v(xa.x26_held) v(xa.x27_held) v(xa.x28_held) v(xa.x29_held) v(xa.x30_held) v(xa.x31_held)
tran 20p 26n
wrdata sampling.txt v(trk)
+ v(xa.x0_track) v(xa.x1_track) v(xa.x2_track) v(xa.x3_track) v(xa.x4_track) v(xa.x5_track) v(xa.x6_track) v(xa.x7_track) v(xa.x8_track) v(xa.x9_track) v(xa.x10_track) v(xa.x11_track) v(xa.x12_track) v(xa.x13_track) v(xa.x14_track) v(xa.x15_track) v(xa.x16_track) v(xa.x17_track) v(xa.x18_track) v(xa.x19_track) v(xa.x20_track) v(xa.x21_track) v(xa.x22_track) v(xa.x23_track) v(xa.x24_track) v(xa.x25_track) v(xa.x26_track) v(xa.x27_track) v(xa.x28_track) v(xa.x29_track) v(xa.x30_track) v(xa.x31_track)
+ v(xa.x0_held) v(xa.x1_held) v(xa.x2_held) v(xa.x3_held) v(xa.x4_held) v(xa.x5_held) v(xa.x6_held) v(xa.x7_held) v(xa.x8_held) v(xa.x9_held) v(xa.x10_held) v(xa.x11_held) v(xa.x12_held) v(xa.x13_held) v(xa.x14_held) v(xa.x15_held) v(xa.x16_held) v(xa.x17_held) v(xa.x18_held) v(xa.x19_held) v(xa.x20_held) v(xa.x21_held) v(xa.x22_held) v(xa.x23_held) v(xa.x24_held) v(xa.x25_held) v(xa.x26_held) v(xa.x27_held) v(xa.x28_held) v(xa.x29_held) v(xa.x30_held) v(xa.x31_held)
.endc
.end
