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
