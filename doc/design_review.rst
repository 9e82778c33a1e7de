Design review
=============

The plan was reviewed before design by reviewers who saw only the
specification and the plan, and who worked concrete cases through it by hand.
A second reading of the plan added cases C1 to C4. The table keeps each
finding that held, with the test or run that now covers it. A run named here
is a bench in ``benches/`` run through ``signoff``; the figures it gives are
in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A PMOS read switch in the follower's source clamped the line near
       0.7 V at ss_cold for a low sample, 25 to 50% INL.
     - inl, function
     - The read switch is an NMOS in the follower's drain, and every follower
       source sits on the line. While no cell is selected, a reference
       follower with its gate on vss holds the line at a fixed idle level
       (0.44 V at tt), not at vdd, which also cuts the followers' gate
       current (see failures).
     - ``linearity`` (inl) at every corner; ``channel`` (function_typ,
       function).
   * - R2
     - A bare 1 kOhm rppd left the TIA loop 42 to 47 degrees of phase margin.
     - stability
     - A cap_cmim of about 55 fF across the rppd, and M1 at 0.5 um.
     - ``loop`` (stability) at 0 and 70 C at every corner.
   * - R3
     - No switch width met both bandwidth and droop on the review's
       off-current figure.
     - droop, bandwidth
     - The 3 um switch comes from ``devices``: 8.2 kOhm for a 1 um pair at
       ss_cold and 0.41 V, 12 to 22 pA of off-current per um at ff_hot.
       The switch closes. The cell follower's gate current closed only once
       the idle line left vdd (see failures).
     - ``devices``; ``track_ac`` (bandwidth) at every corner; ``droop`` at
       ff_hot.
   * - R4
     - An NMOS input pair at the 0.50 V rest level has no headroom at
       ss_cold.
     - trigger_delay
     - Matched NMOS followers shift both inputs down onto a PMOS pair.
     - ``trigger`` (trigger_delay) at every corner.
   * - R5
     - The stop came after the leading edge had been overwritten, and the
       hold-timed cell sampled 40 to 70 ps early.
     - function
     - One catch flop and one 250 MHz flop before run falls; hold passes a
       replica of the latch and gate delay; the newer stop cell is left out
       of the record. The channel bench gives no figure unless the record
       holds the crossing and the peak, and places the pulse just after a
       250 MHz edge, the phase with the least baseline.
     - ``channel`` (function_typ); ``clkring`` (hold against a running clock).
   * - R6
     - A record error taken against trk counted the switch's own tracking
       lag, 10 to 15 mV.
     - function
     - The reference is each cell's own capacitor 0.25 ns after its switch
       opens.
     - ``scripts/record_error.py`` and its tests.
   * - R7
     - Held values depended on the time since the last readout.
     - function
     - Fixed with R1.
     - ``array_idle``, the project's own row idle_shift: one value read
       after 1 us and after 100 us of idle.
   * - R8
     - With 8 ps of random mismatch the worst of 20 samples broke 10 ps.
     - sample_timing
     - Random latch and drive mismatch kept to 5 ps at the slow corners.
     - ``strobes`` (sample_timing), 20 mismatch samples at every corner.
   * - R9
     - The whole-channel run kept every node busy through the 4.2 us
       readout.
     - CI time
     - The 1 GHz source stops 20 ns after hold (the deck fails if it stops
       sooner), and the controller's clocks run in the event domain.
     - ``channel``; every bench's run time is recorded in the README.
   * - C1
     - A trigger soon after arming, or during readout, stopped a record
       partly filled with an older event.
     - function
     - The catch flop is held cleared until run has been high for five
       250 MHz clocks, and again from the stop until the next arming.
     - ``controller`` (logic_bench): the tests "triggers soon after arming"
       (triggers while arming, while the ring refills and as the catch
       opens), the readout-time and recovery-time triggers of every
       "sweep" record, and "record after the resets".
   * - C2
     - Re-arming right after readout sampled cells while the line was still
       rising.
     - function
     - The controller waits two read-clock edges after the last cell is
       deselected before it returns to idle.
     - ``controller`` (logic_bench): the test "re-armed at the end of a
       readout, earliest trigger", and the same spacing and line check on
       every re-armed "sweep" record; ``array_idle``, the project's own row
       line_recovery (the line against its idle level one read-clock period
       after deselection).
   * - C3
     - The grid figure left out the hold-timed sample.
     - sample_timing
     - ``strobes`` also takes the 31 instants of stopped records, for a stop
       on ph1 and on ph2, and reports the worst of the three.
     - ``strobes`` (sample_timing).
   * - C4
     - Trigger delay was measured only near rest, where the first stage is
       not limited.
     - trigger_delay
     - ``trigger`` also steps from rest to 10 mV above thresholds 20 and
       150 mV above rest, and reports the worst case.
     - ``trigger`` (trigger_delay).

Review of the landed channel
----------------------------

The landed channel was read again as a design review, with short runs
outside CI, and one reviewer checked the budgets against the drawn array by
reading. The findings below changed the design as stated. Every figure in
this table comes from the extracted array unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R10
     - The droop bench never moved the line. During a readout a held node
       at the bottom of the range drifted 1.1 to 1.7 mV more than the row
       counted.
     - droop
     - The droop figure is the worse of the idle case and a readout case.
       The other 31 cells hold the other end of the range and are read at
       8 MHz, and the held node is compared at the idle line level 5 ns
       before the first selection and one read period after the last
       (4.125 us apart). At ff_hot the idle case at the bottom of the range
       now dominates (3.07 mV, readout 2.79 mV).
     - ``droop`` (row droop) in the models configuration; ``droop`` of the
       array's own configuration (3.05 mV), with trk through 57 Ohm.
   * - R11
     - Drawn, hold_b carries its rail and 34 cell gates, and the
       hold-timed instant moved by tens of picoseconds.
     - sample_timing
     - The hold latch is ten times the ring latch with a 20 um NOR, fed to
       the middle of the drawn rail. The hold-timed instant lands within
       3.3 ps of the grid at every corner. Mismatch of the ph1 and ph2 paths
       (up to 12 ps between odd and even cells) was cut by larger receivers
       and phase gates. The worst of 20 samples is 6.2 ps at ss_cold and
       ss_hot.
     - ``clkring`` (hold error); ``strobes`` (row sample_timing).
   * - R12
     - With the drawn pitch the bandwidth fell to 265.6 MHz at ss_hot.
     - bandwidth
     - The sampling switch is 4 um. Bandwidth is 282.6 MHz at ss_hot on
       the drawn-pitch estimates and 279.2 MHz extracted.
     - ``track_ac`` (row bandwidth).
   * - R13
     - A ring in a line would close with one strobe across 31 pitches.
     - sample_timing
     - The columns are drawn in folded order, so every strobe of the ring
       beneath spans at most two pitches, and the ring's strobe estimate
       stays at 12 fF.
     - ``strobes`` (row sample_timing).
   * - R14
     - LVS compares each capacitor's area and perimeter and counts every
       device.
     - bandwidth, droop
     - The schematic carries the drawn 5.0 um by 19.21 um capacitor, the
       two dummy columns and every device of the periphery. Cell 0's held
       node is labelled x0_held in the top cell.
     - lvs of the array's configuration.
   * - R15
     - Magic extracts no n-well capacitance, and the followers' wells sit
       on the line.
     - inl
     - 250 fF on the line, from the drawn well (765 um2, 541 um of edge)
       and the kit's n-well diode at 0.6 V, stands outside the drawn array
       in every bench that loads the line and in hansamp_channel.
     - ``linearity``; ``array_idle``.
   * - R16
     - The grid figure was never checked against a tighter tolerance, and
       seven benches reach their operating point through the transient
       fallback.
     - sample_timing
     - On one mismatch sample at ss_cold the bench's setting reads 0.09 ps
       below gear at reltol 1e-4. The fallback points lie within 0.44 uV of
       a settled transient on every node that a bench reads.
     - Design notes, tolerance of the sampling-instant bench and operating
       points.

Review of the signed-off channel
--------------------------------

With the whole specification signed off, the figures were tried in cases
that the benches had not chosen, and the plan for the next steps was read
against the landed netlists. The findings below are those that the present
design covers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R17
     - On 20 fixed-seed mismatch samples the comparator's offset was about
       10 mV rms, so at 10 mV of overdrive above vth a third of the samples
       missed 1.2 ns or never fired. No row ran the comparator under
       mismatch.
     - trigger on silicon
     - The comparator was redesigned for offset (32 um by 0.3 um first
       pair, bleed loads for a first-stage gain of 3, one gain stage fewer):
       2.9 to 3.9 mV rms and 7.8 mV at worst. The locked row
       trigger_delay_mismatch takes the overdrive past each sample's own trip
       point, and the project's own row trigger_offset holds the offset to
       10 mV in every sample.
     - ``trigger_mismatch`` (trigger_delay_mismatch, trigger_offset), 20
       samples at every corner; ``trigger`` (trigger_delay).
   * - R18
     - model_agreement held only at the bench's pulse arrival: 250 ps later the model read 2.36% high at ss_hot.
     - model agreement
     - Worst of four arrivals; the model gained the switch's pedestal, advance, trk's dip and coupling.
     - ``model`` at every corner.
   * - R20
     - At ss_cold a cell tracking for one 1 ns window keeps part of a
       full-scale step that it held one ring turn before (1.72 mV, 0.63%, in
       the review's run), and a deck comment said a running recorder never
       has it.
     - dynamic accuracy
     - No fix yet: the bootstrapped switch drive removes the cause. The
       figure is stated in the design notes and the comment corrected.
     - ``track_memory`` (design bench, outside CI): 1.18 mV (0.42%) at the
       top of the range at ss_cold; design notes, track-window memory.
   * - R21
     - CI took 347 CPU-minutes, 108 minutes beside other work, against a
       120-minute limit.
     - CI time
     - Trapezoids with KLU in pedestals, channel and power, KLU in the
       model's pulse run, a largest step no finer than the measure in
       array_idle, linearity and trigger, one of trigger's two identical
       cases dropped, and the drawn blocks' configuration run beside the
       channel's. Each figure was checked before and after at tt and
       ss_cold.
     - Design notes, run time of the benches; the README's run-time table.
   * - R24
     - A hand budget put the comparator's offset near 5 mV rms, against the
       8 to 11 mV that the mismatch runs read.
     - trigger offset
     - ``offset_budget`` shifts each device by one sigma of each of the
       kit's draws and reads the trip point. It gave 9.1 mV for the earlier
       comparator at tt: the kit's 2 nm of length mismatch is drawn per
       device whatever its size, and at 0.13 um it is the largest term. The
       redesign was sized against this budget (2.9 mV at tt).
     - ``offset_budget`` (design bench, outside CI); design notes,
       comparator offset.
