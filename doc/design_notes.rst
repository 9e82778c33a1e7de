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
about 1 fF of overlap) and the line only through an unselected follower's
gate, so their level does not bear on any figure that these benches print.
