* hansamp trigger comparator

.subckt hansamp_trigger inp vth trig ib_cmp vdd vss

* bias, 50 uA in
* 1 um NMOS in 2 um fingers, weakly inverted, so the follower sinks work with 85 mV across them
xbias ib_cmp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xbref vbp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* PMOS reference in 8 um fingers, the unit of every tail
xpref vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* wire estimate, bias rail to the reference and seven current sources
cw_vbp vbp vss 8f

* level-shifting followers
* An NMOS pair at the 0.50 V rest level has no headroom at ss_cold, so both inputs are
* shifted down by matched followers onto a PMOS pair.
* 40 um by 0.5 um at 100 uA: gain 0.72 at ss_cold, 1.2 mV of pair offset, and 59 fF on tia_out at
* tt. A longer follower matches better but sits in weak inversion with its body at vss, and
* 60 um by 1 um put 150 fF on tia_out.
xfp vdd inp lsp vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xfn vdd vth lsn vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 100 uA each, twice the bias diode, to drive the first pair's gates; 85 mV across them at ss_cold
xsp lsp ib_cmp vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xsn lsn ib_cmp vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* wire estimates, inputs from the channel
cw_inp inp vss 5f
cw_vth vth vss 5f

* input stage, PMOS pair on rppd loads with bleed sinks
* The kit's 2 nm length mismatch is absolute, so at 0.13 um it gave 3.7 mV a device at the input,
* more than the threshold mismatch. At 32 um by 0.3 um the length term is 0.7 mV and the threshold
* term 1.0 mV a device at the input (offset_budget, tt).
* The sinks take two thirds of the pair current, so 3.7 kOhm loads hold the outputs near 0.19 V
* with a gain of 3.3 to 4.2, and every later stage counts that much less at the input.
xt1 t1 vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xa1 n1 lsp t1 vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xb1 p1 lsn t1 vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 100 uA bleed each; 1 um, in strong inversion, so each counts 0.9 mV at the input
xka n1 vbk vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xkb p1 vbk vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xra1 n1 vss vss rppd w=1u l=14.4u
xrb1 p1 vss vss rppd w=1u l=14.4u

* bleed reference, two tail units into a diode of the sinks' size
xpk vbk vbp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xkd vbk vbk vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* stage 2, half its current bled, gain of 2.2 to 2.5
* 0.2 um holds its length term to 0.4 mV a device at the input
xt2 t2 vbp vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xa2 n2 p1 t2 vdd sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xb2 p2 n1 t2 vdd sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xk2a n2 vbk vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xk2b p2 vbk vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xra2 n2 vss vss rppd w=1u l=13.9u
xrb2 p2 vss vss rppd w=1u l=13.9u

* stage 3, 150 uA on 2.4 kOhm loads, gain near 1.7
xt3 t3 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
xa3 n3 p2 t3 vdd sg13_lv_pmos w=10u l=0.16u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xb3 p3 n2 t3 vdd sg13_lv_pmos w=10u l=0.16u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xra3 n3 vss vss rppd w=0.5u l=4.5u
xrb3 p3 vss vss rppd w=0.5u l=4.5u

* hysteresis stage
xt5 t5 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
xa5 md p3 t5 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb5 o5 n3 t5 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 4 um by 0.18 um mirror holds o5 low enough at balance for xb5 to stay saturated
xmd md md vss vss sg13_lv_nmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo o5 md vss vss sg13_lv_nmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Steers about 1.6 uA into p3 while trig is high and into n3 while it is low, for about
* 1.2 mV of hysteresis at the input at tt.
xhs hs vbp vdd vdd sg13_lv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp p3 o7 hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn n3 trig hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
* xcs copies the mirror diode and its load copies the diode current, so o7 trips
* where o5 crosses md. A plain inverter would trip far below md, near 9 mV of input offset.
xcs o7 o5 vss vss sg13_lv_nmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 75 uA, half the tail, drawn only while trig is high
xcl o7 vbp vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* strong pull-up for the rising trig edge
xni2 trig o7 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 trig o7 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends hansamp_trigger
