Crossed corners
===============

The specification's four corners pair slow transistors with the low supply
and the kit's worst-case (wcs) resistors and capacitors, and fast transistors
with the high supply and best-case (bcs) passives: tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C), ss_hot (1.08 V, 70 C) and ff_hot (1.32 V, 70 C). Those pairings
set most figures at their worst, but several blocks set a PMOS device against
an NMOS one: the complementary sampling switch, the TIA's NMOS gain device on
its PMOS load, each cell's PMOS follower with its NMOS read switch, and the
comparator's PMOS pairs behind NMOS level shifters. Bandwidth, phase margin,
kT/C, droop and the comparator's stage gain also depend on the rppd and
cap_cmim devices as much as on the transistors. Each block's shortest bench
is therefore run once more at the crossings that the specification's ranges
of 1.08 to 1.32 V and 0 to 70 C allow. These runs are not part of CI.

Crossings
---------

==============  =======  ======  ====  =======================
Crossing        Devices  Supply  Temp  Resistors and capacitors
==============  =======  ======  ====  =======================
ff_low_hot      ff       1.08 V  70 C  bcs
ff_high_cold    ff       1.32 V  0 C   bcs
ss_high_hot     ss       1.32 V  70 C  wcs
sf_low_cold     sf       1.08 V  0 C   typical
sf_high_hot     sf       1.32 V  70 C  typical
fs_low_cold     fs       1.08 V  0 C   typical
fs_high_hot     fs       1.32 V  70 C  typical
ss_bcs_cold     ss       1.08 V  0 C   bcs
ss_bcs_hot      ss       1.08 V  70 C  bcs
ff_wcs_cold     ff       1.32 V  0 C   wcs
ff_wcs_hot      ff       1.32 V  70 C  wcs
==============  =======  ======  ====  =======================

In sf the NMOS devices are slow and the PMOS devices fast, and in fs the
reverse. The first three crossings keep the passives that go with their
devices at the specification's corners, and the last four set the passives
against the devices.

Benches and rows
----------------

The crossings run the block benches track_ac, linearity, noise, droop,
strobes, trigger, loop and array_idle. The whole-channel benches (channel and
power) are left out. Every row keeps the limit of the locked limits, with
these differences:

- noise and stability are judged at the crossing's own temperature, where
  the specification states noise at 70 C and stability at 0 and 70 C;
- droop is judged at every crossing, where the specification states it at
  the fast corner at 70 C;
- sample_timing comes from one run without mismatch, in place of 20
  mismatch samples, so it shows only the systematic part of the grid error;
- droop is declared as printed in mV, because at the cold crossings it falls
  to about 0.1 mV and signoff's unit check would take that for a missing
  prefix.

Running
-------

::

   make crossed                                   # the crossings only
   make crossed CROSSINGS=ff_low_hot,ss_bcs_hot   # some crossings again
   make corners                                   # signoff/ in full, then the crossings
   signoff sim corners/crossed.toml droop --corner ff_low_hot

``make crossed`` draws the array, writes ``corners/crossed.toml`` again from
``signoff/hansamp.toml`` and the limits that it includes
(``scripts/crossed_config.py``), validates it, and runs one ``signoff sim`` of
every bench per crossing, each in its own folder under ``build/corners``
(``CROSSED_OUT``), two at a time (``CROSSED_JOBS``). The configuration
therefore follows the project's cells, layout keys, benches and simulator
settings; commit it when it changes. It cannot include the locked limits,
because included files add up and none can override another, so it would
bring the four corners, noise at 70 C only and sample_timing under
mismatch. ``scripts/corners_table.py`` then prints the table below from each
run's ``spec/table.md``, with signoff's own status, and fails on any miss or
missing figure. ``make corners`` first runs ``signoff run`` on every
configuration in ``signoff/``, as CI does, which takes about 25 minutes on 8
cores.

``signoff validate`` accepts the configuration, and ``signoff lock`` does not
see it, because it compares only the locked files. ``signoff run
corners/crossed.toml`` would also work: its lock check passes with a note
that the configuration includes no locked limits, so its limits are its own.
CI runs only the configurations in ``signoff/``.

Results
-------

Every figure meets the specification's limit at every crossing. The
smallest margins are the bandwidth at ss_bcs_hot (353.5 MHz), the trigger
delay at ss_bcs_hot (0.982 ns) and the phase margin at ff_high_cold
(64.6 degrees). Droop is largest at ff_low_hot (3.35 mV).

.. list-table:: Crossed corners, schematic blocks with the extracted array
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz, min 250)
     - INL (%, max 1)
     - Noise (mV, max 0.6)
     - Droop (mV, max 5)
     - Grid, no mismatch (ps, max 10)
     - Trigger delay (ns, max 1.2)
     - Phase margin (deg, min 60)
     - Idle shift (mV, max 1)
     - Line recovery (mV, max 1)
   * - ff_low_hot
     - 381.3
     - 0.169
     - 0.312
     - 3.35
     - 3.65
     - 0.782
     - 67.3
     - 0.0034
     - 0.0002
   * - ff_high_cold
     - 465.2
     - 0.096
     - 0.292
     - 1.79
     - 0.46
     - 0.640
     - 64.6
     - 0.0014
     - 0.0002
   * - ss_high_hot
     - 361.9
     - 0.087
     - 0.299
     - 0.48
     - 7.04
     - 0.767
     - 65.6
     - 0.0009
     - 0.0050
   * - sf_low_cold
     - 364.0
     - 0.156
     - 0.265
     - 1.09
     - 1.57
     - 0.772
     - 66.8
     - 0.0005
     - 0.0001
   * - sf_high_hot
     - 386.8
     - 0.113
     - 0.309
     - 1.60
     - 0.84
     - 0.731
     - 65.5
     - 0.0022
     - 0.0032
   * - fs_low_cold
     - 385.2
     - 0.107
     - 0.280
     - 0.44
     - 0.98
     - 0.761
     - 67.1
     - 0.0002
     - 0.0002
   * - fs_high_hot
     - 389.8
     - 0.139
     - 0.309
     - 1.27
     - 0.64
     - 0.734
     - 65.1
     - 0.0020
     - 0.0044
   * - ss_bcs_cold
     - 392.9
     - 0.322
     - 0.284
     - 0.24
     - 1.06
     - 0.865
     - 65.2
     - 0.0001
     - 0.0001
   * - ss_bcs_hot
     - 353.5
     - 0.221
     - 0.303
     - 0.41
     - 1.23
     - 0.982
     - 65.9
     - 0.0010
     - 0.0006
   * - ff_wcs_cold
     - 411.0
     - 0.160
     - 0.281
     - 2.00
     - 0.46
     - 0.631
     - 65.8
     - 0.0009
     - 0.0002
   * - ff_wcs_hot
     - 367.9
     - 0.188
     - 0.320
     - 2.95
     - 0.65
     - 0.686
     - 66.1
     - 0.0031
     - 0.0027

The table comes from ``make crossed`` (``scripts/run_crossed.py``, two runs
at a time), started on 2026-12-20 at 06:21 on the same blocks as that day's CI
run, with the array extracted from its layout. The droop column
comes from a rerun of the droop bench at every crossing at 07:51
(``signoff sim corners/crossed.toml droop``), after the bench gained its
readout case. A first pass with the earlier idle-only droop bench read 6.09 mV
at ff_low_hot and 5.65 mV at ff_wcs_hot; with the readout bench those cases
read 3.35 mV and 2.95 mV. A third pass on commit f090cf3 repeated the
figures of ff_low_hot, ff_high_cold, ss_high_hot and sf_low_cold exactly;
the rest of it was not finished.

The grid column is one run without mismatch, made with the strobes bench's
earlier running window from 3.3 ns. At ss_high_hot it reads 7.04 ps, against
about 1 ps at the other crossings. That window took cell 1's instant from
the ring's first turn after reset at the faster crossings, as at tt in CI
(see the design failure "Ring start inside the running window"), so this
figure overstates the running ring. In that run cell 1 alone lies 38.4 ps
off the grid. The window now starts at 4.3 ns; the crossings have not been
run again with it.
