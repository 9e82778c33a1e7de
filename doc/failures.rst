Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from the schematic, at the corner named.

Kit models
----------

Wide single-finger devices
   A single-finger sg13_lv_pmos of 240 um carried 11 uA where 1.4 mA was
   expected, and a 24 um finger 59 uA instead of 150 uA. The model loses
   current in wide fingers (13% low at 20 um, 70% at 40 um). Every wide
   device is now split with ``ng`` so that no finger exceeds 10 um.

Mixed-signal benches
--------------------

Controller ports wider than 32 bits
   The controller's d_cosim instance never advanced: with one 45-bit input
   port the Icarus shim stalled. The co-simulation wrapper now has ports of
   at most 32 bits (control and ring in, status and select out).

Bit order of d_cosim vectors
   With descending port ranges the first node of a vector reached the most
   significant bit, and the controller saw its clock on the ring bits. The
   wrapper declares ascending ranges, so node n is bit n.

Operating point before the channel transient
   An ``op`` run to read the TIA rest level used up the one Icarus run, and
   the transient that followed had no controller. The channel deck now sets
   its threshold from tia_out filtered over 1 us, which equals the rest level
   at the operating point.

Readout run time
   A 50 ps step limit held through the 4.2 us readout gave about 85,000
   timepoints. The limit was removed; the clock edges still set the step
   while sampling.

TIA
---

RC filter on the load gate
   A 20 kOhm, 2 pF filter between the PMOS diode and the load gate let the
   load's Cgd drag the gate with tia_out: -15 degrees of loop phase at
   1 MHz and a slow pole-zero pair. The gate is now tied to the diode with a
   2 pF bypass to vdd, and ib_tia rose to 100 uA so that the mirror ratio is
   15.

Bandwidth at ss_hot
   176 to 179 MHz at full scale, with M1 at 140 um by 0.75 um (low gm/Id)
   and trk reaching 0.43 V, which left the switch little overdrive. M1 at
   200 um by 0.5 um lowers the input by 45 mV, and Cf fell from 250 to 55 fF:
   265 MHz.

Bandwidth at the drawn pitch
   With the array's wire estimates set for the drawn 7.5 um pitch the
   bandwidth at ss_hot was 265.6 MHz at full scale, against 275 MHz wanted
   before drawing: tia_out 340 MHz, trk 301 MHz, the cell 266 MHz. The 3 um
   switch at the top of the range set the last step. More M1 current (2 mA)
   raised the input level, and with it trk, for 216 MHz. A 1.5 mA follower
   lowered trk for 280 MHz but took the sink out of saturation (INL 0.92% at
   ss_hot, 2.8% at 2 mA). A 4 um by 0.15 um switch gave 284 MHz, but the
   kit's threshold falls with length and droop rose to 5.1 mV. A 3.5 um
   switch gave 274 MHz. The 4 um by 0.13 um switch gives 282.6 MHz on the
   estimates and 279.2 MHz with the extracted array.

Follower INL
   0.84 to 0.97% with the sink at W/L 400, in triode at trk 0.09 to 0.12 V;
   a 2 um channel made it worse. The sink is now 800 um by 0.5 um
   (W/L 1600): 0.28 to 0.40%.

Trigger
-------

NMOS input pair
   At ss_cold and a Vgs near 0.4 V an NMOS pair gives only 1.5 uA/um at the
   rest level. Both inputs now pass matched NMOS followers onto a PMOS pair.

Slow latch
   A cross-coupled NMOS latch with a PMOS-mirror converter took 0.45 ns at
   ss_hot with a 50 mV input. It was replaced by a mirror stage with
   output-steered hysteresis.

Offset from a skewed inverter
   An inverter sized to switch low on the mirror output put -9 mV of offset
   at the input, so the comparator fired before the threshold and the delay
   read short. A matched copy stage now drives the output inverter; the
   offset is -0.3 to +1.1 mV without mismatch.

Follower settling
   With 20 uA followers the case from rest to 150 mV above it took 175 ps
   to settle its last 10 mV. They now run at 50 uA.

Offset under mismatch
   On the kit's 20 fixed-seed mismatch samples the comparator's input offset
   was 8.7 to 14.2 mV rms over the corners (``trigger_mismatch``), so a
   threshold 20 mV above rest was missed by up to 32 mV, and at ff_hot one
   sample never fired. The first pair was
   8 um by 0.13 um, and the kit draws an absolute 2 nm of length mismatch on
   every device, which at 0.13 um moved a device's current by as much as
   3.7 mV of threshold, more than its threshold mismatch. With a stage gain
   of 1.7, stages 2 to 4 added as much again. The first pair is now 32 um by
   0.3 um, the first two stages bleed part of their current into matched
   sinks so that their loads give a gain of 3 and 2.5, and one gain stage
   went. On the same samples the offset is 2.9 to 3.9 mV rms over the
   corners and 7.8 mV at worst (see the design notes for the budget).

Larger pair alone
   A 24 um by 0.4 um first pair on 1 um wide loads, with the stages behind it
   unchanged, cut the offset only to 8.5 mV rms at tt and slowed the
   trigger to 1.14 ns at ss_hot. The pair's gain stayed near 1.7 because a
   PMOS pair at 75 uA sits in strong inversion, so stage 2 still gave
   4.5 mV. Bleed sinks, which let the loads carry a third of the current,
   raised the first stage's gain instead.

Input capacitance of long followers
   Level-shifting followers of 60 um by 1 um matched well (0.6 mV a device)
   but put 150 fF on tia_out against 32 fF before, because a follower in
   weak inversion with its body at vss keeps most of its gate-to-bulk
   capacitance. They are now 40 um by 0.5 um at 100 uA, 59 to 64 fF.

Array
-----

Readout compression at ss_cold
   INL was 7.3% at ss_cold (0.18% at tt). The 2 um by 0.3 um cell follower
   needed 0.66 V of Vsg at 20 uA, so the top read ran into the line source
   near vdd. The follower is now 10 um by 0.3 um (0.54 V at ss_cold): 0.49%.

Droop from follower gate current
   Droop was 8.7 mV at ff_hot. The line idled at vdd, and the follower's gate
   at the bottom of the range drew 221 pA by tunnelling, three times the
   switch's leakage. A reference follower with its gate on vss now holds the
   idle line near 0.4 V, selected by a NOR of the 32 read selects: 2.7 mV.

Line settling from idle
   With a 60 um reference follower the unselected followers, wells and
   reference added about 1 pF to the 2 pF line, and a read from idle to the
   top settled 3 mV short at 110 ns (0.88% INL at ss_cold). A 20 um
   reference raised the idle level and cut its load: 0.49%.

Line source out of saturation
   The 20 um by 1 um line source compressed the top read; it is now 80 um by
   2 um in 10 um fingers.

Floating follower drain
   An unselected follower's drain floated at the top of the range and coupled
   into the held node through the gate overlap, so a read depended on the
   time since the last one. A small PMOS ties the drain to the line while
   the cell is not selected.

Clock generator and ring
------------------------

Operating point of the latch loops
   gmin and source stepping failed on the latch loops, and at ss_cold the
   solution went to NaN. Every latch's internal node now has a ``.nodeset``
   in the benches.

Wide phase pulses
   The first delay lines (0.5 and 0.25 um) made 400 ps phase pulses. At
   ss_cold the synchroniser's enable then changed under the next phase gate,
   and hold came 19 ps late. A three-inverter delay line and synchroniser
   latches clocked by ck_p and ck_n fixed it.

Synchroniser keeper
   A clocked keeper left a floating stack node while the latch was
   transparent, and the operating point failed at ss_cold. An always-on
   keeper of 0.2 um by 1 um, weak enough to be overwritten at ss_cold,
   replaced it.

Hold against the grid across corners
   The hold-timed instant landed 11.5 ps early at ss_cold and 6.7 ps late at
   ff_hot (``clkring``), because a strobe's load is mostly wire while
   hold_b's is mostly cell gates. With the drawn rail estimated at 170 fF the
   hold edge came 33 to 41 ps late; with the extracted rail (68 fF) and the
   replica at eight times the ring latch it came 18 ps early at ss_cold and
   3.5 ps late at ff_hot. Scaling the replica to 12 or 16 moved both corners
   together and left the 22 ps between them. Stage timing showed two causes.
   The ring's output stage was relatively slower at ss_cold, and once the hold
   gates had grown, the 0.5 um stop inverter let the hold clock come 51 ps
   after its phase. The ring's output stages doubled, the hold latch became
   ten times the ring latch with a 20 um NOR, the stop inverters grew to
   2 um and 4 um, and a 28 um NOR PMOS set the level: -3.0 ps at ss_cold,
   0.0 at tt, -0.2 at ss_hot and +3.3 at ff_hot, on the extracted array.

Phase edges apart under mismatch
   With the 4 um switch and the extracted array, the worst of six mismatch
   samples at ss_cold reached 10.0 ps. Splitting each sample's 32 running
   instants into odd and even cells showed the two groups up to 12 ps apart,
   the ph1 and ph2 paths' own mismatch, 4.5 ps rms of it in the 1 um and 2 um
   receivers. The receivers grew to 4 um and 8 um NMOS, the phase and hold
   gates and the first two driver stages doubled, and the worst of the same
   six samples fell to 7.2 ps.

Whole channel
-------------

Operating point at ss_cold
   The whole channel's operating point failed at ss_cold (gmin and source
   stepping, then the transient operating point, went to NaN), while every
   block's own bench converged. With reltol at 1e-3 instead of 1e-4 it
   converges; the channel and power benches set it, as the strobes bench
   already did for run time.

XSPICE and trtol
   ngspice tightens trtol from 7 to 1 wherever an XSPICE device is present.
   The channel bench then took 29,808 timepoints for 120 ns; with trtol kept
   at 7 (``set xtrtol=7``) it took 15,389, and hold fell at the same instant
   to 1 ps.

Array layout
------------

Held plates side by side in TopMetal1
   With the capacitor's top plate on held, the TopMetal1 plates of
   neighbouring columns stood 1.7 um apart and coupled 1.1 fF (extracted),
   0.6% of a held node. Neighbours in the folded order sample up to 15.5 ns
   apart, so a cell that tracks on after its neighbour has sampled would move
   that sample by up to about 2 mV on a 0.3 V pulse. The bottom plate now
   carries held. It is boxed in by vss: Metal5 shields between the columns,
   Metal5 bars above and below, and a TopMetal1 sheet over the row. Held
   keeps no neighbour coupling in the extraction.

Shield gap on the held plate
   The first shielded plate (5.6 um by 17.15 um) stood 0.24 um from its
   shields and carried 19.5 fF of wiring. A 5.0 um by 19.21 um plate leaves
   0.54 um and carries 16.2 fF, for 2 um more column height.

trk beside the detector rail
   trk first ran in Metal3 0.3 um from the any-select node (none) for the
   whole row, which put 38 fF of trk's 148 fF on none. trk now runs over the
   PMOS row, 3 um from none: 119 fF in all, 4.4 fF of it to none.

Droop and pedestal benches
--------------------------

Idle line at reltol 1e-3
   At reltol 1e-3 the droop bench read the idle line 1.4 mV apart at the
   two readout instants (ff_hot), against 0.2 mV at 1e-4, and a held node
   follows the line by up to a fifth of any step. Both droop benches keep
   reltol at 1e-4.

Consistency check that hid a fault
   The droop bench first checked that cell 0's own read differed from the
   other cells' reads. Under the planted switch fault cell 0 leaks to the
   other end, so the check stopped the run with an error, which is no
   catch. The bench now checks that the other cells' reads differ between
   the two cases and that cell 0 held its end just after sampling, neither
   of which depends on droop.

Pedestals from the operating point
   At the operating point every cell is in hold, and its held node settles
   near 0.54 V. The first sampling of all 32 cells then pulled the idle
   line 20 mV down, and every held node followed its recovery, so the
   record showed 0.9 mV of spread and 3.5 mV of range at tt without
   mismatch. The held nodes now start at the input's level (``.ic``), as
   after earlier ring turns, and the bench fails if the idle line dips by
   more than 5 mV while the ring samples: 0.3 mV of spread without
   mismatch.

Record stopped before a whole turn
   Stopped 30 steps after reset, the record held cell 0's starting value,
   because cell 0 tracks from reset only until the first step: it read
   15 mV above the rest. The ring now takes 35 steps, so cells 0 and 1
   sample again after a whole turn.

Schematic-only fault on a drawn cell
   Once every configuration simulated the array from its layout, the
   planted switch fault, which patched only the cell netlist, no longer
   reached any run: droop read 3.07 mV with and without it. The patch now
   draws the same slip (the PMOS switch gate joined in poly to the NMOS
   switch gate, on track) and sits in the array's configuration, where it
   passes DRC and LVS and raises droop to 197 mV at ff_hot.

Two layout builds side by side
   In CI the two planted layout faults were built at the same time, and one
   build stopped in the kit's PCell library: it writes its preprocessed
   modules to the temporary folder under fixed names and deletes them after
   import, so the other build had deleted the file first. ``make gds`` now
   gives each copy of the project its own temporary folder (build/tmp).

Ring start inside the running window
   In CI the worst of 20 samples at tt read 9.10 ps, against 6.2 ps at the
   slow corners. In samples 3 and 7 one cell alone, cell 1, lay 38 and 48 ps
   off the grid. The strobes bench took each cell's first turn-off after
   3.3 ns, and at tt the ring starts near 2.9 ns, so cell 1's instant was the
   ring's first turn-off after the start, before the ring had settled. Even
   without mismatch it came 27 ps early, which alone made the 4.8 ps of the
   nominal run. A record never holds such an edge, because the controller
   keeps its trigger cleared for five 250 MHz clocks after arming.

   The running window now starts at 4.3 ns. At every corner it takes the
   turn-offs of the clock edges from 4 ns to 19.5 ns (the first one lands at
   4.33 ns at ff_hot and at 4.69 ns at ss_cold). The first stop moved 0.5 ns
   later and replaces a phase 1 edge, so one running edge lies between the
   window and the stop, and the second stop replaces a phase 2 edge. Run is
   now low for one clock period between the stops instead of two, and the
   ring runs 2.5 ns before the second stop, as before. The bench ends at
   25.2 ns instead of 26 ns, 0.28 ns after the second strobe check at
   ss_cold, and it also fails if a running instant comes after the first
   stop.

   .. list-table:: Grid figure, worst of the three grids (ps rms)
      :header-rows: 1

      * - Run
        - 3.3 ns window
        - 4.3 ns window
      * - tt, no mismatch
        - 4.86
        - 0.34
      * - tt, sample 3
        - 7.32
        - 2.78
      * - tt, sample 7
        - 9.10
        - 2.67
      * - tt, worst of samples 1 to 8
        - 9.10 (sample 7)
        - 3.83 (sample 5)
      * - ss_cold, no mismatch
        - 1.27
        - 1.26
      * - ss_hot, no mismatch
        - 1.30
        - 1.21
      * - ff_hot, no mismatch
        - 0.65
        - 0.73

   The figures come from ``signoff sim signoff/hansamp.toml strobes`` with
   ``--corner tt --samples 0``, ``--corner tt --samples 8 -j 2`` and
   ``--corner ss_cold,ff_hot,ss_hot --samples 0``, on the extracted array,
   each with the deck before and after the change. Samples 9 to 20 and the
   other corners under mismatch have not been run with the new window.

   At tt the run takes 2,201 timepoints instead of 2,270 (3% fewer), and at
   ss_cold 1,785 instead of 1,840, counted by ngspice's rusage on the decks
   that signoff wrote. A run with both stops moved a whole
   nanosecond later, ending at 27 ns, took 2,357 at tt. The tran settings
   give no further saving. Once the clocks start, the truncation error keeps
   the step below 34 ps, under the 50 ps maximum, so a 100 ps output step
   (which also raises the maximum step to 100 ps) took 2,275 timepoints and
   moved the figures by 0.005 ps. The bench saves only the vectors that its
   measures read.

Crossed corners
---------------

trk coupled into every held node
   At the crossed corners the first droop bench (held node read at 21 ns, trk
   moved to the other end of the range at 31 ns) read 6.09 mV at ff_low_hot
   and 5.65 mV at ff_wcs_hot, and 5.87 mV at ff_hot when run outside CI.
   About 2.8 mV of each was a step as trk moved, cold as well as hot (2.9 mV
   at ff_high_cold), and 0.0 mV with the array's schematic. The extraction
   puts 2.07 fF between trk and every held node, 1.2% of the node. The step
   goes back when trk does, so at a read it is a gain error of about 1.2% and
   not droop. The readout droop bench compares the held node only after trk
   has returned, and reads 3.35 mV at ff_low_hot.

Model
-----

Two-pole front end against a pulse
   The first model fitted a two-pole filter to the AC transfer from the
   sensor current to trk at 0.15 mA. Against a short transistor run of the
   0.3 mA pulse at tt (model bench, ``signoff sim``), its recorded peak read
   204.2 mV against 195.3 mV, an error of 4.97%. The sampled values and the
   readout agreed to within 0.3% of the swing, and trk itself was 6 mV high
   at the peak, with or without the ring's cells connecting to it. The AC
   transfer falls by about 7% between 10 and 100 MHz, a low-frequency
   doublet near 56 and 64 MHz that the two-pole fit put into its gain. The
   model now carries the doublet, the two poles and a third real pole near
   1.4 GHz, fitted together with each point weighted by its own magnitude,
   and the peak error at tt is 0.53%.

Switch pole and first turn at the slow corners
   With the doublet in place the peak error read 0.53% at tt, 2.42% at
   ss_cold and 1.89% at ss_hot (model bench, ``signoff sim``). At ss_cold
   the transistors' held values lay 10 mV further below trk on the pulse's
   edge than the model's, because the switch's time constant grows from 47
   to 199 ps over the range there, and the model had one value, fitted at
   mid-range. The held nodes also started from the operating point near
   0.5 V, and a cell's first 1 ns of tracking at ss_cold kept about 8 mV of
   that start. The model's switch pole now follows the trk level (its pole
   at 17 levels, ln tau quadratic in trk), and the agreement run starts
   every held node at trk's rest level, as after earlier ring turns. The
   error then read 1.77% at ss_cold and 2.54% at ss_hot.

Front end fitted at one level
   At ss_hot the model's trk rose 2.9 mV above the transistors' at the peak
   sample. Without the ring's cells connecting to trk the transistors' peak
   was 0.3106 V and the model's 0.3128 V: the small-signal fit at 0.15 mA
   overstates a pulse from 0 to 0.3 mA, whose poles move from 368 to
   345 MHz and whose q falls from 0.85 to 0.80 across it. A fit of f0, q
   and the third pole to a 0.3 mA step overshot the other way (2.9 mV low).
   The front end is now one linear fit to the AC responses at 0.05, 0.175
   and 0.3 mA together, which puts that peak within 0.2 mV.

A DC sweep that skipped ahead
   The static fit of that first run left a 32 mV residual: one point of the
   DC sweep (0.09 mA) took the solution of 0.13 mA. Thirty cells of the
   sweep's array were holding, with their held nodes defined by leakage
   alone, so every cell was made to track during the sweep. At ss_cold the
   sweep then did the same at 0.21 mA, again with the solution four steps
   on. The transfer is now taken from one operating point a current, 17 of
   them, and the bench stops if a point lies more than 1 mV off its fit.

Tone records cut short
   The first SNDR figure at tt read 40.6 dB, with every sample within about
   0.4 mV rms of the fitted sine except the hold-timed one (3.5 mV rms). The
   tone's points ended 1 ns after run fell, and hold comes about 1.8 ns
   after it, so that cell sampled a held current. The tone now runs 5 ns past
   the stop, and SNDR at tt reads 48.4 dB.

Tone records read in the wrong order
   The tone run read every record's cells in the order of their index, so
   each sample drooped for a time that had nothing to do with its place in
   the record, and its stops, 0.7 ns apart modulo a ring turn, left cells
   1, 4 and 31 never a stop cell. The records are now read oldest first, as
   the controller reads them (a first pass finds each stop cell), and each
   stops one phase edge later than the one before, which takes all 32
   cells as stop cell. With the fitted parameters of the last model runs,
   SNDR moved from 47.4 to 46.9 dB at tt and from 41.5 to 41.2 dB at
   ss_cold (the model alone, outside signoff).


Agreement at one pulse arrival
   The model bench compared the recorded peak for one pulse arrival
   (9.3 ns). With the pulse moved in 125 ps steps and the stop fixed, the
   error read 1.80, 2.10, 2.36 and 1.49% at ss_hot (model bench,
   ``signoff sim``, schematic blocks with the extracted array), with the
   model above the transistors each time. The bench now takes the worst of
   the four arrivals. The held values showed that the line matched (1.03
   from held node to line in both) and the held values did not. The model
   folded one pedestal into the read offset, sampled at the strobe
   instant, and left a held value where it was taken, so its peak rose over
   the baseline by the pedestal's change with level and by trk's coupling
   into the held node as trk returned to rest (about 2.3 mV, 1.2%, on the
   peak cell).

Switch terms without trk's dip
   A sine on trk through 50 Ohm, then through the front end, gave the
   switch's pedestal (9.8 mV at mid-range, falling by 11.7 mV/V at ss_hot)
   and its opening 29 ps before the strobe instant. The array run gave
   trk's coupling into a held node (1.04%) and the line as a quadratic in
   the held node. With these in the model the error grew to 2.66% at ss_hot
   (9.3 ns). Run on the transistors' own trk, the model's cell predicted
   their held values within 0.4 mV; run on its own trk, it sampled the
   peak 1.1 to 1.6 mV high. Every cell that closes while holding the
   baseline draws trk down by 6 to 8 mV while the pulse is high, and the
   model's trk had no such dip.

Dip of trk fitted with a free level
   The model now draws trk down by the charging current of each cell that
   closes away from it, through the follower's own pole, fitted where the
   sampling run holds the front end still and every closing cell holds the
   rest level. With the level before the dips free in that fit, a long
   time constant (285 to 432 ps) filled the gaps between dips and lifted
   the level by 3.6 to 4.0 mV instead. The model's trk then sagged 5 to
   10 mV below the transistors' on the pulse's falling side, and the error
   was 1.92% at tt (9.675 ns), 1.32% at ff_hot, 0.85% at ss_cold and 0.58%
   at ss_hot. The level is now trk's before the first closing, and the fit
   gives 8 to 10 ps and 90 to 110 ps at every corner. The sine also spans
   the whole range, because the record's baseline sits at its bottom. The
   worst of the four arrivals then reads 1.30% at tt, 1.74% at ss_cold,
   1.70% at ss_hot and 1.50% at ff_hot (model bench, ``signoff sim``), and
   moves by 0.2 to 0.9 points with the arrival. What is left is a level
   error: the baseline cell reads 1.5 to 1.7 mV low at every corner (the
   follower's quadratic lies 0.25 to 0.37 mV off at zero current, and at
   ss_hot the fitted pedestal lies 0.4 mV off there), and at ss_hot the
   cells around the peak read 0.4 to 1.7 mV high, about half of it in the
   line's settling after the read before.

SNDR once trk's dip and coupling are in the model
   With the switch terms, trk's dip and trk's coupling, the model's SNDR
   fell from 46.9 to 38.1 dB at tt, 41.2 to 37.1 dB at ss_cold, 41.8 to
   36.8 dB at ss_hot and 42.7 to 36.1 dB at ff_hot (CI run of 0a342cf). At
   ss_hot trk's coupling alone takes the model from 41.8 to 37.4 dB, and the
   other terms together take 0.6 dB more (the model alone, with the
   parameters of a model bench run at ss_hot). The SNDR's records hold the
   tone's current from the stop through the readout, so the coupling moves
   each record's samples by about 1% of a trk level that differs from
   record to record. The coupling is the extracted 2.07 fF between trk and
   each held node, and model_agreement needs it in the model. One record of
   the tone reads 41.3 dB on the transistors and 43.4 dB in the model at
   ss_hot, with the reads 2.1 mV rms apart (``tone_record`` by ``signoff
   sim``, outside CI). In its first run the bench started the transistors'
   held nodes at trk's rest and the model's cells at the tone's mid-level,
   which put 4.5 mV between the first reads, and both now start at trk for
   the tone's first current.
