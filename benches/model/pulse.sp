hansamp model agreement, one record through the whole channel

* The bench script writes the sensor current into pulse.inc and sets the stop t_stop, the end t_end,
* trk's rest level held_start and each cell's read slot rs0 to rs31 (a cell that is not read gets a
* slot after t_end).
.param t_slot=125n
.csparam t_end={t_end} t_stop={t_stop}

* reltol of 1e-3: at 1e-4 the operating point of the whole channel fails at ss_cold
* KLU but not trapezoids: trapezoids moved the peak by several tenths of a percent.
.options reltol=1e-3 klu

* supply, bias currents and bench drivers
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
icmp vdd ib_cmp 50u
iread vdd ib_read 20u

* sensor, 2 pF, with the bench script's current leaving in
csensor in 0 2p
.include pulse.inc

* threshold 30 mV above the TIA's rest level, through 1 kOhm; the comparator only loads tia_out here
vvth vth_source 0 {vth_level}
rvth vth_source vth 1k
cvth vth 0 1p

* 1 GHz complementary clock, 40 ps edges, 100 Ohm source, stopped 5 ns after the stop
vckp ckp_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n {ncycles})
vckn ckn_src 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n {ncycles})
rckp ckp_src ck_p 100
rckn ckn_src ck_n 100

* controller signals through kit buffers: reset released, run from 1.1 ns to t_stop
vrun run_src 0 pwl(0 0 1n 0 1.1n {vdd} {t_stop} {vdd} {t_stop+100p} 0)
vrst rst_src 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
xbrun run run_src vdrv 0 sg13g2_buf_1
xbrst ring_reset rst_src vdrv 0 sg13g2_buf_1

* read selects
vrs0 rsel_source0 0 pwl(0 0 {rs0} 0 {rs0+50p} {vdd} {rs0+t_slot} {vdd} {rs0+t_slot+50p} 0)
xbr0 rsel0 rsel_source0 vdrv 0 sg13g2_buf_1
vrs1 rsel_source1 0 pwl(0 0 {rs1} 0 {rs1+50p} {vdd} {rs1+t_slot} {vdd} {rs1+t_slot+50p} 0)
xbr1 rsel1 rsel_source1 vdrv 0 sg13g2_buf_1
vrs2 rsel_source2 0 pwl(0 0 {rs2} 0 {rs2+50p} {vdd} {rs2+t_slot} {vdd} {rs2+t_slot+50p} 0)
xbr2 rsel2 rsel_source2 vdrv 0 sg13g2_buf_1
vrs3 rsel_source3 0 pwl(0 0 {rs3} 0 {rs3+50p} {vdd} {rs3+t_slot} {vdd} {rs3+t_slot+50p} 0)
xbr3 rsel3 rsel_source3 vdrv 0 sg13g2_buf_1
vrs4 rsel_source4 0 pwl(0 0 {rs4} 0 {rs4+50p} {vdd} {rs4+t_slot} {vdd} {rs4+t_slot+50p} 0)
xbr4 rsel4 rsel_source4 vdrv 0 sg13g2_buf_1
vrs5 rsel_source5 0 pwl(0 0 {rs5} 0 {rs5+50p} {vdd} {rs5+t_slot} {vdd} {rs5+t_slot+50p} 0)
xbr5 rsel5 rsel_source5 vdrv 0 sg13g2_buf_1
vrs6 rsel_source6 0 pwl(0 0 {rs6} 0 {rs6+50p} {vdd} {rs6+t_slot} {vdd} {rs6+t_slot+50p} 0)
xbr6 rsel6 rsel_source6 vdrv 0 sg13g2_buf_1
vrs7 rsel_source7 0 pwl(0 0 {rs7} 0 {rs7+50p} {vdd} {rs7+t_slot} {vdd} {rs7+t_slot+50p} 0)
xbr7 rsel7 rsel_source7 vdrv 0 sg13g2_buf_1
vrs8 rsel_source8 0 pwl(0 0 {rs8} 0 {rs8+50p} {vdd} {rs8+t_slot} {vdd} {rs8+t_slot+50p} 0)
xbr8 rsel8 rsel_source8 vdrv 0 sg13g2_buf_1
vrs9 rsel_source9 0 pwl(0 0 {rs9} 0 {rs9+50p} {vdd} {rs9+t_slot} {vdd} {rs9+t_slot+50p} 0)
xbr9 rsel9 rsel_source9 vdrv 0 sg13g2_buf_1
vrs10 rsel_source10 0 pwl(0 0 {rs10} 0 {rs10+50p} {vdd} {rs10+t_slot} {vdd} {rs10+t_slot+50p} 0)
xbr10 rsel10 rsel_source10 vdrv 0 sg13g2_buf_1
vrs11 rsel_source11 0 pwl(0 0 {rs11} 0 {rs11+50p} {vdd} {rs11+t_slot} {vdd} {rs11+t_slot+50p} 0)
xbr11 rsel11 rsel_source11 vdrv 0 sg13g2_buf_1
vrs12 rsel_source12 0 pwl(0 0 {rs12} 0 {rs12+50p} {vdd} {rs12+t_slot} {vdd} {rs12+t_slot+50p} 0)
xbr12 rsel12 rsel_source12 vdrv 0 sg13g2_buf_1
vrs13 rsel_source13 0 pwl(0 0 {rs13} 0 {rs13+50p} {vdd} {rs13+t_slot} {vdd} {rs13+t_slot+50p} 0)
xbr13 rsel13 rsel_source13 vdrv 0 sg13g2_buf_1
vrs14 rsel_source14 0 pwl(0 0 {rs14} 0 {rs14+50p} {vdd} {rs14+t_slot} {vdd} {rs14+t_slot+50p} 0)
xbr14 rsel14 rsel_source14 vdrv 0 sg13g2_buf_1
vrs15 rsel_source15 0 pwl(0 0 {rs15} 0 {rs15+50p} {vdd} {rs15+t_slot} {vdd} {rs15+t_slot+50p} 0)
xbr15 rsel15 rsel_source15 vdrv 0 sg13g2_buf_1
vrs16 rsel_source16 0 pwl(0 0 {rs16} 0 {rs16+50p} {vdd} {rs16+t_slot} {vdd} {rs16+t_slot+50p} 0)
xbr16 rsel16 rsel_source16 vdrv 0 sg13g2_buf_1
vrs17 rsel_source17 0 pwl(0 0 {rs17} 0 {rs17+50p} {vdd} {rs17+t_slot} {vdd} {rs17+t_slot+50p} 0)
xbr17 rsel17 rsel_source17 vdrv 0 sg13g2_buf_1
vrs18 rsel_source18 0 pwl(0 0 {rs18} 0 {rs18+50p} {vdd} {rs18+t_slot} {vdd} {rs18+t_slot+50p} 0)
xbr18 rsel18 rsel_source18 vdrv 0 sg13g2_buf_1
vrs19 rsel_source19 0 pwl(0 0 {rs19} 0 {rs19+50p} {vdd} {rs19+t_slot} {vdd} {rs19+t_slot+50p} 0)
xbr19 rsel19 rsel_source19 vdrv 0 sg13g2_buf_1
vrs20 rsel_source20 0 pwl(0 0 {rs20} 0 {rs20+50p} {vdd} {rs20+t_slot} {vdd} {rs20+t_slot+50p} 0)
xbr20 rsel20 rsel_source20 vdrv 0 sg13g2_buf_1
vrs21 rsel_source21 0 pwl(0 0 {rs21} 0 {rs21+50p} {vdd} {rs21+t_slot} {vdd} {rs21+t_slot+50p} 0)
xbr21 rsel21 rsel_source21 vdrv 0 sg13g2_buf_1
vrs22 rsel_source22 0 pwl(0 0 {rs22} 0 {rs22+50p} {vdd} {rs22+t_slot} {vdd} {rs22+t_slot+50p} 0)
xbr22 rsel22 rsel_source22 vdrv 0 sg13g2_buf_1
vrs23 rsel_source23 0 pwl(0 0 {rs23} 0 {rs23+50p} {vdd} {rs23+t_slot} {vdd} {rs23+t_slot+50p} 0)
xbr23 rsel23 rsel_source23 vdrv 0 sg13g2_buf_1
vrs24 rsel_source24 0 pwl(0 0 {rs24} 0 {rs24+50p} {vdd} {rs24+t_slot} {vdd} {rs24+t_slot+50p} 0)
xbr24 rsel24 rsel_source24 vdrv 0 sg13g2_buf_1
vrs25 rsel_source25 0 pwl(0 0 {rs25} 0 {rs25+50p} {vdd} {rs25+t_slot} {vdd} {rs25+t_slot+50p} 0)
xbr25 rsel25 rsel_source25 vdrv 0 sg13g2_buf_1
vrs26 rsel_source26 0 pwl(0 0 {rs26} 0 {rs26+50p} {vdd} {rs26+t_slot} {vdd} {rs26+t_slot+50p} 0)
xbr26 rsel26 rsel_source26 vdrv 0 sg13g2_buf_1
vrs27 rsel_source27 0 pwl(0 0 {rs27} 0 {rs27+50p} {vdd} {rs27+t_slot} {vdd} {rs27+t_slot+50p} 0)
xbr27 rsel27 rsel_source27 vdrv 0 sg13g2_buf_1
vrs28 rsel_source28 0 pwl(0 0 {rs28} 0 {rs28+50p} {vdd} {rs28+t_slot} {vdd} {rs28+t_slot+50p} 0)
xbr28 rsel28 rsel_source28 vdrv 0 sg13g2_buf_1
vrs29 rsel_source29 0 pwl(0 0 {rs29} 0 {rs29+50p} {vdd} {rs29+t_slot} {vdd} {rs29+t_slot+50p} 0)
xbr29 rsel29 rsel_source29 vdrv 0 sg13g2_buf_1
vrs30 rsel_source30 0 pwl(0 0 {rs30} 0 {rs30+50p} {vdd} {rs30+t_slot} {vdd} {rs30+t_slot+50p} 0)
xbr30 rsel30 rsel_source30 vdrv 0 sg13g2_buf_1
vrs31 rsel_source31 0 pwl(0 0 {rs31} 0 {rs31+50p} {vdd} {rs31+t_slot} {vdd} {rs31+t_slot+50p} 0)
xbr31 rsel31 rsel_source31 vdrv 0 sg13g2_buf_1

* channel, ADC load on the line
xch in vth ck_p ck_n run ring_reset trig out ib_tia ib_sf ib_cmp ib_read vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ hansamp_channel
cadc out 0 2p
ctrig trig 0 5f

* defined start for every latch: token in flip-flop 0, synchroniser and hold latches low
.nodeset v(xch.xring.xm0.x)={vdd} v(xch.xring.xs0.x)={vdd}
.nodeset v(xch.xring.xm1.x)=0 v(xch.xring.xs1.x)=0
.nodeset v(xch.xring.xm2.x)=0 v(xch.xring.xs2.x)=0
.nodeset v(xch.xring.xm3.x)=0 v(xch.xring.xs3.x)=0
.nodeset v(xch.xring.xm4.x)=0 v(xch.xring.xs4.x)=0
.nodeset v(xch.xring.xm5.x)=0 v(xch.xring.xs5.x)=0
.nodeset v(xch.xring.xm6.x)=0 v(xch.xring.xs6.x)=0
.nodeset v(xch.xring.xm7.x)=0 v(xch.xring.xs7.x)=0
.nodeset v(xch.xring.xm8.x)=0 v(xch.xring.xs8.x)=0
.nodeset v(xch.xring.xm9.x)=0 v(xch.xring.xs9.x)=0
.nodeset v(xch.xring.xm10.x)=0 v(xch.xring.xs10.x)=0
.nodeset v(xch.xring.xm11.x)=0 v(xch.xring.xs11.x)=0
.nodeset v(xch.xring.xm12.x)=0 v(xch.xring.xs12.x)=0
.nodeset v(xch.xring.xm13.x)=0 v(xch.xring.xs13.x)=0
.nodeset v(xch.xring.xm14.x)=0 v(xch.xring.xs14.x)=0
.nodeset v(xch.xring.xm15.x)=0 v(xch.xring.xs15.x)=0
.nodeset v(xch.xclk.xsn1.x)=0 v(xch.xclk.xsn2.x)=0 v(xch.xclk.xsn3.x)=0
.nodeset v(xch.xclk.xsp1.x)=0 v(xch.xclk.xsp2.x)=0 v(xch.xclk.xsp3.x)=0 v(xch.xclk.xr1)=0 v(xch.xclk.xr2)=0

* every held node at trk's rest level, as after earlier ring turns on the baseline
* From the operating point the held nodes sit near 0.5 V, and at ss_cold a cell's first 1 ns of
* tracking leaves about 8 mV of that start. A running recorder keeps a share of the sample taken
* one ring turn before (see track_memory), but never of a level that it did not sample.
.ic v(xch.xa.x0_held)={held_start}
.ic v(xch.xa.x1_held)={held_start}
.ic v(xch.xa.x2_held)={held_start}
.ic v(xch.xa.x3_held)={held_start}
.ic v(xch.xa.x4_held)={held_start}
.ic v(xch.xa.x5_held)={held_start}
.ic v(xch.xa.x6_held)={held_start}
.ic v(xch.xa.x7_held)={held_start}
.ic v(xch.xa.x8_held)={held_start}
.ic v(xch.xa.x9_held)={held_start}
.ic v(xch.xa.x10_held)={held_start}
.ic v(xch.xa.x11_held)={held_start}
.ic v(xch.xa.x12_held)={held_start}
.ic v(xch.xa.x13_held)={held_start}
.ic v(xch.xa.x14_held)={held_start}
.ic v(xch.xa.x15_held)={held_start}
.ic v(xch.xa.x16_held)={held_start}
.ic v(xch.xa.x17_held)={held_start}
.ic v(xch.xa.x18_held)={held_start}
.ic v(xch.xa.x19_held)={held_start}
.ic v(xch.xa.x20_held)={held_start}
.ic v(xch.xa.x21_held)={held_start}
.ic v(xch.xa.x22_held)={held_start}
.ic v(xch.xa.x23_held)={held_start}
.ic v(xch.xa.x24_held)={held_start}
.ic v(xch.xa.x25_held)={held_start}
.ic v(xch.xa.x26_held)={held_start}
.ic v(xch.xa.x27_held)={held_start}
.ic v(xch.xa.x28_held)={held_start}
.ic v(xch.xa.x29_held)={held_start}
.ic v(xch.xa.x30_held)={held_start}
.ic v(xch.xa.x31_held)={held_start}

.control
set wr_vecnames
set wr_singlescale
save v(out) v(xch.hold_b) v(xch.trk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
save v(xch.xa.x0_held) v(xch.xa.x1_held) v(xch.xa.x2_held) v(xch.xa.x3_held) v(xch.xa.x4_held) v(xch.xa.x5_held) v(xch.xa.x6_held) v(xch.xa.x7_held) v(xch.xa.x8_held) v(xch.xa.x9_held) v(xch.xa.x10_held) v(xch.xa.x11_held) v(xch.xa.x12_held) v(xch.xa.x13_held) v(xch.xa.x14_held) v(xch.xa.x15_held) v(xch.xa.x16_held) v(xch.xa.x17_held) v(xch.xa.x18_held) v(xch.xa.x19_held) v(xch.xa.x20_held) v(xch.xa.x21_held) v(xch.xa.x22_held) v(xch.xa.x23_held) v(xch.xa.x24_held) v(xch.xa.x25_held) v(xch.xa.x26_held) v(xch.xa.x27_held) v(xch.xa.x28_held) v(xch.xa.x29_held) v(xch.xa.x30_held) v(xch.xa.x31_held)
tran 50p $&t_end 0 20n
wrdata pulse.txt v(out) v(xch.hold_b) v(xch.trk)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xch.xa.x0_held) v(xch.xa.x1_held) v(xch.xa.x2_held) v(xch.xa.x3_held) v(xch.xa.x4_held) v(xch.xa.x5_held) v(xch.xa.x6_held) v(xch.xa.x7_held) v(xch.xa.x8_held) v(xch.xa.x9_held) v(xch.xa.x10_held) v(xch.xa.x11_held) v(xch.xa.x12_held) v(xch.xa.x13_held) v(xch.xa.x14_held) v(xch.xa.x15_held) v(xch.xa.x16_held) v(xch.xa.x17_held) v(xch.xa.x18_held) v(xch.xa.x19_held) v(xch.xa.x20_held) v(xch.xa.x21_held) v(xch.xa.x22_held) v(xch.xa.x23_held) v(xch.xa.x24_held) v(xch.xa.x25_held) v(xch.xa.x26_held) v(xch.xa.x27_held) v(xch.xa.x28_held) v(xch.xa.x29_held) v(xch.xa.x30_held) v(xch.xa.x31_held)
.endc
.end
