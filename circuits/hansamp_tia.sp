* hansamp transimpedance front end

.subckt hansamp_tia in tia_out trk ib_tia ib_sf vdd vss

* load bias, 50 uA in, mirrored 1:1 into the PMOS diode
xnbt ib_tia ib_tia vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnmt pdiode ib_tia vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1/30 of the load, same length and current density
xpd pdiode pdiode vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* filter the diode noise off the load gate, corner near 4 MHz
xrpf pdiode pgate vss rppd w=0.5u l=38u
xcpf pgate vdd cap_cmim w=36u l=36u

* gain stage
* 0.5 um puts the gate near 0.50 V at 1.5 mA, slow and cold, with a quarter of the Cgs of a 1 um device
xm1 tia_out in vss vss sg13_lv_nmos w=140u l=0.75u ng=14 as=47.6p ad=47.6p ps=280.68u pd=280.68u
* 240 um at 6 uA/um stays in saturation down to 0.2 V across it
xpl tia_out pgate vdd vdd sg13_lv_pmos w=300u l=0.5u ng=30 as=102p ad=102p ps=600.68u pd=600.68u

* feedback, 1 kOhm with Cf across it for phase margin
xrf tia_out in vss rppd w=2u l=7.4u
xcf tia_out in cap_cmim w=13u l=13u

* follower bias, 50 uA in, sink mirrors 20:1
xnbs ib_sf ib_sf vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrsf ib_sf sgate vss rppd w=0.5u l=38u
xcsf sgate vss cap_cmim w=36u l=36u

* source follower onto the array
* weak inversion at 2.5 uA/um, so Vgs is 0.38 V at 0.12 V out and the 0.29 V span stays under tia_out
xsf vdd tia_out trk vss sg13_lv_nmos w=400u l=0.5u ng=40 as=136p ad=136p ps=800.68u pd=800.68u
* weak inversion, saturated at 0.08 V across it
xsk trk sgate vss vss sg13_lv_nmos w=400u l=2u ng=40 as=136p ad=136p ps=800.68u pd=800.68u

* wire estimates
cw_out tia_out vss 10f
cw_trk trk vss 20f

.ends hansamp_tia
