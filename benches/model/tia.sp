hansamp model fit, TIA and follower transfer and the comparator

* supply and bias currents
vsup vdd 0 {vdd}
itia vdd ib_tia 100u
isf vdd ib_sf 50u
icmp vdd ib_cmp 50u
iread vdd ib_read 20u

* sensor, 2 pF with the current leaving in
csensor in 0 2p
isensor in 0 dc 0 ac 1
* comparator stimulus: a slow triangle for both switching levels, then a 40 uA step for the
* delay, which ends about 5 mV past the threshold at tt and more at the slow corners
istep in 0 pwl(0 0 10n 0 110n 60u 210n 0 300n 0 300.1n 40u)

* front end and comparator, with the wire estimates of the channel
xtia in tia_out trk ib_tia ib_sf vdd 0 hansamp_tia
xcmp tia_out vth trig ib_cmp vdd 0 hansamp_trigger
vvth vth_source 0 0.5
rvth vth_source vth 1k
cw_tia tia_out 0 20f
cw_trk trk 0 30f
ctrig trig 0 5f

* array in track mode, cells 0 and 1 tracking, no cell read
* The other cells track too for the sweep, because their held nodes, left floating, let the
* sweep jump to a wrong point; they are turned off for the rest.
vq vdd qon 0
vqrest qrest 0 {vdd}
xa trk vdd out ib_read vdd 0
+ qon qon qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest
+ qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest qrest
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hansamp_array
cline out 0 2p
* followers' n-well on the line, which the extraction leaves out (765 um2, 541 um of edge, kit n-well diode)
cwell out 0 250f

.control
set wr_vecnames
set wr_singlescale
save tia_out trk xa.x0_held trig vth

* static transfer over the range and a little beyond, one operating point a current, every
* cell tracking
* A dc sweep here took, at one or two points, the solution of the point four steps on.
foreach i_now 0u 25u 50u 75u 100u 125u 150u 175u 200u 225u 250u 275u 300u 325u 350u 375u 400u
  alter isensor dc = $i_now
  op
  let tia_now = v(tia_out)
  let trk_now = v(trk)
  echo "dc_point $i_now $&tia_now $&trk_now"

  * the cell's own pole at this level, from held against trk at 500 MHz
  ac lin 1 500meg 500meg
  let ratio = v(xa.x0_held) / v(trk)
  let tau_now = -imag(ratio) / (real(ratio) * 2 * pi * 500meg)
  echo "cell_pole $i_now $&tau_now"
end

* comparator threshold 30 mV above rest
alter isensor dc = 0
op
let rest = v(tia_out)
let vth_level = rest + 0.03
alter vvth dc = $&vth_level
print rest

* small-signal transfer at the bottom, middle and top of the range, two cells tracking
alter vqrest dc = 0

alter isensor dc = 50u
ac dec 40 1meg 10g
let trk_re = real(v(trk))
let trk_im = imag(v(trk))
wrdata tia_ac0.txt trk_re trk_im

alter isensor dc = 175u
ac dec 40 1meg 10g
let trk_re = real(v(trk))
let trk_im = imag(v(trk))
wrdata tia_ac1.txt trk_re trk_im

alter isensor dc = 300u
ac dec 40 1meg 10g
let trk_re = real(v(trk))
let trk_im = imag(v(trk))
wrdata tia_ac2.txt trk_re trk_im

* comparator transient
alter isensor dc = 0
alter isensor ac = 0
tran 20p 320n 0 100p
wrdata tia_tran.txt v(tia_out) v(vth) v(trig)
.endc
.end
