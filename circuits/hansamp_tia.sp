* hansamp transimpedance front end

.subckt hansamp_tia in tia_out trk ib_tia ib_sf vdd vss

* load bias
* 100 uA in, mirrored 1:1 into the PMOS diode
xnbt ib_tia ib_tia vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnmt pgate ib_tia vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1/15 of the load at the same length, so 1.5 mA in the load
xpd pgate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 2 pF to vdd holds the load gate against the load's Cgd from tia_out
xcpb pgate vdd cap_cmim w=36u l=36u

* gain stage
* 0.5 um for a low threshold and small Cgs, 200 um for gm/Id near 10, so in rests near 0.45 V slow and cold
xm1 tia_out in vss vss sg13_lv_nmos w=200u l=0.5u ng=20 as=68p ad=68p ps=400.68u pd=400.68u
* wide enough to stay near saturation with 0.29 V across it at full scale, 1.08 V
xpl tia_out pgate vdd vdd sg13_lv_pmos w=300u l=0.5u ng=30 as=102p ad=102p ps=600.68u pd=600.68u

* feedback
xrf tia_out in vss rppd w=2u l=7.4u
* about 55 fF, for 65 degrees of phase margin at the fast corner
xcf tia_out in cap_cmim w=6u l=6u

* follower bias
* 50 uA in, mirrored 20:1 into the sink
xnbs ib_sf ib_sf vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xcsb ib_sf vss cap_cmim w=36u l=36u

* source follower onto the array
* weak inversion at 2 uA/um, so Vgs is about 0.36 V and trk rests near 0.1 V
xsf vdd tia_out trk vss sg13_lv_nmos w=400u l=0.5u ng=40 as=136p ad=136p ps=800.68u pd=800.68u
* W/L of 1600 keeps the sink near saturation at 0.1 V, which holds the follower INL under 0.4%
xsk trk ib_sf vss vss sg13_lv_nmos w=800u l=0.5u ng=80 as=272p ad=272p ps=1600.68u pd=1600.68u

* wire estimates
cw_out tia_out vss 10f
cw_trk trk vss 20f

.ends hansamp_tia
