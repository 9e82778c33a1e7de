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
     - Not yet covered: the controller's own self-checking bench, which
       fires early and readout-time triggers, is not built.
   * - C2
     - Re-arming right after readout sampled cells while the line was still
       rising.
     - function
     - The controller waits two read-clock edges after the last cell is
       deselected before it returns to idle.
     - ``array_idle``, the project's own row line_recovery (the line against
       its idle level one read-clock period after deselection); the sequence
       itself waits for the controller's bench.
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
