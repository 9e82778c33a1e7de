hansamp datasheet
=================

hansamp is one channel of a 2 GS/s analog waveform recorder for a
time-of-flight PET readout chip on IHP SG13G2. It takes the current of a
silicon photomultiplier, converts it to a voltage in a shunt-feedback TIA,
and samples that voltage every 500 ps into 32 capacitor cells, strobed by a
stoppable two-phase pointer ring. A leading-edge comparator on the TIA output
triggers the common-stop controller, which freezes the ring and reads the
31-sample record out to the chip's ADC at 8 MHz. The sampling scheme is the
synchronous sampling of the SST recorder (a single token in a ring of
master-slave flip-flops, with both latch halves issuing strobes), carried to
1.2 V sg13_lv devices. The channel runs from 1.08 to 1.32 V and from 0 to
70 C.

::

             +---------------------- hansamp_channel ------------------------------+
    in  -----+-> hansamp_tia --tia_out--+--> NMOS follower --trk--> hansamp_array --+--> out (to ADC)
    (2 pF    |   (CS + PMOS load,       |                              ^  ^         |
     sensor) |    rppd 1 kOhm || Cf)    +--> hansamp_trigger --trig--+ |  | rsel    |
    vth -----+----------------------------------^                   | |  |         |
    ck_p/n --+-> hansamp_clkgen --ph1/ph2/hold_b--> hansamp_ring --q--+  |         |
             |        ^ run                     ^ ring_reset        |    |         |
             +--------|-------------------------|-------------------v----|---------+
                      +------------- hansamp_ctrl (SystemVerilog, 250 MHz) +  rclk 8 MHz

The analog channel is the SPICE subcircuit ``hansamp_channel``, which
connects five blocks: the TIA with its follower (``hansamp_tia``), the
comparator (``hansamp_trigger``), the clock generator (``hansamp_clkgen``),
the pointer ring (``hansamp_ring``) and the array of 32 cells
(``hansamp_array``). The controller ``hansamp_ctrl`` is synthesisable
SystemVerilog and sits beside the channel.

Each cell is a complementary switch onto a 145 fF cap_cmim, a PMOS source
follower with its body tied to its source, and an NMOS read switch in the
follower's drain. Every follower source sits on the shared output line.

Ports and operating conditions
------------------------------

.. list-table:: Ports of hansamp_channel
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - in
     - in
     - about 0.4 V (0.35 to 0.45 V over the corners)
     - sensor node, which the sensor current leaves
   * - vth
     - in
     - TIA rest level to 0.15 V above it
     - trigger threshold
   * - ck_p, ck_n
     - in
     - 0 to vdd
     - 1 GHz complementary sampling clock
   * - ib_tia, ib_sf, ib_cmp, ib_read
     - in
     - diode-connected NMOS
     - bias currents (see `Integration`_)
   * - run
     - in
     - logic
     - low stops sampling at the next phase edge
   * - ring_reset
     - in
     - logic
     - loads the token into flip-flop 0, only while stopped
   * - rsel[31:0]
     - in
     - logic
     - one-hot read select
   * - q[31:0]
     - out
     - logic
     - ring latch outputs, static while stopped
   * - trig
     - out
     - logic
     - comparator output
   * - out
     - out
     - 0.37 to 0.93 V
     - readout line to the ADC
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the whole channel

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Input current, leaving in
     - 0 to 0.35 mA
   * - Sensor capacitance at in
     - 2 pF
   * - Sampling clock
     - 1 GHz, complementary, full swing
   * - Controller clock
     - 250 MHz
   * - Read clock
     - 8 MHz
   * - Load on out
     - 2 pF (the ADC)

The rows are judged at these four corners.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

Normal operation
----------------

While the channel samples, the token runs round the ring of 16 flip-flops.
Master k is high for 1 ns from the ph1 edge that loads it, and slave k for
1 ns from the following ph2 edge, so each cell tracks the array input (trk)
for 1 ns and samples on the falling edge of its latch output. Two cells
track at any time, and one turn of the ring takes 16 ns.

You arm the channel by raising arm on the controller while it is idle. The
controller releases ring_reset and then raises run, and the ring starts from
flip-flop 0. For five 250 MHz clocks after run rises (one ring turn and the
clock generator's synchroniser) the controller ignores the trigger, so that
no stop can come before the ring has made a full turn.

A rising edge of trig sets the controller's catch flop, which is followed by
one 250 MHz flop, so a trigger pulse shorter than 4 ns is not lost. With
delay_steps at 0, run falls on the next clock edge. Each step of
delay_steps holds run high for another 4 ns, so the record moves 4 ns later
along the pulse. When run falls, the clock generator replaces the next phase
edge with hold, which opens every sampling switch. hold passes a replica of
the latch and gate delay, so the older of the two tracking cells samples on
the 500 ps grid.

The ring then stands frozen with two adjacent latches high. The newer of
the two is the stop position. Its cell tracked for only 0.5 ns and is not
part of the record, so a record holds 31 samples, 500 ps apart, over the
15.5 ns before hold. From the threshold crossing to hold the comparator, the
catch flop with its one flop, and the clock generator's synchroniser take
6 to 12 ns at delay_steps 0, so the crossing lies that far before the end of
the record, with 3.5 to 9.5 ns of baseline ahead of it.

After four clocks for the frozen ring the controller takes the stop position
from q and reads all 32 cells, oldest first, one on each rising edge of the
read clock. A cell selected at one rising read-clock edge is valid for the
ADC at the next. valid is high while a record sample (slots 0 to 30) is on
the line. Slot 31 is the newer stop cell. The value on out is an offset and
a gain away from the held voltage, with a small offset of each cell's own
(the pedestal), which you can subtract after calibration.

When no cell is selected, a reference follower with its gate on vss holds
the line at its idle level (about 0.44 V at tt, 0.37 V at ff_hot). This
level lies below the threshold of every unselected follower, which keeps
gate tunnelling off the held nodes and starts every read from the same
level. After the last cell is deselected the controller waits two more
read-clock edges before it accepts the next arming, so the line is back at
its idle level before any cell samples again.

Controller
----------

``hansamp_ctrl`` runs on one 250 MHz clock with an asynchronous active-low
reset. rclk and q pass synchronisers into the 250 MHz domain.

.. list-table:: Ports of hansamp_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 250 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - arm
     - in
     - 1
     - starts a record, sampled while idle
   * - delay_steps
     - in
     - 8
     - 4 ns steps from the caught trigger to the stop
   * - trig
     - in
     - 1
     - comparator output, caught on its rising edge
   * - q
     - in
     - 32
     - ring latch outputs
   * - rclk
     - in
     - 1
     - 8 MHz read clock
   * - run
     - out
     - 1
     - to the channel, high while sampling
   * - ring_reset
     - out
     - 1
     - to the channel, high while idle
   * - rsel
     - out
     - 32
     - one-hot read select to the channel
   * - stop_pos
     - out
     - 5
     - cell at the stop position (the newer stop cell)
   * - read_index
     - out
     - 5
     - slot now on the line, 0 for the oldest sample
   * - valid
     - out
     - 1
     - a record sample is on the line
   * - busy
     - out
     - 1
     - high in every state but idle

The controller has no register interface. delay_steps is a static setting,
and stop_pos and read_index are registered outputs that hold their value
until the next record. The states are listed below.

.. list-table:: States of hansamp_ctrl
   :header-rows: 1

   * - State
     - run
     - ring_reset
     - Leaves on
   * - IDLE
     - low
     - high
     - arm
   * - PREP
     - rises
     - low
     - the next clock
   * - ARMED
     - high
     - low
     - a caught trigger, at least five clocks after run rose
   * - DELAY
     - high
     - low
     - delay_steps clocks
   * - STOPPING
     - low
     - low
     - five clocks, then stop_pos is taken
   * - READ
     - low
     - low
     - 33 read-clock edges (32 selects and a deselection)
   * - DONE
     - low
     - low
     - two read-clock edges

.. list-table:: Controller timing
   :header-rows: 1

   * - Interval
     - Duration
   * - arm seen to run rising
     - 1 clock (4 ns)
   * - run rising to trigger accepted
     - 5 clocks (20 ns)
   * - trig rising to run falling, delay_steps at 0
     - 1 to 2 clocks (4 to 8 ns)
   * - each delay step
     - 1 clock (4 ns)
   * - run falling to hold
     - 1 to 2.5 ns (clock generator)
   * - run falling to the first read select
     - 5 clocks, then the next read-clock edge
   * - read slot
     - 1 read-clock period (125 ns)
   * - rising rclk to rsel
     - 2 to 3 clocks (synchroniser and edge detection)
   * - last deselection to idle
     - 2 read-clock periods

Figures
-------

The table below gives every row of the specification, the project's own
rows and the drawn array's row, with its limit and its figure at each
corner. Where a row has several temperatures or mismatch samples at a
corner, the worst is given. n/a marks a corner at which the row is not
judged, and the row's note gives the reason. The least margin is the
distance of the worst figure to its limit, and a stretch row gates nothing.
The table and the plots below were made by ``make datasheet`` from the CI
run (``.ci/run``) of commit 0a342cf on a clean clone, on 2026-12-21.

.. include:: datasheet_figures.rst

Plots
-----

.. figure:: datasheet_record.png

   One 0.3 mA pulse through the whole channel at tt. The grey trace is the
   array input trk, and the dots are the 31 read-out samples, each referred
   to its capacitor through the fitted offset and gain, at their sampling
   instants.

.. figure:: datasheet_bandwidth.png

   Bandwidth from the sensor current to a tracking cell's capacitor, the
   worse of DC inputs of 0 and 0.35 mA, at each corner, with the limit.

.. figure:: datasheet_inl.png

   Held-sample INL over eight DC currents from 0 to 0.35 mA, read on the
   line, at each corner, with the limit.

.. figure:: datasheet_model.png

   The real-number model against the transistors for the same 0.3 mA pulse
   at four arrivals 125 ps apart. On the left, the error of the recorded
   peak at each arrival and corner. On the right, the worst of the four at
   each corner, which is the row's figure, with the limit.

.. figure:: hansamp_array.png

   The drawn array, 34 columns in folded order with a dummy column at each
   end.

Integration
-----------

Bias currents
   Each bias input is the drain and gate of a diode-connected NMOS, so you
   push the current into it from a source at vdd. ib_tia takes 100 uA and
   sets the TIA's 1.5 mA load. ib_sf takes 50 uA and sets the follower's
   1 mA sink. ib_cmp takes 50 uA for the comparator, and ib_read takes
   20 uA, which the line source mirrors 1:1 onto out. No block is
   self-biased, so the channel has no start-up circuit and needs none.

Clock
   ph1 and ph2 come from ck_p and ck_n through matched paths, and the odd
   and even cells sample on the two phases. Any skew or duty-cycle error
   between ck_p and ck_n therefore moves the odd samples against the even
   ones, and you must route the two clock lines from the chip's LVDS
   receiver as a matched pair. The benches drive them with 30 ps edges
   through 50 Ohm.

ADC load
   out drives the ADC's 2 pF. A cell selected at one rising read-clock edge
   is valid at the next, so the ADC must sample just before each rising
   read-clock edge. The linearity bench reads the line 110 ns after
   selection.

Threshold
   vth sets the comparator's threshold and must lie between the TIA rest
   level and 0.15 V above it. The rest level moves with process, supply and
   temperature (0.35 to 0.45 V), so you must derive vth from it rather than
   from a fixed reference. The channel bench sets vth 30 mV above tia_out
   filtered over 1 us, through 1 kOhm, and the trigger delay row is measured
   with the threshold 20 mV above rest. The comparator is not calibrated.
   Its input offset under mismatch is 2.9 to 3.9 mV rms over the corners
   and at most 7.8 mV in the 80 samples of the sign-off (``trigger_mismatch``,
   schematic, CI run of dcd0474). Its hysteresis is 1.1 to 1.6 mV over the
   corners without mismatch (``trigger``), and 1.3 to 2.0 mV under mismatch
   on the faster ramp of ``trigger_mismatch``, which reads about 0.2 mV wide.
   A threshold 20 mV above rest therefore neither fires on the baseline nor
   trips more than 10 mV from where it is set. Set vth 20 mV above the rest
   level. A setting less than about 12 mV above rest (three times the
   offset's rms) can fire on the baseline in some channels, and a setting
   far above it delays the trigger along the pulse's leading edge. The
   comparator loads tia_out with 59 to 64 fF from 100 to 500 MHz.

Layout
   The drawn array is a row of 288.6 um by 38.6 um with 34 columns at a
   7.5 um pitch, in folded order (cells 0, 31, 1, 30, ..., 15, 16) with a dummy
   column at each end. In each column q and rsel enter at the bottom edge.
   The ring must be placed beneath the array, abutting it, with its
   flip-flops in the same folded order, so that it closes with no strobe
   longer than two pitches. trk, hold_b, out, vdd and the detector node run
   across the row in Metal3, and vss in Metal5. hold_b is fed at the middle
   of the row. The line source, the any-select detector and the reference
   follower sit beyond the right end. The ring, the clock generator, the
   TIA and the comparator are not drawn yet. Their figures come from their
   schematics, with wire estimates that follow this floorplan.

Controller
   The controller's outputs reach the channel through buffers. In the
   channel bench they are kit buffers (sg13g2_buf_1) behind 100 ps edges.
   The controller is placed and routed on its own through the kit's stock
   OpenROAD flow.

Real-number model
-----------------

``model/hansamp_model.sv`` is a real-number SystemVerilog model of
``hansamp_channel`` for system simulation in Icarus Verilog. You drive it
with the same controller signals as the transistors (ck_p, ck_n, run,
ring_reset, rsel) and a real sensor current and threshold, and it returns q,
trig, tia_out and the line. It carries the TIA's transimpedance with its
static nonlinearity, a low-frequency doublet, two complex poles and a third
real pole, the follower's level shift, each cell's tracking pole (which
grows with the trk level), the dip in trk as a cell closes onto it away
from trk, the switch's pedestal and its opening ahead of the strobe instant
(both linear in the level), kT/C from a seeded generator, droop, the
coupling of trk into every held value, each cell's strobe skew, the hold
instant, and the readout as a quadratic in the held value. Its ring and
clock generator follow the netlists: the run synchronisers, one latch a
phase edge, and hold in place of the next phase edge.

The model reads its parameters from a file named by ``+model_params`` and
its kT/C seed from ``+model_seed``. The model bench fits a parameter file
at each corner from block simulations of the drawn array and the schematic
blocks, and keeps it in its run folder as ``model.params``; ``make model``
prints them for every corner. The record testbench
``model/hansamp_model_tb.sv`` drives the model from a text stimulus and
writes each sample, stop and read, and is a starting point for your own
benches.

Where the figures come from
---------------------------

Every figure comes from ``make signoff``, which runs the project's benches
in ngspice at the four corners, with the kit's fixed-seed mismatch samples
where a row asks for them. The From column of the table names the source of
each row.

extracted array with schematic blocks
   The rows of the channel's configuration. The array is simulated from its
   drawn layout, extracted with its capacitance, and every other block from
   its schematic with junction areas and wire estimates. The extraction has
   no n-well capacitance, so the followers' well on the line stands as a
   250 fF estimate outside the array, wherever the line is loaded.

extracted array
   The drawn array alone, in its own configuration, which also holds it to
   the kit's DRC and to LVS against its schematic. Its droop row drives trk
   through 57 Ohm, the TIA follower's output impedance at ff_hot.

model
   The real-number SystemVerilog model, fitted at each corner from block
   simulations made at that corner, and compared with a shortened
   transistor run of the same pulse.

logic
   The controller's self-checking bench around the model and its reset test
   in Icarus, which fails on any unknown output, and its run through the
   stock OpenROAD flow, timed at the slow and fast corners with a 5% derate.

Noise is an estimate from .noise plus kT/C, because ngspice has no periodic
noise analysis and its devices are silent in transient. Crossed corners of
process, supply and temperature are run outside the sign-off, and their
figures are given in the document Crossed corners.
