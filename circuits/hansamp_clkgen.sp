* hansamp two-phase clock generator

* synchroniser latch, transparent while clk is high, small devices
.subckt hansamp_clkgen_sync d q clk clk_b vdd vss
xtn d clk x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp d clk_b x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xan xb x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap xb x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon q xb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop q xb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Keep the keeper weak and always on. A clocked keeper leaves a floating stack node while
* the latch is transparent, and the operating point then fails at ss_cold.
xkn x xb vss vss sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xkp x xb vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends hansamp_clkgen_sync

.subckt hansamp_clkgen ck_p ck_n run ph1 ph1_b ph2 ph2_b hold_b vdd vss

* clock receivers, equal on both inputs, second stage sized for the two gates, delay and three latches
* 4 um and 8 um NMOS: with 1 um and 2 um, device mismatch put the ph1 and ph2 edges up to 12 ps
* apart at ss_cold, and the odd and even sampling instants with them.
xrp1n ckp_b ck_p vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp1p ckp_b ck_p vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrp2n ckp ckp_b vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrp2p ckp ckp_b vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrn1n ckn_b ck_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrn1p ckn_b ck_n vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrn2n ckn ckn_b vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrn2p ckn ckn_b vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* pulse width, three inverters: 120 ps at ff_hot, 300 ps at ss_cold, so the phases never overlap
xd11n dly1_1 ckp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd11p dly1_1 ckp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd12n dly1_2 dly1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd12p dly1_2 dly1_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd13n dly1_b dly1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd13p dly1_b dly1_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd21n dly2_1 ckn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd21p dly2_1 ckn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd22n dly2_2 dly2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd22p dly2_2 dly2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd23n dly2_b dly2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd23p dly2_b dly2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* run synchronisers, three latches on alternate clock halves
* en1 moves only while ck_n is high and en2 only while ck_p is high, so an enable never
* changes under its own phase pulse.
xsn1 run sn1 ckn ckn_b vdd vss hansamp_clkgen_sync
xsn2 sn1 sn2 ckp ckp_b vdd vss hansamp_clkgen_sync
xsn3 sn2 en1 ckn ckn_b vdd vss hansamp_clkgen_sync
xsp1 run sp1 ckp ckp_b vdd vss hansamp_clkgen_sync
xsp2 sp1 sp2 ckn ckn_b vdd vss hansamp_clkgen_sync
xsp3 sp2 en2 ckp ckp_b vdd vss hansamp_clkgen_sync
* stop inverters sized for the 6 um hold gates, so that stop settles well before the replaced edge
xst1n stop1 en1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1p stop1 en1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xst2n stop2 en2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst2p stop2 en2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phase gates, 6 um stacks, clock input at the top so that it sets the edge
xg1n1 g1_b ckp g1_m1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg1n2 g1_m1 dly1_b g1_m2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg1n3 g1_m2 en1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg1p1 g1_b ckp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg1p2 g1_b dly1_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg1p3 g1_b en1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg2n1 g2_b ckn g2_m1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg2n2 g2_m1 dly2_b g2_m2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg2n3 g2_m2 en2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg2p1 g2_b ckn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg2p2 g2_b dly2_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg2p3 g2_b en2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phase drivers, fan-out of 2 to 3 per stage into the 16 latches and the spine
* ph_b comes one stage after ph, so the clearing NMOS of each ring latch sets the sampling edge.
xp1an p1_a g1_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1ap p1_a g1_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1bn p1_ab p1_a vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1bp p1_ab p1_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp1cn ph1 p1_ab vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1cp ph1 p1_ab vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp1en p1_e p1_ab vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1ep p1_e p1_ab vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1fn ph1_b p1_e vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1fp ph1_b p1_e vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp2an p2_a g2_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2ap p2_a g2_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2bn p2_ab p2_a vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2bp p2_ab p2_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp2cn ph2 p2_ab vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2cp ph2 p2_ab vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp2en p2_e p2_ab vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2ep p2_e p2_ab vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2fn ph2_b p2_e vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2fp ph2_b p2_e vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* hold gates and drivers, copies of the phase paths, enabled while stopped
xh1n1 h1_b ckp h1_m1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh1n2 h1_m1 dly1_b h1_m2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh1n3 h1_m2 stop1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh1p1 h1_b ckp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh1p2 h1_b dly1_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh1p3 h1_b stop1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2n1 h2_b ckn h2_m1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh2n2 h2_m1 dly2_b h2_m2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh2n3 h2_m2 stop2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xh2p1 h2_b ckn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2p2 h2_b dly2_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh2p3 h2_b stop2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1an c1_a h1_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1ap c1_a h1_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1bn c1_ab c1_a vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1bp c1_ab c1_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc1cn hc1 c1_ab vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1cp hc1 c1_ab vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc1en c1_e c1_ab vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1ep c1_e c1_ab vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1fn hc1_b c1_e vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1fp hc1_b c1_e vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc2an c2_a h2_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2ap c2_a h2_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2bn c2_ab c2_a vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2bp c2_ab c2_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc2cn hc2 c2_ab vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2cp hc2 c2_ab vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc2en c2_e c2_ab vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2ep c2_e c2_ab vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2fn hc2_b c2_e vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2fp hc2_b c2_e vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* dummy gates bring each hold clock to the load that 16 ring latches put on a phase line
xy1n vss hc1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xy1p vdd hc1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xz1p vdd hc1_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xz1n vss hc1_b vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xy2n vss hc2 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xy2p vdd hc2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xz2p vdd hc2_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xz2n vss hc2_b vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* wire estimates, hold clocks routed beside the phase spine, 255 um as the drawn row
cw_hc1 hc1 vss 40f
cw_hc1_b hc1_b vss 40f
cw_hc2 hc2 vss 40f
cw_hc2_b hc2_b vss 40f

* hold latches, one for each phase, copies of the ring latch scaled by 10 for the load of hold_b
* hold_b carries 34 cell gates and about 70 fF of drawn rail against 17 fF on a ring strobe.
* Either hold pulse clears its latch, and both are set again only once both enables are
* high, so hold_b falls at the first gated phase edge and rises when sampling resumes.
* lo stands for the low strobe that a clearing ring latch loads.
xlon lo vdd vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlop lo vdd vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xt1n lo hc1 xr1 vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt1p lo hc1_b xr1 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xra1n xrb1 xr1 vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xra1p xrb1 xr1 vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xk1p1 kp1 xrb1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk1p2 xr1 hc1 kp1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk1n2 xr1 hc1_b kn1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk1n1 kn1 xrb1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr1n xr1 vss vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1p xr1 set_b vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt2n lo hc2 xr2 vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xt2p lo hc2_b xr2 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xra2n xrb2 xr2 vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xra2p xrb2 xr2 vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xk2p1 kp2 xrb2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk2p2 xr2 hc2 kp2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk2n2 xr2 hc2_b kn2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk2n1 kn2 xrb2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr2n xr2 vss vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2p xr2 set_b vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* hold_b output, a NOR that falls through one NMOS as a ring strobe does
* 28 um PMOS: its drain and gate load set where the hold-timed instant lands, within 3 ps of the
* grid at ss_cold and at ff_hot with the extracted array.
xon1 hold_b xrb1 vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xon2 hold_b xrb2 vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xop1 hold_b xrb1 om vdd sg13_lv_pmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u
xop2 om xrb2 vdd vdd sg13_lv_pmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u

* set while both phases run
xsbn1 set_b en1 sbm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn2 sbm en2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp1 set_b en1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp2 set_b en2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hansamp_clkgen
