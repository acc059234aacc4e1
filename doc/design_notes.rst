======================================
dhowpulse correlator: design notes
======================================

Each entry records a failure met while designing, its cause, the fix and
the run that showed it. Attempts at a missed limit are recorded under the
row that they address.

1 Bias
======

1.1 Mode switching disturbed the common-mode levels
----------------------------------------------------

The first dhp_bias hung the switched output units directly on the gate
lines of the reference core. Each mode change injected charge into those
lines, vcm_rx moved by 14% and took about 150 ns to recover. The switched
units now hang on their own diode-connected lines, fed from the core, at a
cost of about 10 uA, and vcm_rx moves by less than 0.1 mV. Run: block deck
of dhp_bias at tt with mode_q toggled, schematic.

1.2 False start-up times from trapezoidal ringing
--------------------------------------------------

With the default trapezoidal integration, the diode loads of the
bias_start bench rang from point to point for microseconds after a fast
supply ramp, and one low-power run gave no start-up figure although the
reference had started. The bench uses Gear integration. Run: bias_start
with a 10 ns ramp at tt, schematic.

1.3 Unit devices of one width
------------------------------

Mirrors built from devices of different widths mirrored with errors of
10% or more, because the kit bins its models by width. Every mirror of
dhp_bias is built from separate instances of one NMOS unit (2/2 um) and
one PMOS unit (4/2 um). Run: dhp_bias output currents at tt, schematic.
