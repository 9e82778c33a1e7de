hansamp whole channel, one pulse sampled, held and read out

* reltol of 1e-3: at 1e-4 the operating point of the whole channel fails at ss_cold
* Trapezoids take a quarter fewer timepoints through the 1 GHz sampling than gear.
.options reltol=1e-3 method=trap klu

.include circuits/hansamp_channel.sp

.param tpulse=44.3n

.param ncycles=80

* supply and bias currents
vsup vdd 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
icmp vdd ib_cmp 50u
iread vdd ib_read 20u

* sensor, 2 pF, one 0.3 mA pulse leaving in: 1 ns rise, 3 ns decay
csensor in 0 2p
isensor in 0 pwl(0 0 {tpulse} 0 {tpulse+1n} 0.3m {tpulse+2n} 0.215m {tpulse+3n} 0.154m
+ {tpulse+5n} 0.079m {tpulse+8n} 0.029m {tpulse+12n} 0.0077m {tpulse+20n} 0)

* threshold 30 mV above the baseline of tia_out, through a 1 kOhm source
* The baseline is tia_out filtered over 1 us, so the co-simulated controller
* needs no separate operating point, which would use up its one Icarus run.
bbase base 0 v=v(xch.tia_out)
rbase base baseline 1meg
cbase baseline 0 1p
bvth vth_source 0 v=v(baseline)+0.03
rvth vth_source vth 1k
cvth vth 0 1p

* 1 GHz complementary clock, 30 ps edges, stopped after 80 cycles
vckp ck_p_source 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n {ncycles})
vckn ck_n_source 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n {ncycles})
rckp ck_p_source ck_p 50
rckn ck_n_source ck_n 50

* channel
xch in vth ck_p ck_n run ring_reset trig out ib_tia ib_sf ib_cmp ib_read vdd 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ hansamp_channel
cadc out 0 2p

* controller clocks and static inputs in the event domain
vcntl cntl 0 0.5
aclk cntl clk osc250
arclk cntl read_clock osc8
* A 250 MHz edge falls 0.5 ns before trig at tt, so the caught trigger waits
* almost a whole period: the longest delay to hold and the least baseline.
.model osc250 d_osc(cntl_array=[0 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=81
+ rise_delay=1e-12 fall_delay=1e-12)
.model osc8 d_osc(cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
vrst rst_source 0 pwl(0 0 2n 0 2.1n {vdd})
varm arm_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vlow low 0 0
aabr [rst_source arm_source trig low] [rst_n arm trig_d zero] adc_logic
aqbr [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31] [qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31] adc_logic
.model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

actrl [clk rst_n arm read_clock trig_d zero zero zero zero zero zero zero zero
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31]
+ [run_d ring_reset_d valid_d busy_d sp0 sp1 sp2 sp3 sp4 ri0 ri1 ri2 ri3 ri4
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hansamp_ctrl.vvp"] delay=100p

* controller outputs: bridges with 100 ps edges, then kit buffers
aobr [run_d ring_reset_d valid_d read_clock] [run_b ring_reset_b valid rclk_a] dac_logic
arbr [rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31] [rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15 rb16 rb17 rb18 rb19 rb20 rb21 rb22 rb23 rb24 rb25 rb26 rb27 rb28 rb29 rb30 rb31] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xbrun run run_b vdd 0 sg13g2_buf_1
xbrst ring_reset ring_reset_b vdd 0 sg13g2_buf_1
xbr0 rsel0 rb0 vdd 0 sg13g2_buf_1
xbr1 rsel1 rb1 vdd 0 sg13g2_buf_1
xbr2 rsel2 rb2 vdd 0 sg13g2_buf_1
xbr3 rsel3 rb3 vdd 0 sg13g2_buf_1
xbr4 rsel4 rb4 vdd 0 sg13g2_buf_1
xbr5 rsel5 rb5 vdd 0 sg13g2_buf_1
xbr6 rsel6 rb6 vdd 0 sg13g2_buf_1
xbr7 rsel7 rb7 vdd 0 sg13g2_buf_1
xbr8 rsel8 rb8 vdd 0 sg13g2_buf_1
xbr9 rsel9 rb9 vdd 0 sg13g2_buf_1
xbr10 rsel10 rb10 vdd 0 sg13g2_buf_1
xbr11 rsel11 rb11 vdd 0 sg13g2_buf_1
xbr12 rsel12 rb12 vdd 0 sg13g2_buf_1
xbr13 rsel13 rb13 vdd 0 sg13g2_buf_1
xbr14 rsel14 rb14 vdd 0 sg13g2_buf_1
xbr15 rsel15 rb15 vdd 0 sg13g2_buf_1
xbr16 rsel16 rb16 vdd 0 sg13g2_buf_1
xbr17 rsel17 rb17 vdd 0 sg13g2_buf_1
xbr18 rsel18 rb18 vdd 0 sg13g2_buf_1
xbr19 rsel19 rb19 vdd 0 sg13g2_buf_1
xbr20 rsel20 rb20 vdd 0 sg13g2_buf_1
xbr21 rsel21 rb21 vdd 0 sg13g2_buf_1
xbr22 rsel22 rb22 vdd 0 sg13g2_buf_1
xbr23 rsel23 rb23 vdd 0 sg13g2_buf_1
xbr24 rsel24 rb24 vdd 0 sg13g2_buf_1
xbr25 rsel25 rb25 vdd 0 sg13g2_buf_1
xbr26 rsel26 rb26 vdd 0 sg13g2_buf_1
xbr27 rsel27 rb27 vdd 0 sg13g2_buf_1
xbr28 rsel28 rb28 vdd 0 sg13g2_buf_1
xbr29 rsel29 rb29 vdd 0 sg13g2_buf_1
xbr30 rsel30 rb30 vdd 0 sg13g2_buf_1
xbr31 rsel31 rb31 vdd 0 sg13g2_buf_1
rvalid valid 0 1meg
rrclk rclk_a 0 1meg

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
set wr_vecnames
set wr_singlescale

* save only what the record error needs
save v(out) v(rclk_a) v(valid) v(xch.tia_out) v(vth) v(xch.trk) v(xch.hold_b) v(vdd)
* Probe the extracted array's cell nets by their flat names (x0_track), because signoff maps
* hierarchical probes only below an instance in the deck itself.
save v(xch.xa.x0_track) v(xch.xa.x0_held) v(rsel0)
save v(xch.xa.x1_track) v(xch.xa.x1_held) v(rsel1)
save v(xch.xa.x2_track) v(xch.xa.x2_held) v(rsel2)
save v(xch.xa.x3_track) v(xch.xa.x3_held) v(rsel3)
save v(xch.xa.x4_track) v(xch.xa.x4_held) v(rsel4)
save v(xch.xa.x5_track) v(xch.xa.x5_held) v(rsel5)
save v(xch.xa.x6_track) v(xch.xa.x6_held) v(rsel6)
save v(xch.xa.x7_track) v(xch.xa.x7_held) v(rsel7)
save v(xch.xa.x8_track) v(xch.xa.x8_held) v(rsel8)
save v(xch.xa.x9_track) v(xch.xa.x9_held) v(rsel9)
save v(xch.xa.x10_track) v(xch.xa.x10_held) v(rsel10)
save v(xch.xa.x11_track) v(xch.xa.x11_held) v(rsel11)
save v(xch.xa.x12_track) v(xch.xa.x12_held) v(rsel12)
save v(xch.xa.x13_track) v(xch.xa.x13_held) v(rsel13)
save v(xch.xa.x14_track) v(xch.xa.x14_held) v(rsel14)
save v(xch.xa.x15_track) v(xch.xa.x15_held) v(rsel15)
save v(xch.xa.x16_track) v(xch.xa.x16_held) v(rsel16)
save v(xch.xa.x17_track) v(xch.xa.x17_held) v(rsel17)
save v(xch.xa.x18_track) v(xch.xa.x18_held) v(rsel18)
save v(xch.xa.x19_track) v(xch.xa.x19_held) v(rsel19)
save v(xch.xa.x20_track) v(xch.xa.x20_held) v(rsel20)
save v(xch.xa.x21_track) v(xch.xa.x21_held) v(rsel21)
save v(xch.xa.x22_track) v(xch.xa.x22_held) v(rsel22)
save v(xch.xa.x23_track) v(xch.xa.x23_held) v(rsel23)
save v(xch.xa.x24_track) v(xch.xa.x24_held) v(rsel24)
save v(xch.xa.x25_track) v(xch.xa.x25_held) v(rsel25)
save v(xch.xa.x26_track) v(xch.xa.x26_held) v(rsel26)
save v(xch.xa.x27_track) v(xch.xa.x27_held) v(rsel27)
save v(xch.xa.x28_track) v(xch.xa.x28_held) v(rsel28)
save v(xch.xa.x29_track) v(xch.xa.x29_held) v(rsel29)
save v(xch.xa.x30_track) v(xch.xa.x30_held) v(rsel30)
save v(xch.xa.x31_track) v(xch.xa.x31_held) v(rsel31)

tran 50p 4.25u 0 20n
let track0 = v(xch.xa.x0_track)
let held0 = v(xch.xa.x0_held)
let rsel0 = v(rsel0)
let track1 = v(xch.xa.x1_track)
let held1 = v(xch.xa.x1_held)
let rsel1 = v(rsel1)
let track2 = v(xch.xa.x2_track)
let held2 = v(xch.xa.x2_held)
let rsel2 = v(rsel2)
let track3 = v(xch.xa.x3_track)
let held3 = v(xch.xa.x3_held)
let rsel3 = v(rsel3)
let track4 = v(xch.xa.x4_track)
let held4 = v(xch.xa.x4_held)
let rsel4 = v(rsel4)
let track5 = v(xch.xa.x5_track)
let held5 = v(xch.xa.x5_held)
let rsel5 = v(rsel5)
let track6 = v(xch.xa.x6_track)
let held6 = v(xch.xa.x6_held)
let rsel6 = v(rsel6)
let track7 = v(xch.xa.x7_track)
let held7 = v(xch.xa.x7_held)
let rsel7 = v(rsel7)
let track8 = v(xch.xa.x8_track)
let held8 = v(xch.xa.x8_held)
let rsel8 = v(rsel8)
let track9 = v(xch.xa.x9_track)
let held9 = v(xch.xa.x9_held)
let rsel9 = v(rsel9)
let track10 = v(xch.xa.x10_track)
let held10 = v(xch.xa.x10_held)
let rsel10 = v(rsel10)
let track11 = v(xch.xa.x11_track)
let held11 = v(xch.xa.x11_held)
let rsel11 = v(rsel11)
let track12 = v(xch.xa.x12_track)
let held12 = v(xch.xa.x12_held)
let rsel12 = v(rsel12)
let track13 = v(xch.xa.x13_track)
let held13 = v(xch.xa.x13_held)
let rsel13 = v(rsel13)
let track14 = v(xch.xa.x14_track)
let held14 = v(xch.xa.x14_held)
let rsel14 = v(rsel14)
let track15 = v(xch.xa.x15_track)
let held15 = v(xch.xa.x15_held)
let rsel15 = v(rsel15)
let track16 = v(xch.xa.x16_track)
let held16 = v(xch.xa.x16_held)
let rsel16 = v(rsel16)
let track17 = v(xch.xa.x17_track)
let held17 = v(xch.xa.x17_held)
let rsel17 = v(rsel17)
let track18 = v(xch.xa.x18_track)
let held18 = v(xch.xa.x18_held)
let rsel18 = v(rsel18)
let track19 = v(xch.xa.x19_track)
let held19 = v(xch.xa.x19_held)
let rsel19 = v(rsel19)
let track20 = v(xch.xa.x20_track)
let held20 = v(xch.xa.x20_held)
let rsel20 = v(rsel20)
let track21 = v(xch.xa.x21_track)
let held21 = v(xch.xa.x21_held)
let rsel21 = v(rsel21)
let track22 = v(xch.xa.x22_track)
let held22 = v(xch.xa.x22_held)
let rsel22 = v(rsel22)
let track23 = v(xch.xa.x23_track)
let held23 = v(xch.xa.x23_held)
let rsel23 = v(rsel23)
let track24 = v(xch.xa.x24_track)
let held24 = v(xch.xa.x24_held)
let rsel24 = v(rsel24)
let track25 = v(xch.xa.x25_track)
let held25 = v(xch.xa.x25_held)
let rsel25 = v(rsel25)
let track26 = v(xch.xa.x26_track)
let held26 = v(xch.xa.x26_held)
let rsel26 = v(rsel26)
let track27 = v(xch.xa.x27_track)
let held27 = v(xch.xa.x27_held)
let rsel27 = v(rsel27)
let track28 = v(xch.xa.x28_track)
let held28 = v(xch.xa.x28_held)
let rsel28 = v(rsel28)
let track29 = v(xch.xa.x29_track)
let held29 = v(xch.xa.x29_held)
let rsel29 = v(rsel29)
let track30 = v(xch.xa.x30_track)
let held30 = v(xch.xa.x30_held)
let rsel30 = v(rsel30)
let track31 = v(xch.xa.x31_track)
let held31 = v(xch.xa.x31_held)
let rsel31 = v(rsel31)
let out = v(out)
let rclk = v(rclk_a)
let valid = v(valid)
let tia_out = v(xch.tia_out)
let vth = v(vth)
let trk = v(xch.trk)
wrdata record.txt out rclk valid tia_out vth trk track0 track1 track2 track3 track4 track5 track6 track7
+ track8 track9 track10 track11 track12 track13 track14 track15 track16 track17 track18 track19 track20
+ track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ held0 held1 held2 held3 held4 held5 held6 held7 held8 held9 held10 held11 held12 held13 held14 held15
+ held16 held17 held18 held19 held20 held21 held22 held23 held24 held25 held26 held27 held28 held29 held30 held31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31

* hold, and the clock must run 20 ns past it
let half = v(vdd)[0] / 2
meas tran hold_time when v(xch.hold_b)=half fall=last
let margin = 80n - hold_time
if margin < 20n
  echo "error: the clock stopped less than 20 ns after hold"
  quit 1
end
let hold_ns = hold_time * 1e9
print hold_ns
.endc
.end
