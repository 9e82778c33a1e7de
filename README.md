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

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, with the
reason for each size beside the device. `hansamp_channel` connects them and
is included by the benches; the five leaf blocks are the cells that
`signoff/hansamp.toml` lists.

| Block | Contents |
|---|---|
| hansamp_tia | common-source NMOS (200 um by 0.5 um) with a 1.5 mA PMOS load, rppd of 1 kOhm with 55 fF of cap_cmim across it, NMOS follower with a 1 mA sink onto trk |
| hansamp_trigger | matched NMOS level-shifting followers, a PMOS input pair, four PMOS stages on rppd loads, a mirror stage with steered hysteresis, CMOS output |
| hansamp_clkgen | self-timed ph1 and ph2 pulses from ck_p and ck_n through matched paths, a run synchroniser of three latches, and hold_b through a replica of the phase path and ring latch |
| hansamp_ring | 16 static master-slave flip-flops holding one token; reset sets both latches of flip-flop 0 |
| hansamp_array | 32 hansamp_cell, the line source, and a reference follower that holds the idle line while no cell is selected |
| hansamp_cell | NAND gate drive (track = q and hold_b), 3 um complementary switch, 145 fF cap_cmim, 10 um by 0.3 um PMOS follower onto the line, NMOS read switch in its drain |

The controller, `rtl/hansamp_ctrl.sv`, runs on one 250 MHz clock. A rising
trig sets a catch flop, which is followed by one 250 MHz flop, so a pulse
shorter than 4 ns is not lost and run falls on the next edge with
delay_steps at 0. The catch flop is held cleared until run has been high for
five clocks (one ring turn and the synchroniser), and again from the stop
until the next arming, so an early or readout-time trigger cannot stop a
partly refilled record. After the stop it waits four clocks for the frozen
ring, takes the stop position from the two adjacent latches left high, and
reads all 32 cells oldest first on rising edges of the 8 MHz read clock. It
waits two more read-clock edges before it accepts the next arming, so the
line is back at its idle level before any cell samples again.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| in | in | about 0.4 V | sensor node; the sensor current leaves it |
| vth | in | rest to rest + 0.15 V | trigger threshold |
| ck_p, ck_n | in | 0 to vdd | 1 GHz complementary clock |
| ib_tia, ib_sf, ib_cmp, ib_read | in | | bias currents into diode-connected NMOS: 100, 50, 50 and 20 uA |
| run | in | logic | low stops sampling at the next phase edge |
| ring_reset | in | logic | loads the token into flip-flop 0, only while stopped |
| rsel[31:0] | in | logic | one-hot read select |
| q[31:0] | out | logic | latch outputs, static while stopped |
| trig | out | logic | comparator output |
| out | out | 0.37 to 0.93 V | readout line to the ADC, 2 pF load |
| vdd, vss | | 1.08 to 1.32 V | supply |

A cell selected at one rising read-clock edge is valid for the ADC at the
next. The controller's valid output is high while a record sample (slots 0
to 30) is on the line; slot 31 is the newer stop cell, which tracked for only
0.5 ns.
