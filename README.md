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

## Results

Every figure below comes from the schematic (no block is drawn yet), from
`signoff run signoff/hansamp.toml` as `make test` runs it in CI, on
2026-12-19. The worst of the temperatures or mismatch samples is given at each
corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| bandwidth, sensor current to cell capacitor (MHz) | at least 250 | 390.5 | 284.5 | 264.9 | 412.0 |
| held-sample INL, 0 to 0.35 mA (%) | at most 1.0 | 0.083 | 0.489 | 0.614 | 0.071 |
| noise per sample at 70 C, .noise plus kT/C (mV) | at most 0.6 | 0.324 | 0.287 | 0.287 | 0.352 |
| droop over 4.2 us (mV) | at most 5 | | | | 2.68 |
| sampling instants against a 500 ps grid, worst of 20 mismatch samples (ps rms) | at most 10 | 5.55 | 9.05 | 8.85 | 4.42 |
| trigger delay at 10 mV overdrive (ns) | at most 1.2 | 0.734 | 0.809 | 0.896 | 0.700 |
| supply power while sampling (mW) | at most 12 | 5.92 | | | |
| record error, whole channel (mV) | at most 4 at tt, 8 elsewhere | 0.329 | 0.442 | 0.659 | 0.367 |
| TIA phase margin, worst of 0 and 70 C (degrees) | at least 60 | 66.2 | 67.3 | 67.3 | 65.0 |
| held value after 1 us against 100 us of idle (mV) | at most 1 | 0.0008 | 0.0001 | 0.0008 | 0.0066 |
| line against its idle level one read period after deselection (mV) | at most 1 | 0.003 | 0.001 | 0.003 | 0.011 |

The model's agreement and SNDR, the controller's bench, reset test and flow,
and the pedestal spread have no bench yet and stand in `signoff/pending`. The
last two rows are the project's own, from the array_idle bench. The planted
fault raised droop to 261 mV, and the run caught it.

![one record at tt](doc/record_typical.png)

The plot shows one 0.3 mA pulse at tt (`make typical`, schematic): the array
input trk and the 31 read-out samples, each referred to its capacitor
through the fitted offset and gain.

CI ran in 22 minutes on 8 cores, 1,321 s of it in the specification rows.
The run times of one ngspice run, on one thread, were:

| Bench | Run time per corner |
|---|---|
| channel | 4.0 to 5.0 min |
| strobes | 59 to 110 s for each of 20 samples, 22 to 30 min a corner on one thread |
| power | 2.4 min |
| linearity | 68 to 90 s |
| trigger | 56 to 114 s |
| array_idle | 103 to 119 s |
| loop | 2 to 34 s for each temperature |
| noise | 5 to 36 s |
| track_ac | 2 to 8 s |
| droop | 8 s |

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

## Benches

Every bench is a plain ngspice deck in `benches/`, fed from `{vdd}`, with
real source impedances and edges, and each block loaded by the next stage.
`signoff` runs them at the corners of `signoff/hansamp.limits.toml`: tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C) and ff_hot
(1.32 V, 70 C), with resistors and capacitors at wcs for the slow corners
and bcs for the fast one. To run one bench at one corner while you work:

```
signoff sim signoff/hansamp.toml track_ac --corner ss_hot
```

| Bench | Row | What it does |
|---|---|---|
| track_ac | bandwidth | AC from the sensor current to a tracking cell's capacitor, DC inputs of 0 and 0.35 mA |
| linearity | inl | eight DC currents, each held by one cell and read on the line 110 ns after selection |
| noise | noise | .noise of the front end at the capacitor, plus kT/C, plus the readout at the line; also checks that an rppd makes 4kTR |
| droop | droop | a sample held at each end of the range while trk sits at the other, 4.2 us |
| strobes | sample_timing | the 32 switch turn-off instants of a running ring, and the 31 of records stopped on ph1 and on ph2, against a 500 ps grid |
| trigger | trigger_delay | steps through the TIA's output, thresholds 20 and 150 mV above rest |
| power | power | supply and bias current while sampling, over two ring turns |
| channel | function_typ, function | one 0.3 mA pulse sampled, stopped by the controller, read out at 8 MHz |
| loop | stability | the TIA's return ratio from a two-port taken at in and tia_out |
| devices | none | thresholds against length, switch on-resistance and off-current, follower gate current |
| clkring | none | hold against a running clock, stop and reset of the ring |
| array_idle | idle_shift, line_recovery (own rows) | one held value read after 1 us and 100 us of idle, and the line's return to its idle level |

The channel bench runs the controller in ngspice's d_cosim with Icarus
Verilog, behind bridges with 100 ps edges and kit standard-cell buffers. Its
250 MHz and 8 MHz clocks are event-domain oscillators, and the 1 GHz source
stops 80 cycles in, at least 20 ns after hold (the deck fails otherwise), so
the 4.2 us readout costs few timepoints. The 250 MHz edge falls 0.5 ns before
trig at tt, so the caught trigger waits almost a full period: the longest
delay to hold and the least baseline ahead of the crossing. The record error
(`scripts/record_error.py`) compares each of the 31 read-out samples with its
own cell's capacitor 0.25 ns after the switch opened, after one fitted offset
and gain. It gives no figure unless the record holds both the threshold
crossing and the pulse peak, and the cells are read in the order they
sampled.

Noise is an estimate from .noise plus kT/C, because ngspice has no periodic
noise analysis and its devices are silent in transient.

## Planted fault

`tests/faults/switch_pmos_gate.patch` is a deliberate test bug: the PMOS half
of the sampling switch takes its gate from track instead of track_b. `signoff`
plants it in a copy of the project and expects the droop row to fail.

## Documents

- `doc/design_notes.rst`: device figures and the level table derived from them.
- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
