hansamp supply power while sampling

* reltol of 1e-3: at 1e-4 the operating point of the whole channel fails at ss_cold
* Trapezoids take a quarter fewer timepoints through the 1 GHz sampling than gear.
.options reltol=1e-3 method=trap klu

.include circuits/hansamp_channel.sp

* IP supply, and a separate one for the bench's drivers
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* bias currents, drawn from the IP supply
itia vdd ib_tia 100u
isf vdd ib_sf 50u
icmp vdd ib_cmp 50u
iread vdd ib_read 20u

* idle sensor
csensor in 0 2p

* threshold well above rest
vvth vth_source 0 0.8
rvth vth_source vth 1k

* 1 GHz complementary clock, 30 ps edges
vckp ck_p_source 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckn ck_n_source 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
rckp ck_p_source ck_p 50
rckn ck_n_source ck_n 50

* run and ring reset through kit buffers
vrun run_source 0 pwl(0 0 3n 0 3.1n {vdd})
vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbrun run run_source vdrv 0 sg13g2_buf_1
xbrst ring_reset rst_source vdrv 0 sg13g2_buf_1

* channel, nothing selected for reading
xch in vth ck_p ck_n run ring_reset trig out ib_tia ib_sf ib_cmp ib_read vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_channel
cadc out 0 2p
xload trig_b trig vdrv 0 sg13g2_inv_1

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

.control
save i(vsup) v(q0) v(vdd)
tran 10p 60n 0 0.5n

* the ring must be turning
let half = v(vdd)[0] / 2
let third_turn = 0
meas tran third_turn when v(q0)=$&half rise=3
if third_turn = 0
  echo "error: the ring is not turning"
  quit 1
end

* average over two ring turns once sampling has settled
meas tran isupply avg i(vsup) from=24n to=56n
let supply_mw = -isupply * v(vdd)[0] * 1e3
print supply_mw
.endc
.end
