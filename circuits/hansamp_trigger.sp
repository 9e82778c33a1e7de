* hansamp trigger comparator

.subckt hansamp_trigger inp vth trig ib_cmp vdd vss

* bias, 50 uA in
* 1 um NMOS in 2 um fingers, weakly inverted, so the follower sinks work with 85 mV across them
xbias ib_cmp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbref vbp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS reference in 8 um fingers, the unit of every tail
xpref vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* wire estimate, bias rail to six tails
cw_vbp vbp vss 5f

* level-shifting followers
* An NMOS pair at the 0.50 V rest level has no headroom at ss_cold, so both inputs are
* shifted down by matched followers onto a PMOS pair.
* 0.5 um keeps Vgs near 0.37 V at ss_cold, which leaves 85 mV on the sinks at a 0.45 V rest level
xfp vdd inp lsp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xfn vdd vth lsn vss sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 50 uA each, so the follower settles the last 10 mV of a 160 mV step within about 0.1 ns
xsp lsp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsn lsn ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire estimates, inputs from the channel
cw_inp inp vss 5f
cw_vth vth vss 5f

* gain stages, PMOS pairs on rppd loads to vss
* 150 uA tails, three reference fingers each
* 8 um pairs and 2.4 kOhm loads give a gain near 1.7 and a 70 ps stage at ss_hot
* Loads hold the outputs near 0.18 V, so every tail keeps at least 0.22 V at 1.08 V.

* stage 1
xt1 t1 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa1 n1 lsp t1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb1 p1 lsn t1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra1 n1 vss vss rppd w=0.5u l=4.5u
xrb1 p1 vss vss rppd w=0.5u l=4.5u

* stage 2
xt2 t2 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa2 n2 p1 t2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb2 p2 n1 t2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra2 n2 vss vss rppd w=0.5u l=4.5u
xrb2 p2 vss vss rppd w=0.5u l=4.5u

* stage 3
xt3 t3 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa3 n3 p2 t3 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb3 p3 n2 t3 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra3 n3 vss vss rppd w=0.5u l=4.5u
xrb3 p3 vss vss rppd w=0.5u l=4.5u

* stage 4
xt4 t4 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa4 n4 p3 t4 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb4 p4 n3 t4 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra4 n4 vss vss rppd w=0.5u l=4.5u
xrb4 p4 vss vss rppd w=0.5u l=4.5u

* hysteresis stage
xt5 t5 vbp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xa5 md p4 t5 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb5 o5 n4 t5 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 3 um mirror holds o5 low enough at balance for xb5 to stay saturated
xmd md md vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmo o5 md vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Steers about 1.6 uA into p4 while trig is high and into n4 while it is low, 4 mV
* on a stage 4 load, for 1.4 to 2.5 mV of hysteresis at the input.
xhs hs vbp vdd vdd sg13_lv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp p4 o7 hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn n4 trig hs vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
* xcs copies the mirror diode and its load copies the diode current, so o7 trips
* where o5 crosses md. A plain inverter would trip far below md, near 9 mV of input offset.
xcs o7 o5 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 75 uA, half the tail, drawn only while trig is high
xcl o7 vbp vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* strong pull-up for the rising trig edge
xni2 trig o7 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 trig o7 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends hansamp_trigger
