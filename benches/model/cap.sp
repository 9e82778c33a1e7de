hansamp model fit, one cell capacitor as drawn

* The bench script sets cap_w and cap_l from the extracted array.
vplate plate 0 dc 0.3 ac 1
xcap 0 plate cap_cmim w={cap_w} l={cap_l}

.control
ac lin 1 1meg 1meg
let cap_f = -imag(i(vplate)) / (2 * pi * 1meg)
print cap_f
.endc
.end
