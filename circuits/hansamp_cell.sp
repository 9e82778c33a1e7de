* hansamp sampling cell

.subckt hansamp_cell trk q hold_b rsel line vdd vss

* track gate drive, track = q and not hold
xgn1 track_b q ng vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn2 ng hold_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1 track_b q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2 track_b hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* inverter sized for a sharp turn-off edge on the 4 um switch gate
xin track track_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip track track_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling switch
* 4 um NMOS: 2.0 kOhm at ss_cold, 0.41 V, a 520 MHz pole on 150 fF, for 280 MHz at ss_hot in all
* Off, the pair leaks up to 90 pA at ff_hot, about 3 mV over 4.2 us. A longer channel leaks more,
* because the kit's threshold falls with length.
xsn trk track held vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS of equal width mostly cancels the NMOS channel charge
xsp trk track_b held vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold capacitor, bottom plate on held
* 96 um2, about 145 fF, so that with the follower gate the held node stays near 160 fF
* Drawn 5.0 um by 19.21 um to fit the 7.5 um column pitch. The top plate is on vss, so
* that it shields held from the neighbouring columns.
xc vss held cap_cmim w=5.0u l=19.21u

* PMOS follower onto the line, body on its own source well
* The drain is the shared middle diffusion of the two fingers.
* W/L of 33 gives a Vsg of 0.54 V at 20 uA at ss_cold, so the top read stays 0.15 V below vdd
* Unselected, it sits below threshold on the idle line, where its 15 fF gate is nearly flat.
xf drain held line line sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u

* read switch in the follower drain
xr drain rsel vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drain tie to the line while unselected
* Keep the unselected drain on the line, because a floating drain couples into the held
* node through the gate overlap and would make the read depend on the time since the last one.
xe drain rsel line line sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends hansamp_cell
