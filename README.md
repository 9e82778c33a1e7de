# hansamp

hansamp is one channel of a 2 GS/s, 32-cell analog waveform recorder for a
time-of-flight PET readout chip on IHP SG13G2. A silicon-photomultiplier
current is converted to a voltage by a shunt-feedback TIA, buffered by an
NMOS follower, and sampled into 32 capacitor cells that a stoppable two-phase
pointer ring strobes every 500 ps. A leading-edge comparator on the TIA
output triggers a SystemVerilog common-stop controller, which freezes the
ring and reads the 31-sample record out to the chip's ADC at 8 MHz. The
sampling scheme is the synchronous sampling of the SST recorder (a single
token in a ring of master-slave flip-flops, both latch halves issuing
strobes), carried to 1.2 V sg13_lv devices. The channel runs from 1.08 to
1.32 V and from 0 to 70 C.

```
          +---------------------- hansamp_channel ------------------------------+
 in  -----+-> hansamp_tia --tia_out--+--> NMOS follower --trk--> hansamp_array --+--> out (to ADC)
 (2 pF    |   (CS + PMOS load,       |                              ^  ^         |
  sensor) |    rppd 1 kOhm || Cf)    +--> hansamp_trigger --trig--+ |  | rsel    |
 vth -----+----------------------------------^                   | |  |         |
 ck_p/n --+-> hansamp_clkgen --ph1/ph2/hold_b--> hansamp_ring --q--+  |         |
          |        ^ run                     ^ ring_reset        |    |         |
          +--------|-------------------------|-------------------v----|---------+
                   +------------- hansamp_ctrl (SystemVerilog, 250 MHz) +  rclk 8 MHz
```

RESULTS_TABLE

## Getting started

You need ngspice 45 with XSPICE and its Icarus Verilog shim (d_cosim),
Icarus Verilog 13, Python 3 with venv, GNU make, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that
ends in SIGNOFF PASS is signed off; any other verdict leaves the design
open.

```
make typical    # the whole channel at tt: one pulse sampled, held, read out, plotted
make test       # measurement tests, then signoff run on each configuration in signoff/
```

`make typical` builds the controller for the co-simulation and a Python
environment in `build/`, runs the channel bench at tt, and writes the plot
of the record to `doc/record_typical.png`. `make test` is what CI runs
(`.ci/run`). It prints `signoff/pending`, the list of every limit not yet met
and every part not yet built, with its reason.
