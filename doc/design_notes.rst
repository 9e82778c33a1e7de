Design notes
============

Devices
-------

The level table of the architecture was derived again from the kit's
models before any block was sized. The figures below come from
``benches/devices.sp`` (``make devices``), on the schematic. The threshold is
taken at a drain current of 100 nA times W/L with 50 mV across the device
and the source on the body.

.. list-table:: Threshold against channel length (V)
   :header-rows: 1

   * - L (um)
     - NMOS ss_cold
     - NMOS tt
     - NMOS ff_hot
     - PMOS ss_cold
     - PMOS tt
     - PMOS ff_hot
   * - 0.13
     - 0.517
     - 0.442
     - 0.354
     - 0.540
     - 0.447
     - 0.343
   * - 0.3
     - 0.378
     - 0.301
     - 0.213
     - 0.463
     - 0.399
     - 0.319
   * - 0.5
     - 0.331
     - 0.257
     - 0.172
     - 0.443
     - 0.381
     - 0.302
   * - 1
     - 0.290
     - 0.221
     - 0.140
     - 0.429
     - 0.366
     - 0.288
   * - 2
     - 0.263
     - 0.198
     - 0.121
     - 0.422
     - 0.359
     - 0.281
   * - 5
     - 0.235
     - 0.176
     - 0.104
     - 0.418
     - 0.355
     - 0.277

Long channels lower the NMOS threshold far more than the PMOS one, so the
TIA's M1, its follower and sink, and the trigger's level-shifting followers
use 0.5 um, while short PMOS devices stay where speed matters.

The sampling switch was sized from the same bench. A pair of 1 um NMOS and
1 um PMOS devices at 0.41 V conducts 8.2 kOhm at ss_cold (2.3 kOhm at tt).
The 3 um switch therefore gives 2.7 kOhm, a 390 MHz pole on 150 fF. Off, with
the held node at one end of the range and trk at the other, the pair carries
12 to 22 pA per um at ff_hot, up to 66 pA for the 3 um switch, or 2 mV of
droop over 4.2 us on 135 fF. The switch closes the droop budget on its own.

The cell follower's gate does not, while the line idles at vdd. A 10 um by
0.3 um PMOS with its gate at 0.11 V draws 1.13 nA of gate current at ff_hot
with its source and well at vdd, and 20 pA at 0.45 V. The array therefore
holds the idle line at a reference follower's level (0.44 V at tt), not at
vdd.

Signal levels
-------------

The levels below are read from the ``loop`` and ``linearity`` benches on the
schematic, from rest to a 0.35 mA input.

.. list-table:: Levels (V)
   :header-rows: 1

   * - Node
     - ss_cold, 1.08 V
     - tt, 1.2 V
     - ff_hot, 1.32 V
     - Headroom kept at ss_cold
   * - TIA input
     - 0.452
     - 0.402
     - 0.349
     - held by the loop
   * - tia_out
     - 0.452 to 0.791
     - 0.402 to 0.712
     - 0.349 to 0.627
     - 0.29 V on the PMOS load
   * - trk
     - 0.096 to 0.380
     - 0.108 to 0.367
     - 0.123 to 0.354
     - 0.096 V on the follower sink
   * - out, a cell selected
     - up to 0.926
     - 
     - 
     - 0.15 V on the line source
   * - out, idle
     - 
     - 0.44
     - 0.37
     - reference follower, gate on vss

The sampled range is about 0.28 V, placed low so that the NMOS switch keeps
its overdrive at its top. Its span follows the rppd corner (0.284 V at
ss_cold, 0.231 V at ff_hot).

Tolerance of the sampling-instant bench
---------------------------------------

The grid figure depends on edge times to a fraction of a picosecond, so the
``strobes`` bench was run on one mismatch sample (sample 1) at ss_cold, on
the extracted array, with four solver settings (``signoff sim
signoff/hansamp.toml strobes --corner ss_cold --samples 2`` on copies of the
deck). At reltol 1e-4 the operating point fails at ss_cold, with and without
a converged 1e-3 point to start from, so that run and its 1e-3 twin start
from zero with ``uic`` behind the ring's reset.

.. list-table:: Grid figure of sample 1 at ss_cold (ps rms)
   :header-rows: 1

   * - Setting
     - Start
     - Worst of the three grids
     - Timepoints
   * - gear, reltol 1e-4
     - uic
     - 5.94
     - 6,295
   * - gear, reltol 1e-3
     - uic
     - 6.12
     - 2,758
   * - gear, reltol 1e-3
     - operating point
     - 6.21
     - 2,724
   * - trapezoidal, reltol 1e-3
     - operating point
     - 5.85
     - 1,819

Against gear at 1e-4, gear at 1e-3 reads 0.18 ps high and the trapezoidal
rule at 1e-3 0.09 ps low. The bench uses the trapezoidal rule at 1e-3, which
needs the fewest timepoints. A difference of 0.2 ps is small beside the
spread of the 20 samples.

Operating points
----------------

Seven benches reach their operating point through ngspice's transient
fallback at some corner. The cause is the same in each of them. A holding
cell (q low, hold_b high) leaves its held node defined only by picoampere
leakage through the off switch and the follower gate. Dynamic gmin stepping,
true gmin stepping and source stepping then fail, and a ``.nodeset`` on
those nodes does not help. Two transient starts put the same held node at
0.08 V and 0.35 V, so these nodes are not settled, and no bench reads them.
The ring and clock generator latches have a defined start in every bench
(``.nodeset`` to the reset state), and ``strobes`` converges by gmin
stepping at ss_cold.

For every other node the fallback point was compared with a transient of the
same circuit, started from that point, with every source held at its value
at time zero, up to the first event of the bench or for 2 us where the bench
has none. ``scripts/op_settle.py`` makes the comparison on a signoff run
folder, for example ``python3 scripts/op_settle.py RUN_FOLDER in tia_out trk
xa.x0_held out``. The runs below are from ``signoff sim
signoff/hansamp.toml BENCH --corner ss_cold --samples 0`` on the extracted
array.

.. list-table:: Fallback point against a settled transient, ss_cold
   :header-rows: 1

   * - Bench
     - Operating point
     - Transient
     - Largest drift on in, tia_out, trk, cell 0's held node, out
   * - track_ac
     - fallback at 0 C
     - 2 us
     - 0.44 uV
   * - loop
     - fallback at 0 C, converges at 70 C
     - 2 us
     - 0.44 uV
   * - noise
     - converges (70 C)
     - 
     - 
   * - linearity
     - fallback
     - 19 ns, up to cell 0's sample
     - 0.44 uV
   * - trigger
     - fallback
     - 1.9 ns, up to the step (trig in place of held)
     - 0.44 uV
   * - array_idle
     - fallback
     - 9 ns, up to cell 0's sample
     - 0.44 uV
   * - strobes
     - converges
     - 
     - 

The same 0.44 uV appears after 2 ns and after 2 us, so it is the difference
between the two solutions' tolerances, not a node still moving. The holding
cells' held nodes reach trk only through an off switch (picoampere leakage,
about 1 fF of overlap), but they reach the line through their followers, and
the line is what ``linearity`` reads. With the eight operating points
leaving them anywhere from 0.33 to 0.52 V at tt, the INL read 0.067%; started
at 0.1 V it reads 0.181%, and at 0.326 and 0.5 V 0.101 and 0.065% (runs of
the bench at tt). The bench therefore starts the 31 unused held nodes at
0.1 V, trk's rest level (0.108 V at tt, 0.096 V at ss_cold), which is what
they hold while a recorder idles on its baseline. The INL then reads 0.848%
at ss_hot (CI run of dcd0474). The cause is settling, not a static error.
With their held nodes at the baseline, the unselected followers invert as
the line rises to a high read level and load it, so the top reads are not
settled 110 ns after selection. The same deck read 990 ns after selection
gives 0.294% at ss_hot (one run outside CI). The readout's line source is
therefore the place to buy back INL margin.

Track-window memory
-------------------

A cell tracks for 1 ns of each ring turn, so what it samples keeps a share of
what it held one turn before. ``track_memory`` starts cell 0's held node at
one end of the range, lets it track trk at the other end for one 1 ns window
of q, and compares the held value with a start at the same end.

.. list-table:: Memory of the other end of the range after one window (schematic TIA, extracted array)
   :header-rows: 1

   * - Corner
     - trk at the bottom (mV)
     - trk at the top (mV)
     - Worst, share of the range
   * - tt
     - 0.13
     - 0.44
     - 0.17%
   * - ss_cold
     - 0.33
     - 1.18
     - 0.42%

At ss_cold the switch has about 0.06 V of overdrive at the top of the range,
so its time constant there is several times the bottom's, and a full-scale
step leaves 1.2 mV behind. The running ring of the review's run read
1.72 mV (0.63%). No row holds this figure. It adds to the channel's error on
fast signals, and the bootstrapped switch drive planned in the architecture
removes its cause.

Comparator offset
-----------------

The comparator's offset is the mean of its rising and falling trip points
less vth. ``trigger_mismatch`` finds both on slow ramps for each of the 20
fixed-seed mismatch samples at every corner (the row trigger_offset), and the
stage-by-stage budget below comes from ``offset_budget`` (``signoff sim
signoff/hansamp.toml offset_budget --corner tt``). That command sweeps the
comparator alone through its rising trip point, with the hysteresis held in
its trig-low state, and shifts one device at a time by one sigma of each of
the kit's mismatch draws: the threshold (3.9 mV um over the square root of
the area for NMOS, 2.2 mV um for PMOS), the mobility factor, 2 nm of length
and 4 nm of width. The kit draws the length and width shifts per device,
whatever its size. An rppd is shifted by its spread from a 40-seed run of one
resistor (1.26% at 0.5 by 4.5 um, 0.51% at 1 by 9 um, 0.34% at 1 by 28 um).
Each stage's share is the root sum of squares of its devices' shifts, both
sides of the pair counted.

.. list-table:: Offset budget, schematic comparator alone (mV rms)
   :header-rows: 1

   * - Stage
     - Before, tt
     - Before, ff_hot
     - Now, tt
     - Now, ss_cold
     - Now, ss_hot
     - Now, ff_hot
   * - level-shifting followers
     - 1.75
     - 1.76
     - 1.24
     - 1.24
     - 1.24
     - 1.24
   * - follower sinks
     - 0.89
     - 1.01
     - 0.63
     - 0.51
     - 0.57
     - 0.72
   * - stage 1 pair
     - 6.73
     - 8.25
     - 1.68
     - 1.89
     - 1.90
     - 1.66
   * - stage 1 bleed sinks
     - 
     - 
     - 1.25
     - 1.54
     - 1.28
     - 1.04
   * - stage 1 loads
     - 2.02
     - 1.97
     - 0.33
     - 0.36
     - 0.38
     - 0.32
   * - stage 2
     - 4.24
     - 5.47
     - 1.02
     - 1.04
     - 1.16
     - 1.19
   * - stage 3
     - 2.53
     - 3.51
     - 0.51
     - 0.46
     - 0.59
     - 0.71
   * - stage 4
     - 1.51
     - 2.25
     - 
     - 
     - 
     - 
   * - hysteresis stage and mirror
     - 1.85
     - 2.39
     - 0.73
     - 0.70
     - 0.89
     - 1.01
   * - output, bias and tails
     - 0.25
     - 0.31
     - 0.07
     - 0.07
     - 0.10
     - 0.10
   * - all
     - 9.13
     - 11.37
     - 2.88
     - 3.10
     - 3.12
     - 2.99

Before the redesign the first pair (8 um by 0.13 um) carried most of it. At
0.13 um the kit's 2 nm of length moved a device's current by as much as
3.7 mV of threshold, more than its threshold draw of 2.9 mV. The stages
behind it had a gain of 1.7 each, so stages 2 to 4 added as much again. The
plan's hand figure of about 5 mV had taken the length term at 1.8 mV for
the pair. The runs read more than the budget on the 20 samples that CI uses
(11.7 mV rms at tt against 9.1 mV), and 8.8 mV on 40 other seeds (101 to 140,
outside signoff), so those 20 samples happen to fall about 1.2 times wide of
the budget for either design. For the present comparator the budget is 2.9
to 3.1 mV over the corners, against 2.9 to 3.9 mV rms on those samples.

The redesign therefore moved the first pair to 32 um by 0.3 um, where the
length term falls to about 0.9 mV, and raised the first stage's gain to
about 3 with sinks that bleed two thirds of the pair's current, so that the
3.7 kOhm loads still sit near 0.19 V. Stage 2 bleeds half its current for a
gain near 2.5, and the fourth gain stage went. The level-shifting followers
are 40 um by 0.5 um at 100 uA. Longer followers match better, but in weak
inversion with the body at vss they keep their gate-to-bulk capacitance,
and 60 um by 1 um put 150 fF on tia_out.

.. list-table:: The comparator before and after, schematic
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - offset, 20 samples, rms at tt, ss_cold, ss_hot, ff_hot (mV)
     - 11.7, 8.7, 10.3, 14.2
     - 3.27, 2.89, 3.41, 3.92
   * - offset, worst of the 80 samples (mV)
     - 32.3 at ff_hot, where a further sample never fired
     - 7.78 at ff_hot
   * - delay at 10 mV past each sample's own trip point, worst (ns)
     - 0.89 at ss_hot
     - 1.11 at ss_hot
   * - delay through the TIA, nominal, tt and ss_hot (ns)
     - 0.732, 0.894
     - 0.898, 1.058
   * - hysteresis, nominal, tt (mV)
     - 1.8
     - 1.2
   * - input capacitance at tia_out, 100 to 500 MHz (fF)
     - 32 to 34
     - 59 to 64
   * - supply current at tt, with its 50 uA bias (mA)
     - 0.95
     - 1.18

The "before" and "now" figures come from ``signoff sim`` of
``trigger_mismatch`` on each comparator at all four corners (the earlier one
with 50 fF on tia_out in the bench's TIA table). The input capacitance is the imaginary part
of the input admittance at the rest level, in an ac run of the comparator
alone. The benches that stand in a capacitor for the comparator on tia_out
(``track_ac``, ``loop``, ``noise``, ``droop``, ``linearity``, ``pedestals``
and the model's array deck) now use 65 fF instead of 50 fF. In ``loop`` the
phase margin at ff_hot moved from 64.6 to 64.3 degrees, and a second
comparator, which the dual-threshold mode adds, would cost about one degree
more at the measured 0.017 degrees per fF.

The delay grew because the first pair's gates and drains are four times
larger and the bleed loads are slower. It keeps 0.09 ns under the limit at
ss_hot in the worst sample. The trigger_mismatch bench drives the comparator
from an exponential edge with the TIA's closed-loop time constant through
the peak of its output impedance, which reads 0.05 ns slower than the TIA
itself at ss_hot for this comparator.

Run time of the benches
-----------------------

CI had reached 347 CPU-minutes. Each bench below was given the cheapest
solver setting or step that keeps its figure within a tenth of its margin,
checked with ``signoff sim`` on one sample at tt and ss_cold, before and after,
with the earlier comparator. Times are user CPU seconds of one run on a
loaded machine, so they scatter by about a quarter; where a ratio is given,
the two decks ran side by side.

.. list-table:: Cuts and their check
   :header-rows: 1

   * - Bench
     - Change
     - Figure at tt, before and after
     - Figure at ss_cold, before and after
     - CPU s at tt, before and after
   * - pedestals (sample 1)
     - trapezoids with KLU; a low latch output of -44 nV no longer reads as
       a failed measure
     - 1.228, 1.227 mV
     - 1.235, 1.202 mV
     - 299, 237 (two samples)
   * - channel
     - trapezoids with KLU
     - 0.619, 0.637 mV
     - 0.609, 0.614 mV
     - ratio 0.60
   * - power
     - trapezoids with KLU
     - 6.505, 6.508 mW
     - 5.291, 5.291 mW
     - 248, 184; ratio 0.70 at ss_cold
   * - linearity
     - 1 ns largest step
     - 0.0674, 0.0660%
     - 0.6575, 0.6586%
     - 135, 58
   * - linearity
     - and the unused held nodes started at 0.1 V
     - 0.0674, 0.181%
     - 0.6575, 0.622%
     - 135, 42
   * - array_idle
     - 200 ns largest step
     - 0.0003, 0.0010 mV (line recovery)
     - 0.0001, 0.0052 mV
     - 121, 20
   * - trigger
     - 20 ps largest step; case b, the same stimulus as case a, dropped
     - 0.7322, 0.7316 ns
     - 0.8070, 0.8064 ns
     - 121, 39
   * - model, pulse run
     - KLU, gear kept
     - 0.531, 0.531%
     - 0.893, 0.893%
     - 176, 161 (the pulse deck alone)

Every cut holds its figure to a tenth of the margin except the defined start
of linearity's held nodes, which is a correction rather than a cut (see
Operating points). Trapezoids in the model's pulse run moved the peak error
from 0.531 to 0.144% at tt and from 0.893 to 0.668% at ss_cold, so that run
stays on gear; the pulse run's own integration error is therefore a few
tenths of a percent. KLU alone saves nothing in channel and power: the
trapezoids take the fewer timepoints (8828 to 6262 at tt in channel). The
strobes bench is unchanged (see Tolerance of the sampling-instant bench).
With these cuts and the new comparator bench, the whole CI took 242
CPU-minutes of user time and 35 minutes on 8 cores (CI run of dcd0474),
against 347 CPU-minutes and 69 minutes before.
