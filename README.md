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

The figures below come from `.ci/run` (`make test`) on a clean clone of
commit 0a342cf with an empty HOME, on 2026-12-21. Both configurations ended
in SIGNOFF PASS, with all four planted faults caught. The array is the
extracted layout in every row that holds it (`signoff/hansamp.toml` gives it
its layout key), and every other block is its schematic, so each transistor
figure is from the schematic blocks with the extracted array, except the
array's own droop row, which is the extracted array alone, and the
comparator rows of `trigger_mismatch`, which are its schematic alone. The
model rows come from the real-number model, fitted at each corner from block
runs, and the logic rows from Icarus and the OpenROAD flow. Where a row has
temperatures or mismatch samples, the worst is given. `doc/datasheet.rst`
has the same table with margins, made by `make datasheet` from that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Least margin |
|---|---|---|---|---|---|---|
| bandwidth, sensor current to cell capacitor (MHz) | at least 250 | 395.6 | 304.5 | 279.4 | 414.6 | 29.4 |
| held-sample INL, 0 to 0.35 mA (%) | at most 1.0 | 0.181 | 0.622 | 0.848 | 0.090 | 0.152 |
| noise per sample at 70 C, .noise plus kT/C (mV) | at most 0.6 | 0.302 | 0.281 | 0.281 | 0.335 | 0.265 |
| droop over a 4.125 us readout and 4.2 us idle (mV) | at most 5 | | | | 3.07 | 1.93 |
| droop, the extracted array alone (mV) | at most 5 | | | | 3.05 | 1.95 |
| sampling instants against a 500 ps grid, worst of 20 mismatch samples (ps rms) | at most 10 | 4.05 | 6.19 | 6.07 | 2.97 | 3.81 |
| trigger delay at 10 mV overdrive, through the TIA (ns) | at most 1.2 | 0.898 | 0.961 | 1.058 | 0.877 | 0.142 |
| trigger delay at 10 mV past each sample's own trip point, worst of 20 mismatch samples (ns) | at most 1.2 | 0.959 | 1.019 | 1.107 | 0.938 | 0.093 |
| comparator offset, worst of 20 mismatch samples (mV, own row) | at most 10 | 6.11 | 4.91 | 5.97 | 7.78 | 2.22 |
| supply power while sampling (mW) | at most 12 | 6.79 | | | | 5.21 |
| record error, whole channel (mV) | at most 4 at tt, 8 elsewhere | 0.643 | 0.613 | 0.477 | 0.590 | 3.36 |
| TIA phase margin, worst of 0 and 70 C (degrees) | at least 60 | 65.6 | 66.7 | 66.7 | 64.3 | 4.3 |
| recorded peak of a 0.3 mA pulse, model against transistors, worst of four arrivals (%) | at most 2 | 1.30 | 1.74 | 1.70 | 1.50 | 0.26 |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | | |
| controller routing violations, worst setup and hold slack (ns) | 0, at least 0 | 0, 0.483, 0.110 | | | | 0.110 |
| model SNDR, 50 MHz tone (dB, stretch) | at least 42 | 38.1 | 37.1 | 36.8 | 36.1 | -5.9 |
| pedestal spread, worst of 20 mismatch samples (mV, stretch) | at most 4 | 1.89 | | | | 2.11 |
| held value after 1 us against 100 us of idle (mV, own row) | at most 1 | 0.0004 | 0.0001 | 0.0007 | 0.0044 | 0.996 |
| line against its idle level one read-clock period after deselection (mV, own row) | at most 1 | 0.0010 | 0.0052 | 0.0175 | 0.0072 | 0.983 |

The comparator was redesigned for its offset under mismatch: it was 8.7 to
14.2 mV rms over the corners, and is now 2.9 to 3.9 mV rms. It costs 0.16 ns
of trigger delay at ss_hot, 0.29 mW, and 59 to 64 fF on tia_out instead of
32 to 34 fF (design notes, comparator offset). The INL row moved from 0.500
to 0.848% at ss_hot because the linearity bench now starts the 31 unused
cells' held nodes at trk's rest level, as in a recorder idling on its
baseline, where before they sat wherever the operating point left them
(design notes, operating points). It is the thinnest margin of the channel,
and it is readout settling: the followers of baseline cells load the line at
high read levels, and read 990 ns after selection the same deck gives 0.294%
at ss_hot.

The array's configuration passed DRC (kit deck, 0 errors), LVS (match) and
its droop row. The held-value and line rows are the project's own, from the
array_idle bench.

The model's agreement is the worst of four pulse arrivals 125 ps apart,
because a pulse arrives at any phase of the 500 ps grid. With one pulse
arrival it read 1.80% at ss_hot, and 2.36% at the arrival 250 ps later. The
model now carries the switch's pedestal and its opening ahead of the strobe
instant, the dip in trk as a cell closes onto it, and trk's coupling into
every held value, each fitted from block runs at the corner (see Model, and
the failure notes). The four arrivals now lie within 0.2 to 0.9 points of
each other at each corner, and the model reads 1.3 to 1.7% high, mostly
from the baseline cell, which it reads 1.5 to 1.7 mV low.

The stretch row sndr is now missed at every corner, by 3.9 to 5.9 dB. Held
values follow trk through the 2.07 fF of extracted wiring between them (1.0
to 1.2%), which model_agreement needs, and the SNDR's records hold the
tone's current from the stop through the readout, so each record's samples
move by 1% of a trk level that differs from record to record. That alone
takes ss_hot from 41.8 to 37.4 dB (the model alone, with the parameters of
a model bench run at ss_hot). One record of the tone in the transistors and
the model (`tone_record` by `signoff sim` at ss_hot, outside CI) reads
41.3 dB on the transistors and 43.4 dB in the model, with the reads 2.1 mV
rms apart.

![one record at tt](doc/record_typical.png)

The plot shows one 0.3 mA pulse at tt (`make typical`, an earlier run on the
schematic array): the array input trk and the 31 read-out samples, each
referred to its capacitor through the fitted offset and gain.

CI ran in 47.0 minutes on 8 cores (`.ci/run` of 0a342cf under
`/usr/bin/time -v`, wall time 2817 s) and took 304.4 CPU-minutes of user
time (18263 s, with 79 s of system time). The channel's configuration took
33.5 minutes for its rows and 12.6 minutes for its planted faults, and the
array's ran beside it. Each run is one thread. Its time below runs from its
start to its last file, so it holds the run's CPU time and any wait for a
core. On a 2-core machine the same user time would take about two and a half
hours.

| Bench | Runs | Time of one run | Minutes, all runs |
|---|---|---|---|
| strobes | 80 (20 samples at 4 corners) | 61 to 104 s | 113.2 |
| model | 4 | 852 to 1018 s | 63.1 |
| pedestals | 20 | 117 to 142 s | 43.2 |
| channel | 4 | 313 to 415 s | 24.2 |
| power | 1 | 220 s | 3.7 |
| trigger | 4 | 27 to 127 s | 3.8 |
| loop | 8 | 2 to 66 s | 2.9 |
| flow | 1 | 166 s (two threads) | 2.8 |
| linearity | 4 | 34 to 40 s | 2.5 |
| trigger_mismatch | 80 (20 samples at 4 corners) | 1 to 3 s | 2.5 |
| array_idle | 4 | 14 to 29 s | 1.3 |
| droop | 1 | 70 s | 1.2 |
| track_ac, noise | 4 each | 2 to 17 s | 1.0 |
| controller | 1 | 25 s | 0.4 |
| planted faults, channel configuration | model bench at 4 corners (617 to 749 s) beside the controller bench | 753 s | about 47 |
| array configuration | DRC, LVS, extraction, droop, two faults | 13 s, 3 s, 3 s, 82 s, 83 s | about 3 |
| all | | | about 316 |

The model bench takes four transistor runs of the pulse at each corner
where it took one, so it grew from 22 to 63 CPU-minutes, and its planted
fault from about 22 to 47.

### How the runs are scheduled

`signoff run` lists the simulations that its rows need in the order of the
`[[spec]]` rows, the locked file's first and the project's own after them,
each row's corners in turn with their mismatch samples. A pool with one
worker per core takes them first come, first served, and the planted faults
run after every other check, each in a copy of the project with half the
cores. The locked rows are ordered with the longest single runs first
(model, channel, power, pedestals, then strobes), so that no long run is
left to finish alone at the end, and `make signoff` runs the array's
configuration beside the channel's, where its mostly single-threaded checks
fill cores that would otherwise idle. The model's planted fault reruns the
model bench, four pulse arrivals at each corner, so the faults take longer
than the array's configuration can fill.

## Getting started

You need ngspice 45 with XSPICE and its Icarus Verilog shim (d_cosim),
Icarus Verilog 13, Python 3 with venv, GNU make, the IHP SG13G2 kit under
`$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` (for the
kit's PCells), Magic and Netgen (which `signoff` runs for LVS and
extraction), and `signoff`, the project's sign-off command. Only a run that
ends in SIGNOFF PASS is signed off; any other verdict leaves the design
open.

```
make typical    # the whole channel at tt: one pulse sampled, held, read out, plotted
make layout     # draw the array, then DRC, LVS, extraction and its droop row
make test       # measurement tests, then signoff run on each configuration in signoff/
make corners    # make test's sign-off runs, then the crossed corners of doc/corners.rst
make model      # the model fitted and compared with the transistors at every corner
make flow       # the controller through the stock OpenROAD flow, with its slack
make datasheet  # the datasheet's figure table and plots, after make test
```

`make typical` builds the controller for the co-simulation, a Python
environment and the drawn array in `build/`, runs the channel bench at tt,
and writes the plot of the record to `doc/record_typical.png`. `make test`
is what CI runs (`.ci/run`). It draws the array from its script before any
sign-off run, and prints `signoff/pending`, the list of every limit not yet
met and every part not yet built, with its reason. `make crossed` runs only
the crossed corners.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, with the
reason for each size beside the device. `hansamp_channel` connects them and
is included by the benches; the five leaf blocks are the cells that
`signoff/hansamp.toml` lists.

| Block | Contents |
|---|---|
| hansamp_tia | common-source NMOS (200 um by 0.5 um) with a 1.5 mA PMOS load, rppd of 1 kOhm with 55 fF of cap_cmim across it, NMOS follower with a 1 mA sink onto trk |
| hansamp_trigger | matched NMOS level-shifting followers, a 32 um by 0.3 um PMOS input pair on bleed loads (gain near 3), a second bleed stage and a third PMOS stage on rppd loads, a mirror stage with steered hysteresis, CMOS output |
| hansamp_clkgen | self-timed ph1 and ph2 pulses from ck_p and ck_n through matched paths, a run synchroniser of three latches, and hold_b through a replica of the phase path and ring latch |
| hansamp_ring | 16 static master-slave flip-flops holding one token; reset sets both latches of flip-flop 0 |
| hansamp_array | 32 hansamp_cell and a dummy column at each end, the line source, the any-select detector, and a reference follower that holds the idle line while no cell is selected; drawn |
| hansamp_cell | NAND gate drive (track = q and hold_b), 4 um complementary switch, 145 fF cap_cmim drawn 5.0 um by 19.21 um, 10 um by 0.3 um PMOS follower onto the line, NMOS read switch in its drain |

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
| droop | droop | a sample held at each end of the range while trk sits at the other, the worse of 4.2 us idle and a 4.125 us readout of the other 31 cells, which hold the other end |
| strobes | sample_timing | the 32 switch turn-off instants of a running ring from 4.3 ns, after its first turn-off, and the 31 of records stopped on ph1 and on ph2, against a 500 ps grid |
| trigger | trigger_delay | steps through the TIA's output, thresholds 20 and 150 mV above rest |
| trigger_mismatch | trigger_delay_mismatch, trigger_offset (own row) | the comparator alone, 20 mismatch samples at every corner, fed through the TIA's output impedance at that corner: slow ramps find the rising and falling trip points, then a step from 20 mV below to 10 mV above the rising one |
| power | power | supply and bias current while sampling, over two ring turns |
| channel | function_typ, function | one 0.3 mA pulse sampled, stopped by the controller, read out at 8 MHz |
| loop | stability | the TIA's return ratio from a two-port taken at in and tia_out |
| devices | none | thresholds against length, switch on-resistance and off-current, follower gate current |
| clkring | none | hold against a running clock, stop and reset of the ring |
| track_memory | none | a cell's memory, after one 1 ns window, of the level it held one ring turn before |
| offset_budget (command) | none | the comparator's offset, device by device and stage by stage, from one-sigma shifts of each of the kit's mismatch draws |
| tone_record (command) | none | one record of the SNDR's 50 MHz tone in the model and in the transistors, read oldest first, with the SNDR of each (`make model` runs it at tt and ss_cold) |
| array_idle | idle_shift, line_recovery (own rows) | one held value read after 1 us and 100 us of idle, and the line's return to its idle level |
| pedestals | pedestal_spread (stretch) | a constant 0.175 mA sampled by the running ring, stopped, and all cells read at 8 MHz; rms of the 31 record cells about their mean |
| model (command) | model_agreement, sndr (stretch) | fits the model from block runs, compares its recorded peak of a 0.3 mA pulse at four arrivals with a short transistor run of each, and runs a 50 MHz tone over 40 records in the model |
| controller (command) | logic_bench, logic_reset | the controller's self-checking bench around the model, and its reset test, in Icarus |
| flow (command) | logic_routing, logic_setup, logic_hold | the controller through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate |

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

## Layout

`layout/hansamp_array.py` draws the array with the kit's PCells and writes
`build/gds/hansamp_array.gds` (`make gds`). One column is drawn and stepped
34 times at a 7.5 um pitch, in folded order (cells 0, 31, 1, 30, ..., 15, 16)
with a dummy column at each end, so that the ring abutting beneath closes
with no strobe longer than two pitches. In each column q and rsel enter at
the bottom edge, the gate drive and switch sit above them, then the
capacitor, then the follower and read switch. trk, hold_b, out, vdd and the
detector node run across the row in Metal3, vss in Metal5, and hold_b is fed
at the middle of the row. The line source, detector and reference follower
sit beyond the right end. The row is 288.6 um by 38.6 um.

![the drawn array](doc/hansamp_array.png)

`signoff/hansamp_array.toml` holds the drawn array to the kit's DRC, to LVS
against `circuits/hansamp_array.sp`, and to the droop row on the extracted
netlist alone (`benches/array_droop.sp`, trk through 57 Ohm, the TIA
follower's output impedance at ff_hot). `signoff/hansamp.toml` simulates the
extracted array in every row. Magic extracts no n-well capacitance, so the
followers' well on the line stands as a 250 fF estimate outside the array, in
`hansamp_channel` and in every bench that loads the line. The picture above
comes from `scripts/plot_layout.py` on the built GDS.

## Model

`model/hansamp_model.sv` is a real-number SystemVerilog model of the
channel, driven by the same controller signals as the transistors (ck_p,
ck_n, run, ring_reset, rsel) and giving q, trig and the line. Its front end
is the sensor current through a low-frequency doublet, two complex poles and
a real pole, then the TIA's static transfer (a cubic) and the follower's
(a quadratic). A tracking cell follows trk through one pole whose time
constant grows with the trk level. A cell that closes away from trk draws
trk down: its charging current passes through the follower's own pole. A
cell samples on its own strobe instant (a common delay from the clock edge
plus its own skew), or at hold on a stop. The switch opens a little before
that instant and leaves a pedestal, both linear in the trk level, and a kT/C
draw from a seeded generator is added. A held value droops as
dv/dt = a + b v, follows trk through the wiring between them, and reaches
the line through a quadratic in the held value. The ring and clock generator
follow the netlists' structure: the three-latch run synchronisers, one phase
edge a latch, and hold in place of the next phase edge. The record testbench
`model/hansamp_model_tb.sv` drives it from a text stimulus and writes each
sample, stop and read.

The model bench (`scripts/model_bench.py`, a command bench of
`signoff/hansamp.toml`) fits every parameter at the corner that `signoff`
gives it, from block runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`
(decks in `benches/model/`):

| Deck | Blocks | Parameters |
|---|---|---|
| cap | one cap_cmim of the drawn size | cell capacitance, with the extracted wiring on cell 0's held node |
| tia | TIA, comparator, extracted array with two cells tracking | static transfer (17 operating points), doublet, poles and cell pole (AC at 0.15 mA), comparator delay and hysteresis |
| array | TIA and extracted array | the line against the held node (both reads of three cells), idle line, droop of three cells over 4 us, a held node against trk at four levels |
| strobes | clock generator, ring, extracted array | strobe delay from the clock edge, the 32 skews, the hold delay |
| sampling | TIA, clock generator, ring, extracted array | trk's dip as cells holding the rest level close onto it, then the pedestal and sampling advance from 32 samples of a 187.5 MHz sine at 32 phases |

The sampling deck runs the ring with the sensor current at mid-range for
8 ns, then as a sine over the whole range. The dip is the model's own
(the follower's gain for the cells' current and its time constant) fitted to
the transistors' trk. For each sample of the sine, the model's pole is run
on the transistors' trk from the switch's closing to its opening, and what
the held node keeps is fitted as that tracked value less a pedestal and less
an advance times the tracked value's slope.

It then runs the same 0.3 mA pulse in the model and in a short transistor
run (`benches/model/pulse.sp`, the whole channel with bench-driven run, reset
and read selects) at four arrivals 125 ps apart (9.3, 9.425, 9.55 and
9.675 ns), because a pulse arrives at any phase of the 500 ps grid, with the
stop fixed at 18.65 ns. For each arrival it reads the oldest record cell and
the three cells around the model's peak in both at 8 MHz, and prints the
recorded peak of each over that baseline and their difference, with each
read and each read cell's sample beside it (the transistors' held node
0.3 ns after the model's sampling instant). `peak_error_pct` (row model_agreement) is the
worst of the four arrivals, and `worst_arrival_ns` names it. The bench also
prints `sndr_db` (stretch row sndr): 40 records of a 50 MHz tone from 0.025 to
0.325 mA, each stopped one phase edge later than the one before, so that
every cell is a stop cell and the stops cover a whole period of the tone.
Each record is read out at 8 MHz oldest first, as the controller reads it,
each sample is placed at its nominal instant, and one sine is fitted to all.
The fitted parameters are kept in the run folder (model.params) and printed.
`make model` runs the bench at every corner and prints the table of
parameters and figures (`scripts/model_table.py`).

## Controller bench and flow

`tests/controller/hansamp_ctrl_tb.sv` is the controller's self-checking
bench around the model: arming, triggers at 32 phases of the 250 MHz clock,
delay_steps of 0, 1 and 255, triggers soon after arming and during readout,
re-arming right after a readout, reset in every state, and the stop position
and read order against the model's frozen ring for all 32 stop cells.
`tests/controller/reset_tb.sv` holds reset with every input unknown, releases
it, and counts every output bit that is X or Z at any clock edge afterwards.
`tests/controller/run.py` runs both and prints `failures` and
`reset_unknowns` (rows logic_bench and logic_reset).

`flow/run_flow.py` takes the controller through the stock OpenROAD flow on
ihp-sg13g2 (`flow/config.mk`, `flow/hansamp_ctrl.sdc`) with the slow and
fast corners, then times the routed design at each corner alone with a 5%
derate, and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns`
(rows logic_routing, logic_setup and logic_hold). trig clocks the catch flop
and is asynchronous to clk; the SDC gives it its own clock and bounds its
crossings, with the reasons beside each exception. `make flow` runs it
alone.

## Planted faults

Each fault is a patch that `signoff` applies to a copy of the project, and
each patch's first lines say that it is a deliberate test bug.

| Patch | Slip | Configuration | Caught by |
|---|---|---|---|
| `tests/faults/switch_pmos_gate.patch` | the PMOS half of the sampling switch takes its gate from track instead of track_b, in the cell netlist and in the drawing | `signoff/hansamp_array.toml` | droop row |
| `tests/faults/held_via_missing.patch` | the via from each held plate to its follower gate is left out of the drawing | `signoff/hansamp_array.toml` | lvs |
| `tests/faults/channel_well_unit.patch` | the n-well estimate on the line in `hansamp_channel` typed in picofarads | `signoff/hansamp.toml` | model_agreement |
| `tests/faults/ctrl_read_order.patch` | the readout starts at the newer stop cell instead of the cell after it | `signoff/hansamp.toml` | logic_bench |

## Documents

- `doc/design_notes.rst`: device figures, the level table derived from them, the strobes bench's tolerance and the benches' operating points.
- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/corners.rst`: the crossed corners, run outside CI by `make corners`.
- `doc/datasheet.rst`: the user guide and datasheet; its figure table and plots are made by `make datasheet` from the sign-off runs.
