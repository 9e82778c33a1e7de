hansamp device thresholds and sampling switch

* threshold against length
* constant-current threshold at 100 nA times W/L, |Vds| 50 mV
.param vlin=0.05
vg gate 0 0
vgp gatep 0 0

vdn1 dn1 0 {vlin}
vdn2 dn2 0 {vlin}
vdn3 dn3 0 {vlin}
vdn4 dn4 0 {vlin}
vdn5 dn5 0 {vlin}
vdn6 dn6 0 {vlin}
xn1 dn1 gate 0 0 sg13_lv_nmos w=2u l=0.13u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xn2 dn2 gate 0 0 sg13_lv_nmos w=2u l=0.3u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xn3 dn3 gate 0 0 sg13_lv_nmos w=2u l=0.5u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xn4 dn4 gate 0 0 sg13_lv_nmos w=2u l=1u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xn5 dn5 gate 0 0 sg13_lv_nmos w=2u l=2u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xn6 dn6 gate 0 0 sg13_lv_nmos w=2u l=5u as=0.36p ad=0.36p ps=4.36u pd=4.36u

* pmos with source at 0 and body at 0, gate and drain negative
vdp1 dp1 0 {-vlin}
vdp2 dp2 0 {-vlin}
vdp3 dp3 0 {-vlin}
vdp4 dp4 0 {-vlin}
vdp5 dp5 0 {-vlin}
vdp6 dp6 0 {-vlin}
xp1 dp1 gatep 0 0 sg13_lv_pmos w=2u l=0.13u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xp2 dp2 gatep 0 0 sg13_lv_pmos w=2u l=0.3u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xp3 dp3 gatep 0 0 sg13_lv_pmos w=2u l=0.5u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xp4 dp4 gatep 0 0 sg13_lv_pmos w=2u l=1u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xp5 dp5 gatep 0 0 sg13_lv_pmos w=2u l=2u as=0.36p ad=0.36p ps=4.36u pd=4.36u
xp6 dp6 gatep 0 0 sg13_lv_pmos w=2u l=5u as=0.36p ad=0.36p ps=4.36u pd=4.36u

* sampling switch, 1 um NMOS and 1 um PMOS, one device pair
* on: both sides at the top of the sampled range, 1 mV across
.param vtop=0.41 vbot=0.12 wsw=1u
vsupply vddn 0 {vdd}
von_a ona 0 {vtop}
von_b onb 0 {vtop+1m}
xson_n onb vddn ona 0 sg13_lv_nmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xson_p onb 0 ona vddn sg13_lv_pmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* off: held node at one end, track node at the other, NMOS and PMOS apart
voff_hn offhn 0 {vtop}
voff_hp offhp 0 {vtop}
voff_t offt 0 {vbot}
xsoff_n offhn 0 offt 0 sg13_lv_nmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsoff_p offhp vddn offt vddn sg13_lv_pmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
voff_ln offln 0 {vbot}
voff_lp offlp 0 {vbot}
voff_u offu 0 {vtop}
xsofl_n offln 0 offu 0 sg13_lv_nmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsofl_p offlp vddn offu vddn sg13_lv_pmos w={wsw} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cell follower gate current, 10 um by 0.3 um, gate at the bottom of the range
* source and well at vdd (a line idling at vdd) and at 0.45 V (the reference follower's level)
vfg_v fgv 0 {vbot}
vfg_i fgi 0 {vbot}
vidle idle 0 0.45
xfv vddn fgv vddn vddn sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfi idle fgi idle idle sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set wr_singlescale

* switch figures at the operating point
op
let ron = 1m / abs(i(von_b))
* current into the held node, positive where it charges it
let ioff_top_n = i(voff_hn)
let ioff_top_p = i(voff_hp)
let ioff_bottom_n = i(voff_ln)
let ioff_bottom_p = i(voff_lp)
let igate_line_vdd = i(vfg_v)
let igate_line_idle = i(vfg_i)
print igate_line_vdd igate_line_idle
print ron
print ioff_top_n ioff_top_p ioff_bottom_n ioff_bottom_p

* nmos sweep
dc vg 0 1.0 2m
let in1 = -i(vdn1)
meas dc vtn_l013 when in1=1.538e-6
meas dc vtn_l030 when i(vdn2)=-0.667e-6
meas dc vtn_l050 when i(vdn3)=-0.4e-6
meas dc vtn_l100 when i(vdn4)=-0.2e-6
meas dc vtn_l200 when i(vdn5)=-0.1e-6
meas dc vtn_l500 when i(vdn6)=-0.04e-6

* pmos sweep
dc vgp 0 -1.0 -2m
meas dc vtp_l013 when i(vdp1)=1.538e-6
meas dc vtp_l030 when i(vdp2)=0.667e-6
meas dc vtp_l050 when i(vdp3)=0.4e-6
meas dc vtp_l100 when i(vdp4)=0.2e-6
meas dc vtp_l200 when i(vdp5)=0.1e-6
meas dc vtp_l500 when i(vdp6)=0.04e-6
.endc
.end
