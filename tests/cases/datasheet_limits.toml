# datasheet test limits

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "bandwidth"
about = "bandwidth, sensor current to cell capacitor, track mode"
figure = "track_ac.bw_mhz"
min = 250
unit = "MHz"

[[spec]]
name = "droop"
about = "droop of a held sample over a 4 us readout"
figure = "droop.droop_mv"
max = 5
unit = "mV"
corners = ["ff_hot"]
reason = "the specification states droop at the fast corner at 70 C, where leakage is highest"

[[spec]]
name = "stability"
about = "TIA loop phase margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
at = {temp = [0, 70]}

[[spec]]
name = "logic_setup"
about = "controller worst setup slack, slow and fast, 5% derate"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script runs its own slow and fast corners"

[[spec]]
name = "sndr"
about = "model SNDR, 50 MHz tone of 0.3 V peak-to-peak"
figure = "model.sndr_db"
min = 42
unit = "dB"
stretch = true

[[spec]]
name = "pedestal_spread"
about = "pedestal spread across cells under mismatch, before subtraction"
figure = "pedestals.spread_mv"
max = 4
unit = "mV"
samples = 3
stretch = true
