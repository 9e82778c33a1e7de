hansamp tracking bandwidth, sensor current to cell capacitor

* supply and bias currents
vsupply vdd 0 {vdd}
itia vdd ib_tia 50u
isf vdd ib_sf 50u
iread vdd ib_read 20u

* sensor, 2 pF with the current leaving in
.param idc=0
csensor in 0 2p
isensor in 0 dc {idc} ac 1

* front end, trigger comparator input as its load
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
ctrigger tia_out 0 50f

* array in track mode, cells 0 and 1 tracking, no cell read
vq1 vdd qon 0
xa trk vdd out ib_read vdd 0
+ qon qon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cline out 0 2p

.control
save all
op
print v(in) v(tia_out) v(trk) v(xa.x0.held) v(ib_tia) v(xtia.pdiode) v(xtia.pgate) v(ib_sf) v(xtia.sgate) i(vsupply)
print @n.xtia.xpl.nsg13_lv_pmos[ids] @n.xtia.xpd.nsg13_lv_pmos[ids] @n.xtia.xm1.nsg13_lv_nmos[ids] @n.xtia.xsf.nsg13_lv_nmos[ids] @n.xtia.xnmt.nsg13_lv_nmos[ids]
.endc
.end
