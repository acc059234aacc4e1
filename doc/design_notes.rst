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

2 Multiplier and common-mode loop
=================================

2.1 No DC window for the squarer gates
---------------------------------------

With the squarer sources at vss, V_Z had to equal the squarers' V_GS (about
0.8 V) while V_Z = vcm_rx + V_SG of a follower, which put vcm_rx near 0 V at
tt and below it at ss. The four squarers now share a source node fed by an
NMOS tail. For square-law devices the product term between the two loads
does not depend on that node, and the tail takes up the common mode of the
four V_Z, so vcm_rx sits at 0.28 V and the tail keeps 0.14 V or more across
it at ff. Subtractors and followers are short (L = 0.15 um), because long
PMOS have a threshold near -1 V here. Run: operating point of dhp_mult at tt, ss
and ff, schematic.

2.2 CMFB amplifier could not reach the load gates
--------------------------------------------------

A triode load with a 0.3 V drop needs its gate near 0.2 V at ss, which an
NMOS-input five-transistor amplifier with inputs near VDD - 0.3 V cannot
reach. Both the sensed common mode and vcm_ref are now shifted down by
matched NMOS followers, and a PMOS pair with an NMOS mirror drives vgl,
which reaches 0.275 V at ss in full-rate with the loads still in triode.
Run: cmfb_loop and operating point at ss, schematic.

2.3 Supply rejection below 30 dB
---------------------------------

The first core gives 23.1 dB at tt, 19.6 dB at ss and 26.1 dB at ff on the
worst of 20 seeds, with low-power the worse mode. Below 10 MHz vcm_ref and
ib_mult do not follow vdd closely enough. Near 200 MHz each output lags vdd
through its load against its capacitance to ground, and mismatch turns the
lag into a differential signal. With ideal bias outputs the worst seed is
still 22.7 dB, so the cause is mostly in the core.

Attempt 1 (supply_rejection): decoupling of the tail gate lines, a 1.8 pF
MIM on V_S, a larger CMFB capacitor, larger loads, larger squarers and
cascoded squarers were each tried in block decks at tt. None reached 30 dB.
Run: psrr bench at tt, ss and ff, 20 seeds, schematic. The row is listed in
signoff/pending.

2.4 Supply paths into the differential output
----------------------------------------------

The psrr bench now feeds the core as dhp_channel does, from 50 ohm sources
through the coupling capacitors and the 93 kohm bias resistors, with the
template's 100 mV DC applied in series with its bias resistors. The
bandwidth bench is fed the same way and reads its pass-band gain at 20 MHz,
above the coupling corner. With this network the first core gave 20.0 dB
on the worst of 20 seeds at ss instead of 19.6 dB. Run: psrr bench at ss,
20 seeds, schematic.

The table below gives the supply-to-differential gain of the first core on
its worst case (ss, seed 16, low-power) with each suspected entry held in
turn, in block decks with the ideal input sources of the first psrr bench.
A node is held by feeding its devices from a copy that carries its DC level
but no supply AC. A PMOS gate that should track the supply is also shown
with the copy tied to vdd for AC, and "quiet supply" means the devices'
sources and wells are fed the same way. The rejection is taken against
the received-input gain of the same deck.

=================================== ================ ========= ================ ========= ==============
Held entry                          low-power gain   low-power full-rate gain   full-rate low-power CM
                                    (dB at MHz)      rejection (dB at MHz)      rejection peak (dB)
=================================== ================ ========= ================ ========= ==============
none (first core)                   -11.2 at 112     19.6      -32.5 at 71      40.0      +2.9 at 89
load gates vgl, tracking vdd        -15.3 at 8       23.4      -31.1 at 45      38.6      none
load gates vgl, at AC ground        +2.4 at 1        6.3       -20.5 at 1       28.1      +11.4 at 1
loads on a quiet supply             -15.4 at 8       24.0      -31.0 at 50      38.5      none
subtractor tail on a quiet supply   -13.0 at 112     21.4      -31.5 at 80      39.0      +2.4 at 89
subtractor sources V_S              -11.7 at 112     20.1      -33.6 at 71      41.1      +3.0 at 89
ib_mult gate, tracking vdd          -8.9 at 100      17.6      -34.5 at 200     41.9      +3.9 at 89
squarer tail gate nb                -7.5 at 100      16.2      -35.4 at 200     42.8      +5.0 at 89
squarer common source vt            -12.5 at 112     21.5      -28.2 at 71      35.7      none
vcm_ref, at AC ground               -3.9 at 80       12.4      -23.0 at 1       30.6      +5.9 at 100
vcm_ref, tracking vdd               -7.8 at 100      16.5      -32.4 at 71      39.9      +4.3 at 89
CMFB amplifier on a quiet supply    -2.3 at 89       11.0      -23.0 at 1       30.6      +7.6 at 100
=================================== ================ ========= ================ ========= ==============

Only the entries that take the supply AC off the loads remove the
low-power peak, so the peak comes from the common-mode loop and not from
a bias line. On this seed the loop, broken at the load gates, has 31 deg of
phase margin at 79 MHz in low-power, against 66 deg at 42 MHz without
mismatch. The low-power output offset is 65 mV, mostly from the squarers,
which run in weak inversion at 1/4 current. It puts xml1 at V_SD = 0.192 V
against V_dsat = 0.187 V, so that load leaves triode. Its output resistance
rises, which raises the loop gain and lowers the output pole at once. In
low-power the loads keep only 85 mV between V_SD and their overdrive at ss,
against 186 mV in full-rate. The two loads' conductances then differ by a
factor of 1.5, so the supply reaches out_p and out_n unequally near the
output pole, and the differential gain peaks with the common mode. Run:
block decks of the psrr deck at ss seed 16, schematic.

The full-rate worst seeds lie between 40 and 90 MHz, above the loop's
unity gain, and come mostly through the squarer tail. The ib_mult gate
tracks vdd only through the ratio of its gate capacitance to the tail's
gate-drain capacitance, and the 1:12 mirror to the squarer tail carries the
error into the loads. On ss seed 16 of the present core, holding nb alone
raises the full-rate figure from 30.2 to 35.1 dB. Run: block decks of the
psrr deck at ss seeds 11, 16 and 18, schematic.

Attempt 3 (supply_rejection): three sizes were changed, each at one of the
causes above.

- The CMFB reference drop is 0.26 V in full-rate and 0.13 V in low-power
  instead of 0.30 and 0.15 V (xrrf l = 50 instead of 56.9). At ss the
  low-power loads keep 113 mV of margin instead of 85 mV. The full-rate
  load conductance rises, so the full-rate bandwidth at ss rises from 657
  to 754 MHz and the gain at 20 MHz falls by 1.5 to 1.7 dB.
- The CMFB capacitor xcc is 0.35 pF (13 x 13 um) instead of 0.17 pF. The
  loop's unity gain at ss falls to 17 MHz in full-rate and 15 MHz in
  low-power, with 83 deg of margin, and ss seed 19, the worst low-power
  seed, keeps 76 deg at 26 MHz.
- The gate capacitors xcib and xcnb of dhp_mult are 0.6 pF (w = 12 um)
  instead of 0.3 pF, which lowers the squarer tail's share of the supply.

The supply-to-output common mode now peaks at +0.11 dB at most in
low-power (tt seeds 6 and 19, near 90 MHz) and stays below -0.13 dB in
full-rate, at tt, ss and ff. The table below gives the worst of 20 seeds
for each mode. Run: psrr bench at tt, ss and ff, 20 seeds, schematic.

====== =========================== =========================== ==================
Corner full-rate (seed, MHz)       low-power (seed, MHz)       seeds under 30 dB
====== =========================== =========================== ==================
tt     32.7 dB (1, 50)             26.5 dB (19, 200)           5
ss     30.2 dB (16, 50)            23.3 dB (19, 200)           8
ff     32.4 dB (1, 56)             30.1 dB (19, 200)           0
====== =========================== =========================== ==================

The row is still missed at tt and ss. Over 40 seeds at ss the worst is
20.3 dB (seed 25, low-power, 200 MHz), and full-rate falls to 23.3 dB
(seed 23, 40 MHz), so the full-rate figure on seeds 1 to 20 has no margin.
A device added to a block of the bench can redraw the seeds, as the
third vcm_ref sink of Attempt 4 did, so the offset storage of dhp_gmint
will move these figures. Run: psrr bench at ss, 40 seeds,
schematic.

The larger capacitors slow the
offset settling after a mode change. In the mode-change deck at ss, seeds 2
and 5, it now takes 91 to 107 ns going to low-power and 37 to 38 ns going
back, against 58 to 66 ns and 23 to 28 ns before. The channel bench at ss
still decides every symbol after both changes. Run: mode-change deck and
channel bench at ss, schematic.

Attempt 4 (supply_rejection): what remains is the low-power path at
200 MHz. On ss seed 19 the low-power loads conduct 73 and 117 uS, so out_p
and out_n follow the supply unequally against their capacitance. Feeding
the loads from a quiet supply gives 28.7 dB on that seed. The following
changes were each tried on the psrr bench at ss, 20 seeds, and none was
kept.

================================================= =============================================================
Change                                            Result at ss
================================================= =============================================================
a third switched vcm_ref sink, 0.10 V low-power   low-power worst 25.9 dB, but low-power gain 2.3 dB lower,
drop                                              and the new unit redraws the seeds (full-rate worst 24.2 dB)
ib_cmfb halved in low-power, xcc 0.17 pF          common-mode peak +0.77 dB at tt, low-power worst 21.2 dB,
                                                  not analysed further
CMFB mirror 2/0.5 instead of 4/1                  19.5 dB on the first core, no change
loads 4/0.2 or 5/0.25 instead of 3/0.15,          20.1 and 19.0 dB against 22.1 dB, because the low-power
xcc 0.17 pF                                       overdrive falls to 0.21 and 0.20 V at the same V_SD
loads 2.5/0.15, xcc 0.17 pF                       low-power 24.2 dB, but vgl 0.163 V in full-rate and a
                                                  full-rate common-mode peak of +0.81 dB
gate capacitors 1.2 pF                            full-rate worst 33.2 dB, low-power common-mode peak +0.43 dB
xcc 0.47 pF                                       peak under +0.02 dB, but full-rate worst 29.9 dB and
                                                  108 to 125 ns of settling going to low-power
loads 1.5/0.15 in both modes, standing in for a    low-power worst of 40 seeds 27.2 dB against 20.3 dB,
load whose width is switched by mode              low-power gain 0.9 dB lower (the full-rate figures of
                                                  this trial do not apply)
================================================= =============================================================

Closing the low-power gap needs a load conductance that does not follow
the output offset, or a lower low-power drop at the cost of the low-power
gain, which the trim already lacks (see 3.5). The first changes the
topology of dhp_mult and the second the gain plan, so neither was made.
Even a load switched to half width in low-power leaves the worst of 40
seeds near 27 dB, and the path behind that figure has not been traced.

On the extracted core, after offset storage (3.6) and the bandwidth
changes of 5.3, the worst of 20 seeds is 25.5 dB at tt (seed 15,
low-power), 22.6 dB at ss (seed 11, full-rate) and 26.6 dB at ff (seed 11,
full-rate), and 20 of 60 seeds lie under 30 dB. The worst full-rate and
low-power figures are now alike at every corner. Every device added or
drawn redraws the seeds, so these figures do not compare seed by seed
with the tables above. The row stays listed in signoff/pending after four
attempts. Run: sign-off run of the README, psrr bench at tt, ss and ff,
20 seeds, extracted core.

2.5 Load segments and quiet tail gates
--------------------------------------

Each triode load is two matched segments (xml1a and xml1b on out_p, xml2a
and xml2b on out_n). In low-power the b-segments' gate line vglb is pulled
to vdd, so the a-segment carries the quarter current at half the drop
with nearly the full-rate overdrive, and the output capacitance does not
change with the mode. Both tails hang on lines filtered from their mirror
diodes through 190 kohm, with 1.2 pF to the tail's own rail (ibq to vdd,
nbq to vss), so ibq follows vdd and nbq stays still over the band. A mode
change moves both diodes by about 0.1 V, so a timer shorts both filter
resistors for about 400 ns after every edge of mode_q. The table gives
the figures at ss (schematic, no mismatch, bandwidth and cmfb_loop
benches) before and after the change.

==========================  ===========  ===========
Figure at ss                Before       After
==========================  ===========  ===========
bandwidth_fr                879.6 MHz    828.0 MHz
bandwidth_lp                392.6 MHz    397.2 MHz
full-rate gain              4.17 dB      4.59 dB
low-power gain              3.58 dB      3.17 dB
CMFB phase margin, worst    85.1 deg     84.8 deg
==========================  ===========  ===========

With an ideal DC-only null at the outputs standing in for the offset loop,
the psrr bench at ss on 20 seeds read 27.78 dB worst with the old loads
and tails, 31.12 dB with the load segments and 35.70 dB with the quiet
tails as well (schematic, each step a separate run, so the seeds are
redrawn between them). The tails' share on the worst full-rate sample
(sample 10, 1 MHz) is 0.0077 V/V against the 0.01 V/V budget (tools/
psrr_shares.py, make psrr-shares).

Three failures were met on the way.

- The first bypass pulse lasted about 100 ns, shorter than the tail lines'
  settling through their diodes (1.9 pF on 10 to 40 kohm). The rest then
  recovered through the filter, and the output offset took 67 to 82
  full-rate symbols to settle within 0.5 mV after a change to full-rate
  and 6 to 19 low-power symbols after a change to low-power, against 7 and
  3 before the change. A pulse of about 400 ns gives 7.8 to 17.4 and 3.0
  to 7.3 symbols. Run: mode_settle at ss, seeds 1 and 2, schematic (make
  mode-settle SCHEMATIC=--schematic).
- The pulse came from an XOR of mode_q and an RC-delayed copy, which ends
  the pulse instead of restarting it when a second change comes within
  400 ns. In the power bench the power-up edge and the change to
  low-power lie 126 ns apart, so low-power power read 0.488 mW 480 ns
  after the change, with the tails still on their filters. A short XOR
  pulse now empties a timer capacitor, which charges through 280 kohm, so
  every change gets its full 400 ns. Low-power power then read 0.387 mW
  (power at tt, schematic, without the offset loop).
- The power bench read low-power power 2 symbols after the change, inside
  the tail lines' settling. It now reads it 12 symbols after the change.

2.6 Output offset loop
----------------------

dhp_offset holds out_p and out_n equal by steering a slice of the squarer
tail between them through an NMOS pair (xstp, xstn). The slice is 48 uA in
full-rate and 12 uA in low-power at tt, and xmnt of dhp_mult gave up five
of its 24 units for it, so the supply current does not grow. The slice's
gate line comes from stacked nb units through a 480 kohm, 3.5 pF filter
(about 80 kHz). The loop senses the outputs through PMOS switches that
close while strobe is high, amplifies the held sample in two resistively
loaded stages, and a current-limited pump moves the hold of the present
mode (2 pF to hold_ref, one for each mode) only during the strobe. Its
figures are below (schematic, offset_loop and offset_settle benches).

=======================================  ========  ========  ========
Figure                                   tt        ss        ff
=======================================  ========  ========  ========
residual offset, worst of 20 seeds       2.50 mV   2.49 mV   2.51 mV
share of the slice used, worst           39%       67%       32%
steps near the fixed point, full-rate    0.07 mV   0.09 mV   0.09 mV
=======================================  ========  ========  ========

The ss column is the worst of 40 seeds. The loop adds about 2.7 fF on
each output and draws about 6.5 uA in both modes at tt (block alone).

Four schemes were tried before this one.

- Two gain stages with mirror loads at about 0.5 uA and a limited pump
  converged in an operating point, but after slewing from a cleared hold
  the loop cycled between -5.4 and +4.8 mV with a period of 15 symbols
  (ss, seed 1), because the stages' high-impedance outputs saturated and
  slewed for many symbols, so the pump acted on a stale sign. The loop's
  own currents also raised low-power power to 0.402 mW. Run: offset_settle
  at ss, seeds 1 and 2.
- A StrongARM comparator on the sense nodes, firing partway into the
  strobe, with a pump for the rest of it: the comparator's kickback on the
  outputs had not settled by the end of the strobe, which C_az stores, so
  the loop dithered by 1.5 to 2.2 mV a step at tt and ff and left up to
  12.7 mV at ss. An operating point also cannot find the fixed point of a
  loop with a latch. Run: offset_settle and offset_loop at tt, ss, ff.
- The first resistive preamplifier fed the pump directly, and at ss the
  pump's PMOS diodes left its pair no drain room, so the loop parked at up
  to 197 mV. Source followers now shift the second stage down. Run:
  offset_loop at ss, 20 seeds.
- The pump was first switched at its sources, whose nodes then discharged
  into the hold after each strobe, about a third of a step a symbol. Its
  output currents are now steered between the hold and hold_ref. Run:
  scratch transients at ss.

Two figures of the plan are not met by this loop. Its gain in the
transient is only 7 to 17 between the outputs and the pump, so the pump
does not saturate, the steps near the fixed point are well under the
0.5 mV ceiling, and at ss the offset is still 1.7 mV from the fixed point
after 64 full-rate symbols. The slice's supply share on the worst psrr
sample is 0.0094 V/V against a budget of 0.007 V/V (ss seed 16,
full-rate, tools/psrr_shares.py, schematic). The likely path is hold_ref,
which takes supply ripple from its PMOS bias copy, so the steering pair
sees it unequally. A 1 Gohm hold preset in the benches also failed at ff,
where switch leakage of about 1 nA moved the held node by about 1 V, so
the AC benches hold the correction through a DC-only element instead.

2.7 Offset loop taken out of the core
------------------------------------

The loop of 2.6 made every bench that holds it several times slower. With
dhp_offset drawn and extracted, each operating point at ss failed its
direct and dynamic-gmin steps and took about 150 s through true gmin
stepping (25 to 35 s with rshunt set to 1e12 ohm), so one psrr sample took
6 minutes against about 1 before. A 60 ns piece of the channel transient
at tt took over 145 s (55 s with rshunt), and the trim bench at tt had
covered about 220 ns after 17 minutes. The trim bench alone would then
have taken several hundred CPU minutes, against about 180 for the whole
CI. The cause of the slow steps was not traced. The likely ones are the
four stacks of sixteen nb units in weak inversion that bias the loop, and
the preamplifier's nodes of 430 and 720 kohm. Run: psrr at ss, channel
and trim at tt, extracted core with dhp_offset, and hand runs of their
decks with .options noopiter, gminsteps and rshunt.

The loop was therefore taken out of dhp_core before the sign-off run,
and xmnt went back to 24 units. The cell, its drawing, its benches
(offset_loop with its check of the loop's sign, offset_settle,
offset_range, hold_preset), the presets of the transient benches and the
swapped-pair fault are kept in the history at commit eba5e62.

The loop has since left the design. The supply rejection row is met
without it on the redrawn core (2.8), and the loop missed three of its
own figures: its slice's supply share read 0.0094 V/V against a budget of
0.007 V/V, it had not settled after 64 full-rate symbols at ss, and its
extracted netlist made an operating point take about 150 s and a psrr
sample about 6 minutes, which no CI budget holds. It is not carried as an
open item.

2.8 Supply rejection on the redrawn core
----------------------------------------

Attempt 5 (supply_rejection): the load segments and quiet tails of 2.5
with the symmetric drawing of 5.5 and no offset loop. The row is met at
every corner on the extracted core: the worst of 20 seeds reads 33.3 dB at
tt (sample 11), 31.9 dB at ss (sample 11) and 33.3 dB at ff (sample 20).
The trials with ideal elements had put the change without the offset null
at 22.0 dB at ss, but they kept the old drawing, which coupled 3.1 fF from
vdd onto z3 alone, and a load segment at half the overdrive of the one
built here. The design target of 32 dB on the worst of 40 seeds is not
shown: the worst of 20 at ss already lies 0.1 dB under it, and make
psrr-40 was not run. Run: CI sign-off run of commit 33842ab, psrr bench at
tt, ss and ff, 20 seeds, extracted core.

The shares of the new worst sample (ss sample 11, low-power, 200 MHz,
31.86 dB against a received-input gain of 1.546) are below, in V/V, from
make psrr-shares on that run (each group's vdd driven alone, extracted
core). The groups add up to the whole run.

===================================================  ==================  ==================
Group driven alone                                   Differential        Common mode
===================================================  ==================  ==================
triode loads of dhp_mult                             +0.0941 -0.1296j    +1.3887 -0.6240j
dhp_cmfb                                             -0.1095 +0.0845j    -0.4713 +0.2675j
tails' mirrors and gate capacitors, mode logic       -0.0108 +0.0179j    -0.0626 +0.0681j
dhp_bias                                             -0.0021 +0.0022j    -0.0086 +0.0201j
wiring capacitance to vdd in the core                -0.0085 +0.0059j    -0.0337 +0.0241j
dhp_gmint and trim mirror                            +0.0013 +0.0019j    +0.0032 +0.0182j
sum                                                  -0.0355 -0.0172j    +0.8157 -0.2261j
===================================================  ==================  ==================

The loads and dhp_cmfb still carry the largest shares, and they cancel to
within a third of either. Both act through the loads' gate
transconductance, so the path that limits the figure is the loads'
mismatch in low-power near the output pole. The wiring share is now
0.010 V/V against 0.035 V/V on the old drawing's worst sample.

2.9 Settling after a mode change
--------------------------------

The mode_settle bench runs the whole channel with the sequencer in
d_cosim and 20 mV received pulses of alternating polarity at code 0. Its
plan has one warm-up and four reference full-rate symbols, ten low-power
symbols of which the last four give the low-power reference, and sixteen
full-rate symbols after the return. tools/mode_settle_post.py reads
int_p - int_n at each strobe and out_p - out_n at the end of each symbol,
where both pulses are at their far tails. A symbol of the new mode is
unsettled while its correlation lies more than 10% of the settled
correlation from the settled value of its own polarity, or its offset
more than 0.5 mV from the reference mean. The figure is the position of
the last unsettled symbol, and a run whose last symbol is still unsettled
gives no figure. One run takes 110 to 150 s at ss on the extracted core,
depending on the load of the machine.

The table gives the settling in symbols of the new mode before and after
the changes below (mode_settle at each corner, seeds 1 and 2, extracted
core). The added devices redraw the mismatch, so the two columns compare
as ranges.

======  ===================  ===================  ===================  ===================
Corner  Low-power, before    Low-power, after     Full-rate, before    Full-rate, after
======  ===================  ===================  ===================  ===================
tt      3 to 4               1 to 2               7 to 8               4 to 6
ss      4                    1 to 2               10 to 11             4 to 7
ff      3 to 4               2                    5 to 6               4 to 5
======  ===================  ===================  ===================  ===================

Three causes were found at ss on the schematic (seed 1, nodes saved by
hand), and each has its change in dhp_mult.

- The bypass of nbq was weak. At nb near 0.7 V the nmos half had about
  0.1 V of overdrive at ss, and the pmos half was off, so nbq lagged nb by
  about 10 mV for 40 ns, as through 16 kohm. xbnn is now 8 um wide. With
  xbnn alone widened, its gate-drain overlap stepped nbq by 2 mV when the
  bypass ended and moved the offset by up to 0.5 mV, so xbnp is 8 um wide
  too and cancels that charge.
- ibq settled through the xmb diode with a time constant near 14 ns, and
  nbq followed through xmr. xkib, 65 fF from quick_b onto ib_mult, moves
  the line by about its step between the modes (80 mV at ss) at each
  edge. quick_b switches about 2 ns after mode_q, once the bypass has
  closed, so the charge reaches the whole line instead of being lost
  through xmb. After the return to full-rate ibq and nbq now lie within
  2 mV of their final levels 20 ns after the change, against 25 mV and
  41 mV before.
- At the change to low-power the b-segments turned off at once while the
  squarer tail still carried its full-rate current. With the two changes
  above in place, the output common mode still fell to 0.81 V, dhp_cmfb
  drove vgl to 0.04 V, and vgl took about 190 ns to climb back, which moved
  the offset by 2.4 mV over four low-power symbols. The b-segments now turn off about 25 ns after mode_f falls,
  through a NOR of mode_f and a copy delayed by xrsl and xcsl, and turn on
  with mode_f.

What is left in full-rate is the b-segments switching on ahead of the
squarer tail. On the extracted core (ss, seed 1, nodes saved by hand) ibq
reaches its full-rate level within 10 ns, but nbq still lies about 12 mV
low after 20 ns. Meanwhile the output common mode rises, dhp_cmfb lifts vgl
from 0.29 to 0.44 V, and when the tail current arrives the common mode
falls to 0.73 V and the offset swings by over 100 mV. vgl then returns to
0.21 V with a time constant near 12 ns. A turn-on of the b-segments
delayed by about 10 ns, in step with nbq, is the next lever. The first
full-rate window also still reads between -3 and 7 mV for a 20 mV pulse
(tt, ss and ff, seeds 1 and 2), because the Gm gates and ib_gm come from
their low-power levels. The
worst figure is 7 full-rate symbols (ss, seed 1), one over the 6 of the
plan. The rows fr_settle and lp_settle hold the measured settling to 8
full-rate and 3 low-power symbols at tt, ss and ff, and the valid flag
waits the same counts (8.1). In the CI sign-off run of commit 1af9b6c
the bench read 6 and 4 full-rate symbols at tt, 7 and 4 at ss and 5 and 4
at ff, and 2 and 1, 2 and 1, and 2 and 2 low-power symbols (seeds 1 and
2, extracted core).

The kick capacitor first sat on ibq itself, driven from mode_b. In
full-rate it then held the line to vss, against the 1.2 pF that make ibq
follow vdd, and the full-rate supply rejection fell to 27.1 dB on ff
sample 3, against 30.25 dB with the capacitor shorted in the same draw
(psrr at ff, 20 seeds, extracted core, tools/psrr_shares.py). On the
diode side, where xmb holds ib_mult at about 4 kohm, the same sample reads
30.1 dB. A kick onto ib_mult alone would be lost through xmb before the
bypass closes, so quick_b drives it.

Every added device redraws the mismatch of the sign-off's seeds. The
supply rejection on the 20 seeds now reads 31.0 dB at tt, 30.2 dB at ss
and 30.0 dB at ff, each on a full-rate sample at 1 MHz, against 33.3,
31.9 and 33.3 dB before (psrr at tt, ss and ff, 20 seeds, extracted core,
this revision and commit 1e041da rerun). With the kick capacitor shorted
and the nbq side of xbnp moved to nb in the same draw, ss sample 3 reads
30.59 dB against 30.18 dB, so the changes themselves cost about 0.4 dB
and the draw the rest. The tails' share on that sample is 0.041 V/V at
1 MHz, and 0.039 V/V with the changes shorted. On the previous core's own
worst full-rate sample (ss sample 2, 33.66 dB) it reads 0.0138 V/V, so
the 0.01 V/V budget of the tails is missed on the extracted core before
and after this change (make psrr-shares on those samples).

The other rows that the change could move hold on the extracted core at
this revision, as the following table shows. The kick on the wrong phase of quick_b
(tests/faults/tail_kick_wrong_phase.patch) reads 8 to 12 full-rate and 3
to 5 low-power symbols, so it fails both settling rows at tt and ss.

========================================  ==========================  ======================================
Row                                       Figure                      Run
========================================  ==========================  ======================================
bandwidth_fr                              617.3 MHz at ss             bandwidth at tt, ss and ff
bandwidth_lp                              261.6 MHz at ss             bandwidth at tt, ss and ff
core_bandwidth_fr                         617.3 MHz at ss             sign-off of dhowpulse_core.toml, PASS
cmfb_stability                            77.5 deg at ff              cmfb_loop at tt, ss and ff
power_lp                                  0.381 mW at tt              power at tt
bias_startup                              118.5 ns at ss              bias_start at tt, ss and ff
function_tt, decisions_extracted          no errors                   channel at tt, ss and ff
decisions_ripple                          no errors                   ripple at tt, ss and ff, 1.67 and 1.93 V
vdd onto z1 to z4, onto out_p and out_n   spread 0.059 and 0.080 fF   make coupling on that sign-off run
========================================  ==========================  ======================================

In the channel bench at ss (no mismatch) the first low-power symbols now
read 9.2, 16.3 and 16.4 mV against about 17 mV settled, and the first
full-rate symbols after the return 3.7, 0.6, 32.5 and 24.0 mV against
about 21 mV. The second of these is decided right with 0.6 mV, inside the
valid flag's blanking.

The attempts before the changes are listed below with their full-rate and
low-power figures (mode_settle at ss, schematic). Each attempt's added or
removed devices redraw the mismatch, so a figure moves by a symbol or two
from the draw alone.

========================================================  ==================  ==================
Attempt                                                   Full-rate, seeds    Low-power, seeds
                                                          1 and 2             1 and 2
========================================================  ==================  ==================
as built                                                  10, 8               3, 3
b-segments turned off about 60 ns late, alone             10 (seed 1)         4 (seed 1)
24 ns RC on vglb, seed 1 drawn without the start-up file  10 (seed 1)         3 (seed 1)
both of the above                                         10 (seed 1)         3 (seed 1)
nb diode and xmr doubled                                  10 (seed 1)         3 (seed 1)
filter capacitors halved, resistors 1.5 times longer      7, 7                3, 3
filter capacitors at a quarter, resistors 2 times         8, 6                3, 3
no filter capacitors, resistors 3 times                   6, 7                4, 3
kick capacitors on ibq and nbq                            9, 7                4, 3
kick on ibq alone                                         8 (seed 1)          2 (seed 1)
wide nbq bypass alone                                     9, 8                3, 3
wide nbq bypass with the ibq kick                         5, 3                2, 2
the same with the late turn-off of the b-segments         5, 5                1, 1
========================================================  ==================  ==================

The smaller filter capacitors keep the filter corner but leave the tail
gates' gate-drain capacitance a larger part of each line, which would
raise the tails' supply share, so they were not kept. The doubled nb
diode did nothing while the bypass limited nbq. A kick on nbq would need
its capacitor on mode_f, which sits at vdd in full-rate and would carry
supply ripple onto the quiet squarer tail line.

2.10 Supply rejection on 40 seeds
---------------------------------

The design target of 32 dB on the worst of 40 seeds at every corner
(benches/psrr_target.toml, make psrr-40) was missed at every corner on
the core of commit c57e05a; 2.11 gives the change that meets it. The worst samples are given below, from the psrr bench at
tt, ss and ff with seeds 1 to 40 on commit c57e05a (extracted core with
the settling changes of 2.9, the other blocks from their schematics).

======  ========  ======  =========  =========  ================================
Corner  Worst     Sample  Mode       Frequency  Other mode's worst sample
======  ========  ======  =========  =========  ================================
tt      30.48 dB  33      low-power  200 MHz    31.04 dB, full-rate, 3, 1 MHz
ss      28.08 dB  33      low-power  200 MHz    30.18 dB, full-rate, 3, 1 MHz
ff      30.04 dB  3       full-rate  1 MHz      32.09 dB, low-power, 33, 200 MHz
======  ========  ======  =========  =========  ================================

Nine of the 120 samples lie under 32 dB and one under the specification's
30 dB (ss sample 33). On seeds 1 to 20, which the sign-off runs, the worst
figures are 31.04, 30.18 and 30.04 dB, all on sample 3 in full-rate at
1 MHz, so the binding row holds with 0.04 dB to spare at ff. Low-power
samples are weakest near 200 MHz and full-rate samples at 1 MHz, where
the tail filters (about 465 kHz) attenuate little.

The table below gives the low-power shares of ss sample 33 at 30, 100 and
200 MHz in V/V, from make psrr-shares CORNER=ss SAMPLE=33 MODE=lp
SHARES_RUN=build/psrr-40 (each group's vdd driven alone, extracted core).
The groups add up to the whole run at each frequency, and the
received-input gain is 1.296 at 200 MHz.

===================================================  ==================  ==================  ==================
Group driven alone                                   30 MHz              100 MHz             200 MHz
===================================================  ==================  ==================  ==================
triode loads of dhp_mult                             -0.3604 -0.1732j    -0.3094 +0.1124j    -0.1937 +0.1865j
dhp_cmfb                                             +0.2875 +0.0461j    +0.2625 -0.0781j    +0.1955 -0.1249j
tails' mirrors and gate capacitors, mode logic       +0.0637 +0.0027j    +0.0495 -0.0240j    +0.0311 -0.0341j
dhp_bias                                             +0.0226 +0.1333j    +0.0217 +0.0094j    +0.0043 -0.0032j
wiring capacitance to vdd in the core                +0.0144 +0.0040j    +0.0152 -0.0025j    +0.0138 -0.0075j
dhp_gmint and trim mirror                            +0.0002 -0.0009j    -0.0003 -0.0020j    -0.0017 -0.0034j
sum                                                  +0.0280 +0.0120j    +0.0391 +0.0152j    +0.0493 +0.0134j
rejection                                            33.27 dB            30.59 dB            28.08 dB
===================================================  ==================  ==================  ==================

The loads and dhp_cmfb carry the largest shares at every frequency, and
what they leave sets the figure: 0.147 V/V at 30 MHz, largely cancelled
by dhp_bias in quadrature, 0.058 V/V at 100 MHz and 0.062 V/V at 200 MHz.
At 200 MHz the tails and the wiring cancel most of that remainder's
quadrature part and add 0.045 V/V in phase, which leaves 0.049 V/V in
all. Both large shares act through the loads' gate
transconductance, as on ss sample 11 in 2.8, so the next change of the
low-power output starts from the balance of the loads against dhp_cmfb
near the low-power output pole (2.11).

On the core before the settling changes (commit 1e041da, the same 40
seeds) the worst figures were 32.95 dB at tt, 31.54 dB at ss and
33.30 dB at ff, all in low-power at 200 MHz, with three samples under
32 dB and none under 30 dB. The devices added in 2.9 redraw the mismatch
of every seed, so the two runs compare as distributions. The 40-seed run
takes about 1 minute of wall time with -j 8.

2.11 Lagged load gates and a quieter full-rate path
---------------------------------------------------

Failure. Supply rejection under the specification's 30 dB beyond the
sign-off's samples 1 to 20: 28.08 dB on ss sample 33 (low-power,
200 MHz), and at the crossings of 1.62 and 1.98 V with -10 and 70 C
29.36 dB (ff with low resistors and capacitors at 1.62 V and -10 C,
sample 11) and 28.76 dB (ff, 1.62 V, 70 C, sample 3), both in full-rate
at 1 MHz, with 9 of 480 crossing values under 30 dB. The rows
supply_rejection_seeds and supply_rejection_crossings of
signoff/dhowpulse.toml hold the psrr figure to 30 dB on samples 1 to 40
at tt, ss and ff and at each crossing. Runs: psrr with those rows on
commit 1560aad, extracted core.

Cause. Mismatch leaves a static differential offset at the multiplier
output, about 34 mV rms in full-rate and 19 mV in low-power over the 40
samples, so the two triode loads run at different drops and their gate
transconductances differ. In low-power near 200 MHz the outputs lag the
supply through their pole while the load gates follow vdd through the
CMFB capacitor (xcc, 0.35 pF to vdd on vgl), and the unequal gate
transconductances turn that common-mode difference into a differential
one. With the static offset nulled by an ideal DC-only source and nbq
kept quiet, ss sample 33 read 43.5 dB in full-rate and 35.3 dB in
low-power, so the offset carries most of it. In full-rate near 1 MHz two
things add: the squarer tail line nbq is filtered with a corner near
465 kHz, so it follows vdd at 1 MHz, and the received gain has already
fallen under the input high-pass corner (93 kohm on 2 pF, 0.9 MHz), which
cost 2.6 dB of gain at 1 MHz on the worst full-rate sample. In the drawn
core nbq couples to vgl (19 fF), ib_mult (15 fF) and vglb (5 fF). Runs:
psrr at ss on samples 1 to 40 of commit 1560aad with its operating points
read for the offsets, the same deck of ss sample 33 by hand with the
offset nulled and nbq held, and the coupling of nbq read from the
extracted netlist of dhp_mult (tools/coupling.py), extracted core.

Attempt A (not kept). xcc 1.35 pF with a mode-switched series resistor
(2 kohm full-rate, 8 kohm low-power), nbq shielded with its filter
resistor five times longer, and 1 pF on vcm_ref: 33.7 dB or more at every
crossing, but the larger capacitor slows the common-mode loop after a
mode change. xcc four times larger alone took fr_settle to 12 and
lp_settle to 5 (0.7 pF: 8 and 4), against 8 and 3. Runs: psrr at ss and
the crossings, seeds 1 to 40, mode_settle at ss seed 1, extracted core.

Attempt B (not kept). xcc kept, nbq shielded in the layout: full-rate fell
to 23 to 24 dB at 45 to 50 MHz, where the coupling from nbq had been
cancelling part of the loads' share. Run: psrr at ss, seeds 1 to 40,
extracted core.

Attempt C (not kept). A 1 pF capacitor switched in for full-rate only, and
the CMFB tail 1.75 times larger: fr_settle 10 on seed 1. A boost of the
CMFB current during the 400 ns bypass window instead gave 12 to 14
full-rate symbols. Runs: mode_settle at ss seed 1, extracted core.

Fix (commit 3edf982). Three changes, with the core redrawn and extracted:

- dhp_cmfb: xcc keeps 0.35 pF, and its bottom plate vgc returns to vgl
  through an 8 kohm res_high_po (xry). An nfet (xsry, gate mode_q)
  shorts xry in full-rate, so the full-rate loop and its settling are
  as before. In low-power the series resistor and the capacitance of
  vgl let the load gates lag the supply near the top of the band, as the
  outputs do, so the two follow vdd alike. dhp_cmfb gets the port
  mode_q.
- dhp_mult: the nb to nbq filter resistor xrfn goes from about 200 to
  about 600 kohm (corner near 150 kHz).
- The input bias resistors go from 93 to about 300 kohm (high-pass corner
  near 0.3 MHz) in dhp_channel and in every bench that copies the
  coupling network (psrr, bandwidth, core_bandwidth, the model bench).
  This raises the received gain at 1 MHz by about 2.2 dB on the worst
  full-rate sample and leaves the supply path as it was.

Result. CI run of commit 0edf240 on a clean clone: every row met and every
planted fault caught, supply rejection 33.26 dB on samples 1 to 20, on
samples 1 to 40 and at every crossing, all on ss sample 8 in full-rate at
1 MHz. Low-power reads 37.1 dB or more at every corner and crossing.
bandwidth_fr 616.2 MHz, bandwidth_lp 261.3 MHz, cmfb_stability
78.7 deg, power_lp 0.380 mW, trimmed_flip -4.5 mV, model_peak 5.20%,
fr_settle 7, lp_settle 2. The worst samples of seeds 1 to 40 at the three corners are
below (psrr with the seeds row, extracted core).

======  ========  ======  =========  =========
Corner  Worst     Sample  Mode       Frequency
======  ========  ======  =========  =========
tt      36.47 dB  17      full-rate  1 MHz
ss      33.26 dB  8       full-rate  1 MHz
ff      35.30 dB  28      full-rate  100 MHz
======  ========  ======  =========  =========

The full-rate shares of ss sample 8 at 1 MHz, from make psrr-shares
CORNER=ss SAMPLE=8 MODE=fr (extracted core, received-input gain 1.185),
are below in V/V. The split now gives the control pins that the bench
ties to vdd (mode in full-rate, integ) a group of their own: they
follow the supply in the whole run, and the gate of xsry is one of them,
so without that group the shares no longer added up to the whole.

====================================================  ==================
Group driven alone                                    1 MHz
====================================================  ==================
triode loads of dhp_mult                              +0.2392 -0.0389j
dhp_cmfb                                              +0.0022 +0.0135j
bias mirrors and gate capacitors of dhp_mult          -0.0060 +0.0041j
dhp_bias                                              -0.2588 +0.0302j
wiring capacitance to vdd in the core                 -0.0005 +0.0002j
dhp_gmint and trim mirror                             +0.0001 +0.0004j
control pins tied to vdd                              +0.0000 +0.0001j
sum and whole run                                     -0.0239 +0.0097j
====================================================  ==================

At 1 MHz the loads and dhp_bias (through vcm_rx, vcm_tpl and vcm_ref)
carry the large shares and cancel to 0.026 V/V. The tails' share is
0.0073 V/V, within the 0.01 V/V budget, on this sample, which is the
worst of 40 at every corner; on tt sample 17, the worst at tt, it reads
0.0138 V/V (tails-share in signoff/pending).

Other draws. signoff sim psrr with --seed 2 (the crossings only), 3, 4
and 5, 40 samples each at every corner and crossing, extracted core:
158 of the 160 samples read 31.6 dB or more at every condition. Sample
40014 reads 27.92 dB (ff, 1.62 V, -10 C, full-rate, 100 MHz) and under
30 dB at five more conditions (ff at 70 C and 1.62 V, ff at -10 C and
1.98 V, tt at -10 C and 1.62 V among them); sample 50017 reads 29.75 dB
(ss, and ss at -10 C and 1.62 V, full-rate, 1 MHz). Five changes were
tried on sample 40014 in full-rate: a series resistor on xcc in
full-rate too, more capacitance on vgl in full-rate, vgl routed away from
nbq, a cascode on the squarer tail, and 0.3 pF on vcm_ref. None was kept:
none gave 30 dB on that sample and kept the other samples and rows where
they were. An ideal emulation of a CMFB driven from the tails read
21.5 dB in full-rate. The case is listed in signoff/pending
(supply-rejection-draws).

Channel as wired. The figures above come from the psrr bench (core,
dhp_bias, coupling network and a dhp_gmint load). benches/psrr_channel.sp
(make psrr-channel) reads the channel as dhp_channel wires it: every
block on the AC supply, dhp_trim and dhp_latch on the integrator, trim
code 0, integ high, the integrator held 0.3 V under vpre by a DC-only
source, the template's 100 mV DC in series with its bias resistors, and
the gain read both from the received source and at rxi. Its extra
devices draw the mismatch in another order, so its samples are other
draws than the psrr bench's. On 40 samples at tt, ss and ff and at the
12 crossings it reads 35.66 dB at worst (ff at 1.62 V and -10 C,
sample 20, full-rate, 126 MHz), with no value under 32 dB, and the gain
read at rxi adds 0.1 to 0.3 dB. The worst of each corner is 36.58 dB at
tt (sample 23, full-rate, 8 MHz), 35.82 dB at ss (sample 35, low-power,
200 MHz) and 36.22 dB at ff (sample 13, full-rate, 9 MHz). With the
psrr bench's own draw kept (its sample 8 deck with the integrator on the
DC-only hold and dhp_trim and dhp_latch added), ss sample 8 reads 33.26
and 37.42 dB against 33.26 and 37.60 dB, and across ss samples 1 to 8 the
channel wiring moves the figures by -1.0 to +0.3 dB. Runs: psrr_channel
at tt, ss, ff and the crossings on 40 samples (600 runs, about 45 CPU
minutes), and hand runs of the psrr decks of ss samples 1 to 8, extracted
core.

3 Integrator, latch and trim
============================

3.1 Precharge too slow at ss
-----------------------------

With 6 um precharge switches the integrator nodes were still 150 mV short
of vpre at the end of the 2 ns reset phase at ss. The switches are 20 um,
with a 4 um equaliser between int_p and int_n. Run: dhp_gmint block deck
at ss, schematic.

3.2 Latch offset and hysteresis
--------------------------------

A StrongARM tail of 4 to 8 um gave 6 to 7.5 mV offset sigma, because the
input pair did not integrate long enough to outweigh the cross-coupled
devices. A 2 um tail gives 3.4 mV on 20 seeds at tt. A NAND SR latch hung
directly on the StrongARM outputs loaded them by state and added
hysteresis; inverters now drive a NOR latch. Run: dhp_latch block deck,
20 seeds at tt, schematic.

3.3 Code-dependent capacitance of the trim DAC
-----------------------------------------------

The unit drains of the selected bits add about 50 fF to one integrator
node, so the common-mode droop turned into an offset that followed the
code and made full scale 1.5 times too large. An unbiased copy of the
sources and switches is steered to the other output. Run: dhp_trim block
deck at tt, schematic.

3.4 Trim step too small for the multiplier gain
------------------------------------------------

The multiplier gain came out at 16.7 /V instead of the planned 4 /V, so a
0.41 uA unit gave only about 2 mV received-equivalent a step and 30 mV of
range, against a pre-trim spread of tens of mV. The unit is now
ib_trim/3 (about 1.55 uA), with wider units and switches so that the
sources stay saturated at 0.25 V. Run: trim bench at tt, 20 seeds,
schematic.

Attempt 1 (trimmed_flip): with the retuned step the full-rate LSB is 6.5 to
11.5 mV and the full-rate flip after trim lies within +-5.3 mV on 19 of 20
seeds. The pre-trim spread is 59.6 mV sigma against the 35 mV budget, and
one seed lies beyond the 15-step range. Run: trim bench at tt, 20 seeds,
schematic.

3.5 Low-power gain below its target
-----------------------------------

The architecture doubles the signal charge in low-power, so that one trim code
holds in both modes. In the first core the low-power differential at the
strobe for 20 mV received is 22 mV against 38 mV in full-rate, while the
trim charge per step is the same in both modes. The low-power LSB is
therefore 8.5 to 15.5 mV received-equivalent, and a code found in
full-rate leaves up to 16 mV in low-power. At 1/4 current the squarers
run in weak inversion (29 mV overdrive at tt), where their quadratic term
falls with the current, so K_m does not double as R_L does. A fix needs
the squarers to stay in strong inversion in low-power, which moves V_Z and
the full-rate operating point, and has not been made yet. Run: trim and
channel benches at tt, schematic.

3.6 Offset storage at the Gm input
----------------------------------

The multiplier outputs drive the Gm pair through series capacitors C_az.
While strobe is high a PMOS switch shorts the two gates, and it opens when
strobe falls, at the symbol boundary, where the template is 0.26% of its
peak. Each C_az then holds the static level of its output, offset
included, and the pair sees only the change since the boundary. A local
inverter drives the switch from strobe. The gates take their common level
from v_az through a high-value res_high_po leg each, so the outputs carry
no common-mode load while the switch is closed and the AC benches have an
operating point with strobe low. v_az comes from a replica of the input
device at the pair's current density, fed by a mirror of ib_gm, standing on
a headroom resistor that is four times larger in low-power. The parts are
listed below.

========================  =====================================================
Part                      Value
========================  =====================================================
C_az (xazp, xazn)         cap_mim_m3_1 10 x 10 um, 0.20 pF
Equaliser (xeq)           pfet_01v8 2/0.15 um, gate from a 1/0.5 um inverter
Gate bias leg             res_high_po 0.35 um wide, 40 + 160 + 300 + 300 um,
                          0.73 Mohm, 170 ns with the gate node
Replica (xain)            nfet_01v8 2.4/0.5 um at 5 uA (1/4 in low-power)
Headroom (xrh1, xrh2)     100 kohm, 300 kohm more in low-power
Added supply current      10 uA full-rate, 2.5 uA low-power
========================  =====================================================

The block figures follow. v_az was read with dhp_bias supplying ib_gm,
and the other rows with an ideal 10 uA (2.5 uA) ib_gm, the multiplier side
driven through 3 kohm (runs: dhp_gmint block decks at tt, ss and ff,
schematic, no mismatch). The gain is C_az/(C_az + C_gate + C_par) read as
the gate-to-input ratio, and the load is the differential input
capacitance of each input, against 20.3 fF for the direct gate of the first
cut at tt.

=======================================  ========  ========  ========
Quantity                                 tt        ss        ff
=======================================  ========  ========  ========
v_az, full-rate (V)                      1.30      1.19      1.43
v_az, low-power (V)                      1.25      1.13      1.40
Gain at 10 MHz, full-rate                0.829     0.843     0.814
Gain at 510 MHz, full-rate               0.856     0.872     0.837
Gain at 510 MHz, low-power               0.879     0.892     0.862
Load added per output, 510 MHz (fF)      9.5       9.5       9.0
Gate step left after 2 ns (of 17.8 mV)   0.95 mV   1.53 mV   0.57 mV
=======================================  ========  ========  ========

In the channel at tt with 20 mV symbols, the gates differ by 0.25 mV when
strobe rises and by 0.07 mV when it falls in full-rate (1.05 and 0.004 mV
in low-power), within the 0.2 mV of the plan. The bandwidth bench with the
new load reads 755, 618 and 866 MHz in full-rate at tt, ss and ff, against
786 and 655 MHz at tt and ss before. The channel bench decides every symbol
at tt, ss and ff (channel.errors and channel.fr_errors are 0). The power
bench reads 1.048 mW in full-rate and 0.376 mW in low-power at tt (1.055
and 0.378 mW before), because the retuned trim DAC steers 4.7 uA instead
of 23 uA, more than the 10 uA that v_az adds. The cmfb_loop bench, with
the equaliser open, gives 66.6 deg at tt. It was not run with the
equaliser closed.

Four failures were met on the way.

* With a diode as the headroom element v_az came out at 1.43 to 1.60 V, and
  at ss the PMOS feeding the replica had under 0.15 V across it. A diode
  cannot sit below its threshold, so the headroom is a resistor, switched
  with the mode so that its drop stays near 0.5 V. Run: dhp_gmint block
  deck at tt, ss and ff, schematic.
* With the current of dhp_bias instead of an ideal 10 uA, v_az at ss
  low-power was 1.08 V, under its 1.1 V floor. The headroom resistor was
  raised by 12%. Run: dhp_bias with dhp_gmint at tt, ss and ff, schematic.
* A 0.29 pF C_az with the 2 um switch left 2.1 mV of an 18 mV gate step
  after a 2 ns strobe (12%, time constant about 1 ns), because the switch
  charges C_az through the 3 kohm of the multiplier output. C_az is now
  0.2 pF, which still keeps the gain above 0.8. Run: dhp_gmint block deck
  at tt, ss and ff, schematic.
* The input load grew by 9.5 fF an output, not the 4 fF of the plan. The
  gate side of C_az carries about 35 fF (gate, switch, wiring and the
  distributed capacitance of the bias leg, 2.2 fF of it at 510 MHz), and
  the input sees it through C_az. Shortening the leg does not help,
  because the signal only reaches the first 50 to 150 um of the poly.
  Run: dhp_gmint block deck at tt, schematic.

Note that the gate common level follows each mode change. The multiplier
outputs move by about 0.15 V in common mode, C_az passes this on to the
gates, and the legs return them to v_az with the 170 ns time constant, so
the gates sit about 0.13 V off v_az for the first symbols after a change.
The channel bench decides every symbol through both changes at tt.

3.7 Residues after offset storage
---------------------------------

Each residue group was separated by running the channel with mismatch on
that group alone: the kit's mismatch was switched off, and each device of
the group got a seeded gate offset source with the kit's threshold sigma
for its size. The residue is the integrator differential at the strobe at
zero received amplitude and code 0, read in the last full-rate symbol and
the third low-power symbol, and divided by the differential for 20 mV
received (1.596 mV/mV in full-rate, 1.319 in low-power) to give a
received-equivalent flip. The latch has no integrator signature, so its
offset was read in a block deck (dhp_latch fed from 0.5 pF nodes through
2 kohm, a 0.25 mV staircase, common level 1.34 and 1.26 V) and divided by
the same gains. The full run has the kit's mismatch on every device,
resistors and capacitors included, and leaves the latch out. Runs: 20 seeds
at tt each, schematic.

The spread of each group follows, as sigma over the 20 seeds.

====================================  =====================  =========  =========
Group                                 Devices                Full-rate  Low-power
====================================  =====================  =========  =========
V_Z offsets times the squarer bias    xm1 to xm8             1.60 mV    1.07 mV
Template-squared feedthrough          xm9 to xm12            1.24 mV    1.01 mV
Loads and CMFB                        xml1, xml2, dhp_cmfb   0.48 mV    0.07 mV
Gm pair and its switches              xinp, xinn, xsp, xsn,  4.33 mV    5.20 mV
                                      xpp, xpn, xpe
Gm degeneration resistors             xr1p/n, xr2p/n         0.84 mV    3.81 mV
Equaliser switch, threshold only      xeq                    < 0.01 mV  < 0.01 mV
Latch                                 dhp_latch              2.04 mV    2.40 mV
Every device, latch left out          kit mismatch           5.23 mV    7.09 mV
====================================  =====================  =========  =========

The degeneration resistors were given seeded series resistors with the
kit's body and head sigma (about 11 ohm for xr1, 129 ohm for xr2), because
their mismatch cannot be switched on alone. The groups add in quadrature to
4.9 mV in full-rate and 6.6 mV in low-power, and the rest of the full run
(bias mirrors, averaging resistors, capacitors) makes up the difference.
With the latch added, the full run gives 5.6 mV in full-rate, as the trim
bench does (5.66 mV).

The equaliser's own threshold mismatch moves no charge differentially,
since both gates see the same switch. Its injection turns differential
only through the mismatch of the gate nodes' capacitance. The channel
charge of the 2 um switch is about 1.3 fC, half of it 2.7 mV of common
mode on each gate, and a 2% capacitance mismatch leaves about 0.05 mV,
near 0.1 mV received-equivalent. This is an estimate and is included in
the full run.

The multiplier groups are smaller than the plan expected (3 to 7 mV and
about 3 mV), and the Gm pair (4.3 mV against about 4 mV) dominates. The
charge-domain groups scale with the 1.21 ratio of the full-rate to the
low-power signal gain, as they should. The low-power degeneration resistor
xr2 (0.35 by 3.35 um) is the one large term that appears in a single mode,
so it sets most of the 3.3 mV sigma by which the two modes' flips differ.
A wider xr2 of the same value is the lever if the one-code flip must
shrink.

3.8 One trim code for both modes
--------------------------------

The trim bench runs one transient a seed under the search controller
(dhp_trim_search in d_cosim). Each decision is read, and the next
amplitude and code set, on the clock edge that ends the strobe phase, so
that every change falls at the symbol boundary while the gates are being
released. The first cut set them 1 ns into the reset phase. The steps of
this version are listed below in the order that they ran, and 4.12 gives
the present ones.

=======================  =======  ==========  ===========  ======================
Step                     Mode     Symbols     Range        Result
=======================  =======  ==========  ===========  ======================
Warm-up                  fr       4                        none
Flip at code 0           fr       7           +-64 mV      raw_flip_mv
Code nearest zero flip   fr       5                        near_code
Flip at that code        fr       5           +-16 mV      fr_near_flip_mv
Change and settling      fr, lp   1 + 3                    none
Flip at that code        lp       5           +-16 mV      lp_near_flip_mv, code
Flip at the one code     lp       5           +-16 mV      lp_flip_mv, flip_mv
Change and settling      lp, fr   1 + 29                   none
Flip at the one code     fr       5           +-16 mV      fr_flip_mv, flip_mv
=======================  =======  ==========  ===========  ======================

Every bisection ends on a 1 mV interval and prints its centre. A search
whose last interval still touches an edge of its range prints
"NAME: out of range" and no figure, so the outermost millivolt of each
range counts as out of range. The flip at code 0 also prints
raw_out_of_range (0 or 1), and pretrim_spread is the sigma of the values
inside the range. The +-64 mV range spans 7.5 sigma of the spread. The
+-16 mV ranges are twice the specification's 8 mV, and a low-power flip
beyond 16 mV at the full-rate code cannot be brought within 8 mV in both
modes by any code, because the two modes' steps differ by only 40%.

The one code is the code that makes the larger of the two modes' flips
smallest. It is chosen from the two flips at the full-rate code and the
expected step of each mode (2.5 and 3.5 mV, parameters of the controller),
and both flips are then measured again at the code chosen. The full-rate
LSB was measured as 1.8 to 3.0 mV (mean 2.2 mV) from the flip at code 0
and at the code found, on the nine seeds whose code is 2 or more in
magnitude. The low-power LSB is 2.0 to 3.5 mV (mean 2.8 mV) on the seeds
whose one code differs from the full-rate code. The ratio agrees with the
signal gains of 1.596 and 1.319 mV at the strobe for each mV received,
because the trim charge a step is the same in both modes.

The LSB figures above are those of the schematic core with the unit at
ib_trim/15, and Attempt 3 below gives the present ones. The unit of
dhp_trim is now ib_trim/20 (about 0.24 uA).

The bench runs 22 full-rate, 14 low-power and 34 full-rate symbols
(1127.5 ns). With 837.5 ns it took 156 to 175 s of analysis a seed at tt,
four runs at a time, and with 1127.5 ns 355 to 395 s, eight runs at a
time.

Attempt 2 (trimmed_flip): with storage and one code chosen for both modes,
every flip after trim lies within +-3.5 mV (worst full-rate -3.5 mV on
seed 4 and +3.5 mV on seed 13, worst low-power -3.5 mV on seed 11). The
pre-trim spread is 5.66 mV sigma with no search out of range, the codes run
from -9 to +5, and the one code differs from the full-rate code on 9 of 20
seeds. At the full-rate code the two modes' flips differ by 3.3 mV sigma
(-5 to +8 mV). Run: trim bench at tt, 20 seeds, schematic.

One failure of the bench was met. The first search plan ended its last
full-rate bisection one symbol after the end of the stimulus, because the
change back to full-rate takes one symbol more than the count of settling
symbols, so no full-rate flip was printed at the one code. The plan now
has nine full-rate symbols at the end, and the controller test stops its
ideal run where the trim bench stops, so that a plan too short fails
there.

Attempt 3 (trimmed_flip): on the extracted core, with the subtractor tail
and CMFB drop of 5.3, the sign-off run gave flips from -8.5 to +8.5 mV, and
five of 20 seeds missed (seeds 7, 18 and 19 at -8.5 mV and seeds 10 and 15
at +8.5 mV, all in full-rate). Two causes showed in the seeds' logs. The
steps had grown to about 3.2 mV in full-rate and 4.4 mV in low-power,
because the received gain fell, while the controller still expected 2.5
and 3 mV, so the code chosen overshot by one or two steps. The full-rate
flip read after the return from low-power also differed from the flip at
the same code before the change by up to 5 mV (seed 6), because the Gm
gates were still returning to v_az (3.6). The unit is now ib_trim/20, the
expected low-power step 3.5 mV, and the controller skips 28 full-rate
symbols (about 300 ns) after the return and 2 low-power symbols after the
change. Every flip after trim then lies from -5.5 to +6.5 mV (worst
full-rate -5.5 mV on seed 9, worst low-power +6.5 mV on seed 1), the flip
at the return agrees with the flip before the change on every seed whose
code did not change, and no search ended out of range. The pre-trim
spread is 8.55 mV sigma, and the full-rate step, read from the flip at
code 0 and at the code found on the seeds with a code of 4 or more in
magnitude, is 1.9 to 2.8 mV (mean 2.4 mV), so 15 steps cover 4.2 sigma at
the mean step and 3.3 sigma at the smallest. Runs: sign-off run (trim
bench, 20 seeds at tt) and the trim bench alone at tt, 20 seeds, extracted
core.

4 Benches
=========

4.1 Time-step failure in low-power
-----------------------------------

The power bench stopped with "timestep too small" at a clock edge in
low-power, with any trim code. A 10 ps limit on the time step cleared it,
so every transient channel bench used it. Run: power bench at tt,
schematic.

On the present circuit the limit is 50 ps. With it, the trim bench gave
the same codes and flips on seeds 1 and 2 at tt (150 s a run against
400 s), the channel bench at ss the same decisions with the strobe levels
within 0.05 mV, ripple at ss within 0.01 mV, and power the same figures at
tt. The power bench ran at tt, ss and ff and ripple at ss with no time-step
failure. A limit of 25 ps gave the same trim results in 215 s and no limit
(100 ps print step) in 117 s. Runs: signoff sim at tt and ss, two seeds for
trim, schematic with the extracted core.

4.2 Offset settling after a mode change
----------------------------------------

In the trim bench the integrator differential for a zero input drifted by
about 90 mV over 560 ns after the change to low-power on one seed, so the
low-power flip points and steps were wrong. The multiplier output common
mode overshoots to 1.72 V against 1.65 V and creeps back with a time
constant of 100 to 150 ns, and with mismatch the differential offset
follows it. Run: trim bench seed 2 at tt with the integrator and
multiplier outputs saved, schematic.

Three causes were found in block decks with mismatch on. The switched-off
units of dhp_bias returned their channel charge to the mirror line, which
took over 100 ns to recover and carried ib_mult, ib_trim and vcm_ref with
it. The CMFB loop ran at 1/4 current in low-power, with a unity-gain
frequency of 3 MHz and 2.5 uA to slew 0.8 pF by 0.26 V. The 0.8 pF gate
capacitors on the mirror lines of dhp_mult were charged by 2.5 uA diodes.
The switched units of ib_mult, ib_trim and the vcm_ref sink are now
steered to a dump instead of being cut. ib_cmfb keeps 5 uA in both modes,
and the CMFB compensation is 0.17 pF with a narrower input pair (unity
gain at 40 to 63 MHz, phase margin 66 deg or more). The mirror gate
capacitors of dhp_mult are 0.3 pF, with 20 uA in the NMOS reference. The
offset and the common mode now settle within 2% in 48 to 63 ns going to
low-power and in 26 to 37 ns going back, at tt, ss and ff. Low-power
supply current rose by 36 uA. Run: mode-change deck of dhp_bias with
dhp_core at tt, ss and ff, seeds 2 and 5, schematic.

Attempt 2 (supply_rejection): the smaller mirror gate capacitors cost
about 3.5 dB of the full-rate median, and with them restored full-rate
settling misses 40 ns. The worst of 20 seeds at tt moved from 21.5 to
23.4 dB in the block deck. Run: psrr deck at tt, 20 seeds, schematic.

4.3 Power read before the bias had settled
-------------------------------------------

The first power bench averaged its full-rate window from 26 ns, while the
supply current was still rising after the start. The sequencer's outputs
are low at the operating point, so every run starts in low-power and
changes to full-rate at the first clock edge. The power bench now skips
eight full-rate symbols, and the channel, trim and shift benches skip
four. Run: power bench at tt, schematic.

4.4 Two Verilator libraries in one run
---------------------------------------

The first trim bench loaded the sequencer and the search controller as two
d_cosim libraries, and ngspice crashed at the start, because both
libraries define classes of the same name. The trim bench now runs one
model, dhp_trim_search_cosim, which holds both. Run: trim search deck on an
ideal comparator (tests/cases/trim_search_ideal.sp).

4.5 Correlation over template shifts
-------------------------------------

The shift stretch row reads 0.32 against 0.1 at tt, and the measured curve
is not symmetric in the shift (0.88 at -2.5 ns against 0.19 at +2.5 ns on
the first core). A template cut at the symbol edges was ruled out: whole
pulses from a PWL source gave the same figure. A window misplaced against
the pulse does not fit the curve either. The cause is not found yet; the
multiplier's response to the 200 mV template and the Gm stage's range are
the next suspects. Run: shift bench at tt, schematic.

With offset storage and the extracted core the row reads 0.48 at tt.

The cause is a delay between the multiplier's two inputs. The template
reaches the squarers through the subtractor current and the V_Z node,
while the received pulse reaches them through the followers alone, so the
template path is the slower one (-3 dB at 760 MHz against 1320 MHz, group
delay at 450 MHz 214 ps against 135 ps, full-rate at tt). The
autocorrelation of the eighth-derivative pulse falls from 1 to 0.13 within
0.5 ns, so a small skew moves the normalised curve a long way and makes it
lopsided. A fit of the ideal curve with a skew d and a window offset w to
the 13 measured points gives d = 0.16 ns (template late) and w = 0.2 ns
(product late against the window), with a worst difference of 0.036. With
d = 0 no window offset brings the fit under 0.47. The shift bench was then
run with every template pulse 0.16 ns earlier at the source, and the row
read 0.040 against 0.1. The measured curve is then symmetric within
0.04.

The skew is a property of the multiplier, so the bench keeps the template
and the received pulse aligned at the pins, and the stretch row stays
missed at 0.48. In use, the template must lead the received pulse at the
pins by about 0.16 ns in full-rate for the correlation peak, which the
template delay search of a later revision can set. Matching the received
path's delay to the template's would need about 5 kohm in series with the
follower gates or picofarads at the inputs, with their noise or area, and
was not tried. Runs: bandwidth at tt with the group delays read from the
AC response, shift at tt with the template advanced (scratch copy of
tools/stimulus.py, not committed), schematic with the extracted core.

4.6 Decisions scored on the SR latch alone
------------------------------------------

The channel bench first judged each symbol by the level of dec after the
strobe phase. If the StrongARM failed to resolve, the SR latch would keep
the previous decision, which counts as correct whenever the bit repeats.
The channel, ripple and shift benches now save both StrongARM outputs, and
tools/channel_post.py counts a symbol as decided only when one output lies
within 20% of vdd and the other within 20% of ground 50 ps before strobe
falls, in the direction that dec then holds. A synthetic symbol that never
splits, with dec holding the right level, is counted as an error in
tests/test_channel_post.py. The channel bench at tt decided every symbol
with the StrongARM split in each. Run: channel bench at tt, schematic.

4.7 Trim charge under supply ripple
-----------------------------------

The trim_ripple bench runs two equal channels from the same sequencer and
pins, one on a flat supply and one under the 100 mV p-p 37 MHz square
ripple, at 1.67 and 1.93 V. Two symbols of each mode carry 20 mV pulses at
code 0 and give the received gain. The others carry no pulse at code +15
or -15, so the two channels' integrators differ there only by the charge
that the ripple moved, which is printed in received-equivalent mV. Its row
holds it to 2 mV.

The first version compared the rippled trim path, built from dhp_bias,
dhp_gmint, dhp_trim and dhp_latch alone, with the rig's whole channel.
With the ripple source set to zero it still read 4.3 mV at ff, because
without the multiplier the Gm inputs sat at another common level and the
droop, and with it the trim cells' V_SD, differed. Both channels are now
whole. Run: trim_ripple at ff, 1.93 V, by hand with the ripple at zero,
schematic.

With the trim unit of ib_trim/3 the ripple moved up to 13.1 mV at tt and
1.67 V in full-rate, about 10% of the code's charge. With the unit at
ib_trim/15 the worst was 1.18 mV (ff, 1.67 V, full-rate), and with the
present ib_trim/20 it is 0.85 mV (ff, 1.67 V, full-rate) and under
0.15 mV in low-power. Runs: trim_ripple at tt (first version), at tt, ss
and ff by hand and in the sign-off run of the README (present version),
schematic with the extracted core.

4.8 CI time
-----------

The CI runs took 40 to 41 minutes of wall time and 270 to 290 CPU minutes
on 8 cores, against an aim of 30 minutes. The trim bench was 1127.5 ns long
since Attempt 3 of 3.8, and its 20 runs took 8 minutes each on average
with eight runs at a time (160 CPU minutes). The cause was the 10 ps step
limit of every transient bench (4.1), not the length of the runs. With a
50 ps limit the CI run on a clean clone took 19 minutes of wall time, of
which the channel configuration took 1101 s, and the benches' ngspice time
summed to 134 CPU minutes (trim 86, trim_ripple 17, ripple 13, channel 6,
shift 5, psrr 5). Other work was running on the machine at the same time.
With the model bench, the logic bench and the flow added, the CI run of
570e1ca took 12 minutes 53 s of wall time and 83 CPU minutes, and five
later runs took 14 to 23 minutes with the same figures (the trim bench's
20 runs summed to 41 to 83 CPU minutes as the machine's load changed).
Run: CI on a
clean clone (tools/run_times.py prints each bench's time, and the wall
time of each command bench's run).

After the settled-channel change the CI run on a clean clone took 52.8
minutes of wall time, and the analysis times of its runs summed to about
300 minutes (trim 149, trim_ripple 44, ripple 38, channel 19, shift 14,
psrr 13, model 12, fault reruns 7), against 30 minutes and 180 CPU
minutes. ngspice's analysis time is the wall clock of its run, not its
CPU time: the 60 ns deck below, sharing its core with a busy loop, read
58.2 s of analysis time for 30.2 s of CPU. Standalone, a trim seed takes
about 140 s and the channel bench at ss 141 to 160 s, so most of that sum
is runs that waited for a core while other work shared the machine.

The table below gives the mean analysis time of a 60 ns piece of the
channel deck at ss (Sparse, 50 ps step limit) when N identical copies are
started together on the 8 cores. Other work was running when the window
opened (three to four ngspice runs of other benches, load average 5.5 to
6.3), and most of it had ended before the runs of 6 and 8.

===  ===============================  ==============
N    Mean analysis time               Against one
===  ===============================  ==============
1    16.6 s first, 16.1 s last        1.00
4    16.5 s                           1.01
6    17.7 s                           1.08
8    17.9 s                           1.10
===  ===============================  ==============

Eight runs on eight otherwise idle cores therefore cost about 10% each,
while every run beyond the free cores stretches all of them in
proportion. With -j 8, the default of signoff run, the summed time is
about 1.1 times the standalone CPU time and the wall time is the lowest.
The standalone CPU time of the channel configuration's runs is estimated
from the times below at about 120 minutes before the changes below and
85 minutes after them, of which the trim bench's 20 seeds take 47, so
-j 8 stays within 180 minutes unless other work keeps more than about
eight runs going beside it. A lower -j does not shorten the wall time,
and it lowers the summed time only when other work holds cores.
tools/run_times.py prints that sum over both configurations as its last
line. Run: hand runs of the copied channel deck at ss, commit 1e041da.

The benches below were made cheaper without changing what they check.
Every deck now uses KLU, which takes the same timepoints and Newton
iterations as Sparse at about half the time an iteration (channel at ss:
82,205 iterations in 160.5 s with Sparse, 82,201 in 82.1 s with KLU). The
transient benches take a 100 ps step limit in place of 50 ps, so the
channel at ss needs 20,757 timepoints against 26,683. The shift bench
drove its shifted template from a PWL with a point every 20 ps, and each
point is a breakpoint, so its transient averaged 4.3 ps a step (71,385
timepoints over 307 ns). A B-source now sums the whole shifted pulses,
and the run takes 8,235 timepoints. The table gives each bench at one
corner before and after (extracted core). The channel pair and the
trim_ripple pair at ss and 1.93 V ran side by side, and the others at
different times of a shared machine, so their times scatter by about 30%.

===========  ===============  ==============  ==============  ==========================================================
Bench        Corner           Before          After           Figures, before and after
===========  ===============  ==============  ==============  ==========================================================
channel      ss               160.5 s         67.3 s          fr_min_diff 20.753 and 20.777 mV, lp_min_diff 12.927 and
                                                              12.926 mV, fr_droop 0.1793 and 0.1795 V, no errors
ripple       ss, 1.67 V       161.2 s         82.2 s          fr_min_diff 20.046 and 20.068 mV, lp_min_diff 11.856 and
                                                              11.855 mV, no errors
ripple       ss, 1.93 V       160.8 s         75.5 s          fr_min_diff 20.744 and 20.771 mV, lp_min_diff 11.068 and
                                                              11.067 mV, no errors
trim_ripple  ss, 1.67 V       206.8 s         105.9 s         moved 0.8005 and 0.8009 mV
trim_ripple  ss, 1.93 V       202.4 s         82.2 s          moved 0.8484 and 0.8485 mV
trim_ripple  ff, 1.67 V       210.1 s         76.7 s          moved 1.1849 and 1.1854 mV
trim_ripple  ff, 1.93 V       203.2 s         77.5 s          moved 1.1908 and 1.1908 mV
shift        ss               411.4 s         34.1 s          max_deviation 0.5924 and 0.5960
psrr         ss, 20 seeds     236.9 s, sum    88.0 s, sum     worst 31.865 and 31.865 dB, largest change of a seed 0.006 dB
power        tt               134.4 s         55.5 s          fr 1.0802 and 1.0803 mW, lp 0.3839 and 0.3839 mW
bandwidth    ss               22.8 s          8.1 s           fr 617.26 and 617.26 MHz, lp 261.63 and 261.63 MHz
===========  ===============  ==============  ==============  ==========================================================

No figure moved by more than its resolution (0.05 mV for a level at the
strobe, which is how far the 50 ps limit lay from a 10 ps limit, 0.01 dB,
0.001 mW and 0.01 of the normalised correlation). Single symbols moved by
up to 0.09 mV, the largest in the fourth symbol after the return to
full-rate. The warm-up groups were kept. With KLU the first two symbols
after reset read 1.40 and 0.41 mV away from the Sparse run, because the
two solvers settle the operating point at slightly different levels, and
from the third symbol on they agree within 0.11 mV. A shorter warm-up
would save about 1% of a channel run and move the PRBS bits under the
scored groups, which moves the smallest differential by more than its
resolution. At tt and ff the changed benches keep every row they hold
(no wrong decisions, supply rejection 33.29 and 33.30 dB on 20 seeds,
trim_ripple 1.19 mV worst at ff and 1.93 V), and their runs take 68 to 74 s
(channel, ripple), 77 to 99 s (trim_ripple) and 31 s (shift). The trim
bench keeps Sparse and its 50 ps limit in this revision. Hand runs of its
seeds 1 and 2 at tt with KLU and a 100 ps limit printed every figure of
the Sparse runs (raw flip, codes, flips and steps in both modes) in 70
and 72 s against 176 and 185 s. Run: channel,
ripple, trim_ripple, shift, psrr and bandwidth at ss, tt and ff and power
at tt (signoff sim), before on commit 1e041da and after on the decks of
commit 684fd54, trim at tt on seeds 1 and 2, and the side-by-side pairs,
the ff trim_ripple runs before the change and the trim runs with KLU by
hand from their run folders.

The trim bench and the channel deck of the model bench now take KLU and
the 100 ps limit too. With them, the settling changes of 2.9 and the
counts of 8 and 3, the CI run of commit 1af9b6c on a clean clone took
16 minutes 5 s of wall time on 8 cores, of which 922 s went to the
channel configuration, and its deck runs summed to 60.2 minutes of
analysis. The table gives each bench's share, from the table that .ci/run
prints. The planted faults' reruns (338 s of wall time) are not in it.

===========  ======  =============
Bench        Runs    Analysis (s)
===========  ======  =============
trim         20      1344
mode_settle  6       784
trim_ripple  6       578
ripple       6       400
model        3       383 (wall)
channel      3       196
psrr         60      115
logic_flow   1       90 (wall)
power        1       79
cmfb_loop    3       49
shift        1       37
others       10      30
===========  ======  =============

Against the CI run of commit fc6283a (52.8 minutes of wall time and about
300 analysis minutes), the trim bench fell from 149 to 22 minutes: the
shorter counts and the skipped low-power search shorten its plan, and KLU
with the 100 ps limit halves the time of each symbol.

4.9 Operating point on the extracted core
-----------------------------------------

Once dhp_mult and dhp_cmfb had their layout keys, the oppoint bench
stopped with "no such device" at every corner, because it reads overdrives
from device probes and the extracted netlist renumbers its devices. make
oppoint now runs the bench with --schematic, so the operating-point table
comes from the schematic without wire loads. Run: oppoint at ss_rc_low
through benches/crossings.toml, extracted core and schematic.

4.10 Return to full-rate in the trim search
-------------------------------------------

The trim search waited 28 full-rate symbols after its return from
low-power, because the Gm gates follow the change of v_az between the
modes through their 0.73 Mohm legs only, with a 170 ns time constant, and
that moved the full-rate flip by up to 5 mV. Both gates now return to v_az
through 1/0.15 um PMOS switches (xcmp, xcmn) while strobe is high, as the
equaliser does, so the common level is restored in every strobe. This
adds the common-mode load of D3 of the design review for the strobe
alone, and the CMFB margin with the equaliser closed stays at 80.2 deg at
ss (cmfb_loop, schematic). On trim bench seed 2 at tt the full-rate flip
after the return read 1.5 mV after 28 settling symbols and after 4 (two
runs of the same sample, schematic), so the search now waits 4 symbols.
The search also ends the run once it has printed its last figure, and
skips the return to full-rate where the low-power search keeps the
full-rate code, because the full-rate flip at that code is already
known. The trim plan fell from 70 to 48 symbols (1127.5 to 906.5 ns).
Run: trim bench at tt, seeds 1 and 2, SETTLE_FR of 28 and 4, schematic.

4.11 Trim search and the filtered tail lines
-------------------------------------------

The trim search's waits after each mode change (2 low-power symbols, then
4 full-rate symbols after the return, 4.10) were set before the tail lines
of dhp_mult were filtered. With the filters the multiplier offset takes
7.8 to 17.4 full-rate symbols to settle after the return and 3.0 to 7.3
low-power symbols after a change to low-power (2.5). In the CI sign-off
run of 33842ab the full-rate flip after a two-code move read +8.5 mV on
seed 5 and -8.5 mV on seeds 8 and 9, 4 to 5 mV off what the full-rate step
predicts, in opposite directions, against the +-8 mV row. The search now
waits as long as the valid flag does (4.12). Run: trim bench at tt, 20
seeds, extracted core (CI sign-off run).

4.12 Trim search on settled symbols
-----------------------------------

The trim search skips the symbols that the valid flag skips: RESET_SETTLE
full-rate symbols after reset, LP_SETTLE low-power symbols after the
change to low-power and FR_SETTLE full-rate symbols after the return. It
takes the counts from rtl/dhp_settle_pkg.sv, and the trim plan of
tools/stimulus.py takes them from SETTLE_SYMBOLS, which a test holds
equal. With 18 and 8 symbols in the old order of steps the plan would
have grown from 906.5 to about 1290 ns, about 200 s of ngspice a seed.
Three changes keep it shorter, and each cuts low-power symbols first,
because a low-power symbol takes four times as long.

- The mode pin changes one symbol ahead of the last step of a search that
  a change of mode follows. The sequencer takes the pin at the end of that
  step, so no symbol is spent in the old mode.
- Where the one code equals the full-rate code, the low-power flip at the
  full-rate code is already the flip at the one code, and the run ends
  there. The old search ran the low-power bisection again at the same
  code.
- Where the code differs, the flips at the one code are bisected within
  +-8 mV of the flip predicted from the flip at the full-rate code and the
  expected step (4 steps to 1 mV, against 5 over +-16 mV). A search that
  ends at an edge of that range prints no figure and "out of range".

The longest plan and the shortest run follow, in symbols and ns. The run
ends once the last figure is printed.

==================================  ===========================  ===========================
Counts (reset, fr, lp)              Code kept                    Code changed
==================================  ===========================  ===========================
2, 18, 8                            19 fr + 13 lp, 710 ns        19 fr + 17 lp + 22 fr, 1090 ns
2, 6, 3                             19 fr + 8 lp, 510 ns         19 fr + 12 lp + 10 fr, 770 ns
==================================  ===========================  ===========================

Seeds 1 and 2 both change their code. With counts of 2, 18 and 8 each
took 180 s of analysis, two runs side by side, and with 2, 6 and 3 seed 2
took 133 s with the machine under the same load. The old plan took 141 s.
On this circuit the shorter counts moved seed 2's low-power flip at the
full-rate code from 3.5 to 4.5 mV and seed 1's full-rate flip at the one
code from 1.5 to 2.5 mV, so they wait for the settling that the circuit
is still to gain. Runs: trim bench at tt, seeds 1 and 2, extracted core,
with each set of counts.

On all 20 seeds at tt with counts of 2, 18 and 8, before the settling
changes of 2.9, every flip after trim lay from -6.0 to +4.0 mV, and the
20 runs took 129 to 244 s of analysis each (Sparse, 50 ps limit, three
side by side with other work on the machine). Run: `signoff sim
signoff/dhowpulse.toml trim --corner tt -j 3`, extracted core.

With the settling changes the counts are 2, 8 and 3 (2.9), and the trim
bench runs with KLU and a 100 ps step limit (4.8). On the 20 seeds at tt
every flip after trim lies from -3.5 to +4.5 mV (worst +4.5 mV in
full-rate on seed 12, worst low-power +3.5 mV on seeds 1 and 3), and no
search ended out of range. The one code differs from the full-rate code
on 15 seeds. The pre-trim spread is 6.73 mV sigma, with raw flips from
-15.5 to +13.5 mV. The 20 runs took 42 to 97 s of analysis each and
23 CPU minutes in all. Run: CI sign-off run of commit 1af9b6c, trim bench
at tt, extracted core.

4.13 First symbol after each change
-----------------------------------

The channel bench prints the signed differential at the strobe of the
first symbol after reset (reset_first_diff_mv) and the smallest of the
first symbols after each change into each mode (lp_first_diff_mv and
fr_first_diff_mv), so that a circuit change that shortens the settling
shows in every run. The figures follow in mV for a 20 mV pulse, first before the settling
changes of 2.9 (channel bench at tt, ss and ff with the counts of 2, 18
and 8, extracted core) and then after them (CI sign-off run of commit
1af9b6c). The settled symbols read about 19 to 21 mV in full-rate and
17 to 18 mV in low-power.

======================  =======  =======  =======  =======  =======  =======
Figure                  tt       ss       ff       tt       ss       ff
                        before   before   before   after    after    after
======================  =======  =======  =======  =======  =======  =======
reset_first_diff_mv     20.84    21.37    19.80    20.88    21.81    19.85
lp_first_diff_mv        23.63    39.16    18.13    11.52    9.19     16.06
fr_first_diff_mv        4.65     3.08     7.06     6.99     3.70     11.22
======================  =======  =======  =======  =======  =======  =======

The first symbol after reset is settled at every corner. The first
low-power symbol now carries 53 to 92% of the settled differential
(9.19 mV against about 17.4 mV at ss), where it carried up to twice it
before. The first two
full-rate symbols after the return still carry a differential of the
right sign but far from the settled one (3.70 and 0.64 mV at ss, with
the integrator drooping 0.04 and -0.01 V against 0.18 V settled, and
6.99 and 73.7 mV at tt), because the Gm gates and ib_gm start from their
low-power levels and the b-segments switch on ahead of the tail current.
Both lie inside the 8 symbols that the
valid flag skips. Runs: channel bench at tt, ss and ff, extracted core.

5 Core layout
=============

5.1 Narrow fingers lowered the multiplier gain
-----------------------------------------------

The first drawn core split each squarer into four 1.5 um fingers and each
load into four 0.75 um fingers. The extracted core gave 2.1 dB of gain at
tt against 4.2 dB on the schematic, because the narrow devices have a
weaker drive than the wide ones that the schematic simulates. The same
split on the schematic alone (w=1.5 m=4 for the squarers, w=0.75 m=4 for
the loads) lost 1.6 dB and 0.6 dB. The squarers are now two 3 um fingers
each, in one row whose drains are shared by the devices of the same output
(ABCD DCBA), and the loads are single 3 um devices side by side. The
extracted gain is 3.5 dB at tt. The subtractors and followers keep 4 um
fingers, which moved neither gain nor bandwidth on the schematic once the
junction areas were scaled with them. Run: core_bandwidth at tt, extracted
core, and the same deck on the schematic with the split devices.

5.2 Junction area lumped on shorted dummies
--------------------------------------------

With shorted dummy devices at the ends of every diffusion, Magic gave the
whole p+ area of vss (76 um2 and 516 um of edge, mostly the substrate tie
rings) to the source of one dummy in the n-well of follower xm5, whose
body is z1. That put a false junction between vss and z1, and the template
path fell to 400 MHz at tt. The dummies are now poly lines beside each
diffusion, with no device under them, so every junction area in the
extracted netlist belongs to a real device. The long gate capacitors
xcib and xcnb have no dummies. Run: core_bandwidth at tt, extracted core,
and the extracted netlist of dhp_mult.

5.3 Core bandwidth after extraction
------------------------------------

Attempt 1 (core_bandwidth_fr): the first drawn core ran every track to
met3 straps at the left edge of the cell and placed the loads in the top
row, far from the squarers. It gave 417 MHz at tt from the template input,
with 12 fF between out_p and out_n and 38 fF on each V_Z node. Run:
core_bandwidth at tt, extracted core.

Attempt 2 (core_bandwidth_fr): each strap now sits near the middle of its
net's terminals, the loads sit beside the squarers so that out_p and out_n
stay in the lowest channel, the followers form a 2 x 4 common-centroid
array around the subtractors, which sit over the squarers, and signal
tracks are spaced further from their neighbours. With the changes of 5.1
and 5.2 and smaller ring gaps and channel margins, the core gives 645 MHz at
tt, 542 MHz at ss and 739 MHz at ff (schematic without wire loads: 787, 657
and 888 MHz). The bandwidth bench of signoff/dhowpulse.toml on the
extracted core gives 541 MHz at ss for bandwidth_fr and 229 MHz for
bandwidth_lp. Each V_Z node still
carries about 31 fF, half of it to vss through the two n-wells of its
follower, and each output about 7 fF in dhp_mult. With all extracted
wiring removed the template path reaches 900 MHz at tt, so the layout
costs about 30%. The schematic holds only 9% of margin at ss, so the row
needs more bandwidth from the sizing as well as from the layout. The rows
core_bandwidth_fr and bandwidth_fr are listed in signoff/pending. Run:
core_bandwidth at tt, ss and ff, extracted core and schematic, and
bandwidth at ss through signoff/dhowpulse.toml, extracted core.

Attempt 3 (core_bandwidth_fr): the template path is the slower one, and
added capacitance showed where it is set. 15 fF more on each output took
the extracted core from 597 to 517 MHz at ss, and 15 fF more on each V_Z
node took it to 537 MHz, so both the output pole and the V_Z pole count.
The subtractor tail is now 160 uA (xmt m=16), which raises the followers'
transconductance and so the V_Z pole, and the CMFB reference drop is
0.24 V (0.12 V in low-power), which lowers R_L. Each was tried first on a
copy of the extracted netlist at ss (tail alone 631 MHz, both 669 MHz,
pass-band gain 1 dB lower). With both, and with the C_az load of dhp_gmint
(3.6), the core gives 760 MHz at tt, 640 MHz at ss and 879 MHz at ff.
The extra tail current
costs 20 uA in full-rate and 5 uA in low-power. Runs: core_bandwidth at
tt, ss and ff, extracted core, and copies of its ss deck by hand.

5.4 CMFB phase margin after extraction
---------------------------------------

With the first floorplan of dhp_cmfb the extracted loop had 56 to 57 deg of
phase margin at every corner, against 67.8 deg or more on the schematic.
Removing the extracted capacitance of one net at a time showed cms as the
main cause (9 fF, worth 9 deg at ff), then cm and da. cms is the source of
a narrow level-shift follower at 2.5 uA, so its pole sits near the loop's
unity gain. The pair now sits in the lowest row with its gates in the same
channel as the level-shift sources and sink drains, and the sense
resistors have their common end on the side of the level shift. The
extracted loop gives 61.8 deg at tt, 60.5 deg at ss (low-power) and
61.0 deg at ff. The margin over the 60 deg row is small, so a change of
the CMFB sizing must be checked on the extracted core. Run: cmfb_loop at
tt, ss and ff through signoff/dhowpulse.toml, extracted core and schematic.

5.5 Coupling of the split loads and the offset loop
----------------------------------------------------

The load segments were first drawn with the switched segment's gate (vglb)
on the inner side, next to the outer squarer fingers, which are z1's. vglb
then coupled 0.175 fF onto z1 and 0.046 fF onto z4, and with the segments
swapped vgl did the same (0.185 against 0.059 fF). A vss stub now rises
from each side of the squarer ring to the shield track between the gate
lines and the V_Z tracks, which brings the spread to 0.054 fF for vgl and
0.044 fF for vglb. It adds 0.37 fF of vss onto z1. Run: make coupling
after the sign-off run of signoff/dhowpulse_core.toml.

The same drawing coupled 1.202 fF from vdd onto out_p and 1.072 fF onto
out_n (0.130 fF apart), because the stubs of out_p ran one track further
down between the vdd stubs of the two segments. The load drains now run
on to the lower of the two output tracks, which gives 1.193 and 1.273 fF
(0.079 fF apart). Run: as above.

In the first drawing of dhp_offset a sense strap placed near the middle of
its terminals ran the sense_p track under out_n (0.22 fF) and left vdd
onto the outputs 0.09 fF apart. The sense and supply straps now come in
mirrored pairs outside the lowest row, and out_p and out_n share one track
height, each on its own side, so the block adds equal capacitance to both
outputs. Run: make coupling with the netlist of dhp_offset.

The segments were first sized 2.12/0.212 um, whose L is off the kit's
5 nm grid and whose area is 0.1% under the one-segment load's. They are now
2.2/0.22 um in the schematic and the drawing. The core's bandwidth at ss
moved from 619.6 to 617.3 MHz (core_bandwidth, extracted, without the
offset loop).

5.6 Nitride cut short of the highest gate contacts
--------------------------------------------------

The nitride poly cut over each group's gate pads ended 0.25 um below the
guard ring, 0.03 um above the contacts of the highest row of pads, where
licon.15 asks 0.1 um: 6 places in dhp_cmfb and 42 in dhp_mult. The
sign-off's deck, sky130A_mr.drc, has no such rule outside the core area,
so its DRC passed. The cut now ends 0.1 um beyond the highest pad's
contact, 0.24 um from the ring's contacts (licon.13 asks 0.09 um). Magic
extracts the same netlists as before. Run: the kit's sky130A.lydrc with
its front-end rules on, by hand on the GDS of commit bf31b06 (no
licon.15; its other findings are listed in doc/datasheet.rst, Section 8),
and the CI sign-off run of bf31b06.

6 Crossings and supply ramps
============================

6.1 Corner crossings
--------------------

Each block's shortest bench was run once at three crossings of the
specification's ranges: ss at -10 C and 1.62 V with resistors and
capacitors low (ss_rc_low), ff at 70 C and 1.98 V with them high
(ff_rc_high), and ff at 70 C and 1.62 V with them low (ff_low_vdd). The
corners are in benches/crossings.toml and the run is `make crossings`. The
table gives the worst figure of each bench. Runs: bandwidth, cmfb_loop,
bias_start, trim_ripple and channel at the three crossings, extracted core,
the other blocks on the schematic, no mismatch, with the trim unit at
ib_trim/15 (before Attempt 3 of 3.8).

====================================  ===========  ===========  ===========
Figure                                ss_rc_low    ff_rc_high   ff_low_vdd
====================================  ===========  ===========  ===========
bandwidth, full-rate (MHz)            844          655          804
bandwidth, low-power (MHz)            360          283          345
CMFB phase margin, worst mode (deg)   82.5         82.3         83.1
bias start-up, 1 us ramp (ns)         56.5         26.5         7.5
trim charge under ripple (mV)         1.12         1.12         1.18
wrong decisions, channel              0            0            0
smallest full-rate differential (mV)  25.0         15.3         17.8
smallest low-power differential (mV)  16.5         7.5          9.9
====================================  ===========  ===========  ===========

Every row holds at the three crossings. One block leaves its designed
range. At ss_rc_low in full-rate the beta multiplier runs 42% above its
ss current, because its current falls with the square of the resistor,
and the squarer tail follows it. The loads cannot carry that current at
the 0.23 V reference drop, so the CMFB amplifier drives vgl to 0.085 V,
its lower limit, and the output common mode settles 30 mV under vcm_ref.
The loop's gain falls to 3.8 dB, from about 25 dB at the other corners,
so it no longer regulates, although the multiplier still meets its
bandwidth and the channel decides every symbol. The subtractor tail has
0.14 V across it there. Wider loads would bring vgl back into range at
the cost of output capacitance and a new layout, and have not been
tried. The case is listed in signoff/pending (crossing-cmfb). Run:
oppoint at ss_rc_low, schematic.

Attempt 1 (crossing-cmfb). Loads 4.5 um wide instead of 3 um, on the
schematic. At ss_rc_low in full-rate vgl came back to 0.26 V and the loop
gain to 29.2 dB with 79 deg of phase margin, and vgl stayed at or below
1.08 V at ff in low-power. A wider triode load at the same current and
drop runs nearer saturation, so its small-signal resistance rises: the
full-rate gain at ss rose by 1.3 dB and the schematic bandwidth at ss fell
from 880 to 779 MHz. The extracted core reads 640 MHz at ss today, so the
same loss would take it under the 600 MHz row, and the change was not
kept. Runs: oppoint, cmfb_loop and bandwidth at tt, ss, ff and
ss_rc_low, schematic.

The small-signal conductance of a triode load is I/V_SD - k W V_SD/2,
so a wider load keeps R_L only with a smaller drop. The next two attempts
changed both, with the core redrawn and extracted.

Attempt 2 (crossing-cmfb). Loads 4.5 um wide and the reference drop at
0.19 V (xrrf l = 37.0 instead of 46.2). At ss_rc_low vgl came to 0.21 V
and the loop gain to 22.7 dB (schematic). R_L fell, so the bandwidth rose
to 694 MHz at ss and the full-rate gain fell by 1.6 dB. The channel decided
every symbol at tt, ss and ff, but trimmed_flip missed: seed 7 read
-9.5 mV in full-rate against the +-8 mV row, and the pre-trim spread rose
to 10.6 mV sigma, because the trim step in received millivolts grows as
the gain falls. The change was not kept. Runs: bandwidth, cmfb_loop and
channel at tt, ss, ff, trim at tt on 20 seeds, extracted core.

Attempt 3 (crossing-cmfb). Loads 4.5 um wide and the drop at 0.22 V
(xrrf l = 41.6), which keeps R_L. The bandwidth stayed at 636 MHz at ss
(640 MHz before) and the gain within 0.4 dB, and at ss_rc_low vgl came to
0.24 V with 26 dB of loop gain and 80 deg of phase margin. The supply
rejection at ss fell from 22.6 to 20.6 dB on seed 11, because the load's
gate transconductance k W V_SD, which carries the supply into the outputs,
rose by a third. A change that mends a corner crossing while it lowers a
binding row's figure was not kept, and the trim bench was stopped before
its first seed ended. Runs: bandwidth and cmfb_loop at tt, ss, ff and
ss_rc_low, psrr at ss on 20 seeds, oppoint at ss_rc_low (schematic),
extracted core.

The three attempts show the trade: the loads need more headroom at
ss_rc_low, and every way found to give it costs the gain, the bandwidth or
the supply rejection. The case stays listed in signoff/pending.

The crossing was run again on the two-segment load of 2.5. In full-rate
both segments conduct and their W/L is that of the old load, so vgl still
reads 0.082 V at ss_rc_low, with 4.9 dB of loop gain and 97 deg of phase
margin. In low-power the one segment left has its gate at 0.154 V with
0.51 V of overdrive, inside its range, and the loop gain is 13.7 dB. Every
bench run there holds its row (bandwidth 1112 and 549 MHz, CMFB phase
margin 97 deg). The case stays listed. Runs: bandwidth, cmfb_loop and
oppoint at ss_rc_low, schematic.

After the settling changes of 2.9 the crossings were run again with the
valid counts of 8 and 3 (make crossings on commit 6be6f05, extracted core,
the other blocks on the schematic, no mismatch). Every row holds at the
three crossings, and the figures are below.

====================================  ===========  ===========  ===========
Figure                                ss_rc_low    ff_rc_high   ff_low_vdd
====================================  ===========  ===========  ===========
bandwidth, full-rate (MHz)            827          629          791
bandwidth, low-power (MHz)            362          283          346
CMFB phase margin, worst mode (deg)   94.6         75.4         77.2
CMFB loop gain, full-rate (dB)        5.0          30.4         25.6
bias start-up, 1 us ramp (ns)         56.5         26.5         7.5
trim charge under ripple (mV)         1.09         0.90         1.18
wrong decisions, channel              0            0            0
smallest full-rate differential (mV)  25.9         16.3         18.3
smallest low-power differential (mV)  20.5         5.9          11.4
first full-rate symbol after return   9.6          4.4          8.0
====================================  ===========  ===========  ===========

The smallest low-power differential at ff_rc_high is the first low-power
symbol, which the valid flag skips. The settled low-power symbols there
read 10.8 to 11.4 mV. The common-mode loop at ss_rc_low still has only
5.0 dB of gain in full-rate, so the case stays listed (crossing-cmfb).

After the lagged load gates of 2.11 the crossings were run again (make
crossings, extracted core, the other blocks on the schematic, no
mismatch). The trim_ripple deck stopped with "timestep too small" at its
first step at ff_rc_high and 1.67 V under KLU; it now runs with Sparse,
which at ff gives the moved charge of KLU to 0.002 mV (1.2090 and
1.2113 mV against 1.2095 and 1.2097 mV at 1.67 and 1.93 V) in about three
quarters of the time. Every row holds at the three crossings, and the
figures are below.

====================================  ===========  ===========  ===========
Figure                                ss_rc_low    ff_rc_high   ff_low_vdd
====================================  ===========  ===========  ===========
bandwidth, full-rate (MHz)            824          628          789
bandwidth, low-power (MHz)            361          283          345
CMFB phase margin, worst mode (deg)   100.5        77.1         78.5
CMFB loop gain, full-rate (dB)        5.0          30.4         25.6
bias start-up, 1 us ramp (ns)         56.5         26.5         7.5
trim charge under ripple (mV)         1.11         0.93         1.21
wrong decisions, channel              0            0            0
smallest full-rate differential (mV)  25.8         16.2         18.3
smallest low-power differential (mV)  20.4         6.3          11.2
first full-rate symbol after return   9.8          4.6          8.2
====================================  ===========  ===========  ===========

The smallest low-power differential at ff_rc_high is again the first
low-power symbol, which the valid flag skips; the settled low-power
symbols there read 10.8 to 11.4 mV. The common-mode loop at ss_rc_low
has 5.0 dB of gain in full-rate, so the case stays listed
(crossing-cmfb).

6.2 Supply ramps
----------------

Start-up of the present dhp_bias was run after 10 ns and 1 ms supply ramps
at tt, ss and ff (`make ramps`). After a 10 ns ramp every output current is
within 2% of its final value 234 ns (tt), 285 ns (ss) and 202 ns (ff) after
the ramp ends. During a 1 ms ramp the reference follows the supply and is
settled when the ramp ends at every corner, in both modes. Runs:
bias_start with tramp of 10 ns and 1 ms at tt, ss and ff, schematic.

6.3 Reset hold after power-up
-----------------------------

The channel benches solve the operating point with the supply up, so no
bench showed how long reset must be held after power-up. The reset_hold
bench (benches/reset_hold.sp, benches/reset_hold.toml, `make reset-hold`)
runs the channel bench's set-up from 0 V with a 10 ns supply ramp, holds
rst_n low for thold after the ramp and then runs 2 skipped and 18 valid
full-rate symbols (20 mV, code 0). In the same deck, alterparam and reset
run the same symbols again with the supply up at the operating point,
which gives each symbol's settled correlation. The stimulus waits by
whole clock periods (plan_delay in tools/stimulus.py), so one include
serves every hold, and tools/reset_hold_post.py scores both runs and, with
--grid, gives the shortest hold of each corner after which every later
hold of the grid is settled. The sequencer's bridges drive the constant
{vdd} from time zero, so the phase pins stand at their levels while the
supply ramps.

=====  ===========================  ===========================  ===========================
Hold   tt: wrong, off, worst ratio  ss: wrong, off, worst ratio  ff: wrong, off, worst ratio
=====  ===========================  ===========================  ===========================
0.1    1, 18, 0.000                 11, 18, -0.211               0, 16, 0.823
0.3    0, 18, 0.426                 8, 18, -0.050                0, 9, 0.875
0.6    0, 18, 0.612                 1, 18, -0.006                0, 0, 0.929
1      0, 18, 0.761                 0, 13, 0.544                 0, 0, 0.936
1.5    0, 18, 0.858                 0, 18, 3.032                 0, 0, 0.947
2      0, 0, 0.911                  0, 18, 2.916                 0, 0, 0.963
3      0, 0, 0.964                  0, 18, 1.553                 0, 0, 0.985
4      0, 0, 0.986                  0, 18, 1.190                 0, 0, 0.994
6      0, 0, 0.998                  0, 0, 1.030                  0, 0, 0.999
8      0, 0, 0.999                  0, 0, 1.005                  0, 0, 0.999
10     0, 0, 1.000                  0, 0, 1.001                  0, 0, 1.000
=====  ===========================  ===========================  ===========================

The hold is in us after the ramp, "wrong" counts wrong decisions among
the 18 valid symbols, "off" the valid symbols more than 10% from their
settled correlation, and the ratio is the worst valid symbol's
correlation over its settled value. The shortest settled hold is 2 us at
tt, 6 us at ss and 0.6 us at ff, so the datasheet asks for 6 us. At ss it
lies between 4 and 6 us, and no run at 5 us was made. The tt margin at
2 us is small (worst ratio 0.911). At tt after a 0.1 us hold the
integrator does not move in the first valid window and reads 0 mV, which
is the one wrong decision there.

Cause. A run of ss with thold = 2 us that saved the inputs' nodes shows
the template input's common level at 0.373 V and the received input's at
0.219 V 2 us after the ramp, against 0.467 and 0.251 V settled, and
vcm_tpl itself at 0.427 V against 0.467 V. Both common levels charge the
2 pF couplings through the 300 kohm resistors from bias lines of high
output resistance. The load gates stand at 0.47 V against 0.20 V
settled, and while the template's level is low the correlation at ss
reads up to three times its settled value before it decays. The bias
currents are within 2% 285 ns after the ramp at ss (6.2), so they are
not what sets the hold.

Runs: reset_hold at tt, ss and ff with thold 0.1 to 10 us (33 runs,
about 108 CPU minutes; the 10 us runs take about 9 minutes each), the ss
run at 2 us again by hand with the input nodes saved, extracted core.

7 Model
=======

7.1 Equations
-------------

The real-number model (rtl/dhp_channel_model.sv) steps the channel with a
fixed 10 ps step. The template y passes a pole of its own (f_t), the
product of the received pulse x and the filtered template y_f passes the
multiplier's output pole (f_m), and the gates of the Gm pair see the change
of that output since the end of the last strobe phase:

- y_f = y low-passed at f_t
- m = K_m x y_f (1 - c y_f^2), low-passed at f_m
- s = m while strobe is high, otherwise s follows m with the time constant
  tau_az of the gate bias legs
- g = a_az (m - s)
- int_diff = 0 while rst_int is high, otherwise
  d(int_diff)/dt = (Gm g [while integ is high] + n I_lsb) / C_int
- dec = (int_diff > V_os), taken when strobe rises and held until the next
  rising strobe

The trim code is read as the channel's pins read it, sign and magnitude
({t4, t3..t0}, t4 steering the units into int_n). The common mode of the
integrator falls at I_tail / (2 C_int) while integ is high, which the
model keeps internally for the droop figure.

7.2 Extraction and comparison
-----------------------------

The model bench (tools/model_bench.py, bench model) runs at the corner that
signoff gives, with the extracted core and the other blocks on the
schematic. The following runs set the parameters.

================== ==================================================== ====================================
Run                Content                                              Parameters
================== ==================================================== ====================================
multiplier (AC)    core with dhp_bias, the coupling network and the     f_m from the received input at
                   Gm stage as load, both modes, inputs read at the     100 mV template DC, f_t from the
                   channel pins                                         template path, a_az reference, tau_az,
                                                                        gm x R_s at the integrating point
product            the same front end in transient with 20 mV received  K_m and c, least squares on the
                   and 100 or 200 mV template pulses, +/- pairs         odd part of each pair
gm_fr, gm_lp       dhp_gmint with dhp_bias, dhp_trim and dhp_latch,     Gm, a_az under integration, C_int,
                   fed through 3 kohm, 20 mV input steps, code +15,     I_lsb, droop
                   1 uA injected into the integrator
latch              dhp_latch fed through 2 kohm and 0.5 pF, a           V_os (0.1 mV resolution)
                   rising ramp of 41 steps from -2 to +2 mV
channel            the whole channel as benches/channel.sp, 4 warm-up,  transistor peaks
                   4 full-rate, 3 settling and 4 low-power symbols,
                   alternate bits, code 0
================== ==================================================== ====================================

The peak of each mode is half the difference of int_diff at the rising
strobe between a +20 mV and the following -20 mV symbol, so the offset of
both drops out. peak_error_pct is the largest difference between model and
transistors over the four pairs, in percent of the transistors' peak. The
model runs the same symbols through dhp_seq in Icarus. The table below
gives the figures of the last runs (`signoff sim signoff/dhowpulse.toml
model --corner tt -j 2`, then ss and ff, no mismatch sample). The
bench takes 80 to 100 s of CPU a corner.

======================== ======== ======== ========
Figure                   tt       ss       ff
======================== ======== ======== ========
peak_error_pct           5.78     6.39     5.70
fr_peak_mv (transistors) 19.86    20.94    18.73
fr_model_peak_mv         20.67    21.33    19.73
lp_peak_mv (transistors) 16.90    17.45    15.75
lp_model_peak_mv         17.87    18.55    16.63
fr_k_m (1/V)             11.71    16.10    8.57
fr_compression (1/V^2)   4.93     7.21     3.00
fr_pole_mhz              1316     1091     1460
fr_tpl_input_mhz         1006     863      1191
lp_k_m (1/V)             11.41    15.49    8.01
lp_compression (1/V^2)   9.36     11.32    6.99
lp_pole_mhz              588      458      747
lp_tpl_input_mhz         400      343      478
fr_gm_us                 279.0    239.9    319.5
lp_gm_us                 67.2     57.7     78.3
fr_degeneration          0.271    0.269    0.277
fr_az_gain               0.848    0.880    0.810
c_int_ff (fr)            510      553      462
fr_droop_mv              252      176      372
fr_lsb_mv                2.32     1.80     3.07
lp_lsb_mv                2.17     1.63     3.16
latch_offset_mv          0.05     0.05     0.05
======================== ======== ======== ========

A pure product does not hold at 20 mV by 200 mV. At the template peak the
gain falls by c y^2, which is 20% in full-rate and 37% in low-power at tt.
The template path is also slower than the received path (731 against
1316 MHz at tt in full-rate), so the template gets a pole of its own.
The low-power C_int reads 593 fF at tt against 510 fF in full-rate. The
model has one C_int, so the low-power Gm and trim current are scaled to
the full-rate capacitance, which keeps each mode's rate exact. The latch
offset is systematic only, because the bench runs without mismatch.

The model peaks lie 2 to 5% above the transistors in full-rate and 5 to
6% above them in low-power at every corner. The product fit leaves a
residue of 3 to 8% of the odd output (fr_fit_pct, lp_fit_pct), and the
rest has not been traced.

7.3 Template compression read at DC
-----------------------------------

The first bench read K_m and its compression from the received-input gain
at 100 and 200 mV of template DC, with one output pole. The model peaks
were 16% (full-rate) and 34% (low-power) above the transistors at tt.
A template DC level moves the operating point through the common-mode
loop, which a 1 ns pulse does not, and the single pole missed the slower
template path. K_m and c are now fitted to the transient of the core with
the real pulses, and the template has its own pole. The figure fell to
4.5% at tt. Run: model bench at tt, schematic with the extracted core.

7.4 Low-power settling and the C_az divider at ss
-------------------------------------------------

The next bench read 12.8% at ss. The first low-power pair came 80 ns after
the change of mode, while the offset takes 91 to 107 ns there (4.2), and
its multiplier output was 12% under the product that the model predicts.
The C_az divider was also read as the ratio of the gate and source areas
over the window, which counts the gate leak a second time. Three changes
were run at ss in turn, each after the one before.

=================================================================== ==============
Change                                                              peak_error_pct
=================================================================== ==============
none                                                                12.8
three settling symbols, divider at the start of the window (0.90)   12.1
divider from the AC run at 100 MHz (0.86)                           8.2
divider from the Gm run without the gate leak (0.88 and 0.84)       6.4
=================================================================== ==============

The divider at the start of the window is read while the tail is still
off, and the last row gives one value for each mode (full-rate and
low-power).

Run: model bench at ss, with the multiplier output and the gates saved in
the channel run, schematic with the extracted core.

7.5 Gm degeneration row
-----------------------

The Gm pair's full-rate degeneration (gm x R_s at its integrating
operating point) sets the full-rate to low-power Gm ratio of 4 that one
trim code for both modes relies on. It reads 0.269 to 0.277 over tt, ss
and ff. The project row gm_degeneration holds it at 0.25 or more, 7% under
the lowest corner, which is twice the spread over the corners. The planted
fault tests/faults/gm_short_degeneration.patch draws xr1p and xr1n at half
their length. The ratio then falls by only 17%, to 0.224 (tt), 0.223 (ss)
and 0.230 (ff), and full-rate Gm rises by 4%, so the row fails at every
corner while the model still agrees with the transistors (5.8 to 6.4%).
With the settled pairs and the integral fit of 7.8 the fault reads 0.224,
0.223 and 0.230 again, and the model agrees within 3.1 to 5.7%. Runs:
`signoff sim signoff/dhowpulse.toml model` at tt, ss and ff on a patched
copy of the tree, schematic with the extracted core.

7.6 Records
-----------

`make records` runs the model bench at tt and then tools/model_records.py
on its parameters, and records-error, records-shift and records-trim run
one record each. Each record writes a CSV into build/records. Every
figure in this section comes from the model, except the input-referred
noise, which is an estimate from a .noise run of the front end at tt.
ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is read at 100 mV of template DC and referred to
the channel pins through the received gain, then weighted by the pulse
spectrum as a matched correlator would weight it. The records of the last
run follow.

The error rate against received amplitude uses 200 symbols with random
bits per amplitude, with that noise added to each symbol's amplitude
(seed 1). The table below gives the count of wrong decisions.

================== =========== =========== =========== =========== ===========
Mode (noise)       0.5 sigma   1 sigma     1.5 sigma   2 sigma     3 sigma
================== =========== =========== =========== =========== ===========
fr (0.654 mV)      71          33          13          6           0
lp (0.364 mV)      81          40          12          4           1
Gaussian, expected 62          32          13          5           0.3
================== =========== =========== =========== =========== ===========

A 20 mV pulse lies 31 sigma above this estimate in full-rate, so noise does
not limit the decisions. Mismatch and the trim residue do.

The correlation over template shifts of -3 to 3 ns, normalised to zero
shift, deviates from the ideal integral of the template product by up to
0.43 in full-rate and 0.28 in low-power, against the 0.1 of the stretch
row. The model's curve is the ideal one moved by about -0.25 ns in
full-rate and -0.4 ns in low-power (its maximum, 1.04, lies at -0.25 ns in
full-rate), which is close to the delay of the template's extra pole. It is
not symmetric for the same reason (0.50 at -2.5 ns against 0.17 at
+2.5 ns, ideal 0.29). The transistors show the same cause with a skew of
0.16 ns in full-rate (4.5).

The flip amplitude falls by 2.32 mV a code in full-rate and 2.17 mV a code
in low-power over codes -15 to +15, from +34.9 to -34.8 mV and from +32.6
to -32.5 mV, and lies at 0.05 mV at code 0 in both modes. The model has no
mismatch, so these are the trim's own step and range.

7.7 Model after the supply-rejection change
-------------------------------------------

In the CI sign-off run of 33842ab the model's correlation peak lay 12.9%
from the transistors' at tt, 30.0% at ss and 9.3% at ff, against 5.8 to
6.4% before the change and a 10% row. The change touched three things the
model describes: the multiplier's loads (two segments, one off in
low-power), its tails (filtered lines with a bypass after a mode change),
and the Gm gates, which now return to v_az while strobe is high, where the
model lets them follow the output during the strobe and leak with tau_az
otherwise. Neither the model's equations nor its extraction decks were
checked against them, and the cause of the miss was not traced. Run: CI
sign-off run of 33842ab, model bench at tt, ss and ff.

7.8 Model on settled pairs
--------------------------

The circuit changes of 7.7 were checked against the model and its
extraction decks one by one.

- Two-segment loads. The multiplier and product decks run dhp_core with
  its mode pin, so the b-segment is off in low-power there as in the
  channel, and K_m, c and the poles of each mode are those of the loads
  as built.
- Gm gates returned to v_az while strobe is high. The equaliser and the
  two return switches together hold the gate differential at zero during
  the strobe, which the model gives by storing m then. The return acts on
  the common level, which the model does not carry. The Gm deck drives
  strobe in every symbol, so the divider and the leak that it reads
  include the switches.
- Filtered tail lines. Every extraction deck holds its mode from the
  operating point on, so the tails sit at their settled level. Only the
  channel deck changes mode.

The miss came from the channel deck. Its full-rate pairs, 4 to 7 symbols
after reset, were read while the channel was still changing into
full-rate from the low-power operating point (31.9 and 25.4 mV at ss in
the CI run of 33842ab, against 21.2 mV settled in the runs below), and
its low-power pairs 3 symbols after the change. With the operating point solved in full-rate, the deck now scores
full-rate pairs after RESET_SETTLE symbols and low-power pairs after
LP_SETTLE symbols (CHANNEL_SEGMENTS, from SETTLE_SYMBOLS). At ss every
scored pair then agrees with the others of its mode within 0.02 mV.

Attempt 1 (model_peak): settled pairs alone gave 7.28% at tt and 8.23% at
ss, with the model 3 to 8% above the transistors in both modes. The
product fit left 11 to 16% of the odd output (fr_fit_pct, lp_fit_pct),
against 3 to 8% before the load segments, and its least-squares fit over
the samples put the window integral of the product 2% (full-rate) and 6%
(low-power) above the transistors' at 200 mV of template at ss.

Attempt 2 (model_peak): K_m and c are now fitted to the integral of each
pair's odd output over the integrate phase, which is what the Gm stage
passes to the integrator, and the residue over the symbol is still
printed as fr_fit_pct and lp_fit_pct. The figures follow.

======================== ======== ======== ========
Figure                   tt       ss       ff
======================== ======== ======== ========
peak_error_pct           4.60     3.05     5.53
fr_peak_mv (transistors) 20.28    21.17    18.92
fr_model_peak_mv         21.21    21.81    19.96
lp_peak_mv (transistors) 16.42    16.26    15.76
lp_model_peak_mv         16.89    16.55    16.43
fr_fit_pct               16.3     17.2     16.0
lp_fit_pct               11.2     15.8     7.5
fr_degeneration          0.271    0.269    0.277
======================== ======== ======== ========

The model still lies above the transistors in both modes at every
corner. The shape residue of 7 to 17% shows that the output is no longer
one product behind two poles, and the cause was not traced. Runs: model
bench at tt, ss and ff (`signoff sim signoff/dhowpulse.toml model`),
schematic blocks with the extracted core, no mismatch, and for Attempt 1
the same bench at tt and ss before the fit changed.

With the settling changes of 2.9, the counts of 8, 3 and 2, and the
channel deck on KLU with a 100 ps step limit, the figures are below (CI
sign-off run of commit 1af9b6c, model bench at tt, ss and ff, extracted
core). The fit residues are unchanged, because the extraction decks hold
their mode throughout.

======================== ======== ======== ========
Figure                   tt       ss       ff
======================== ======== ======== ========
peak_error_pct           4.39     2.86     5.27
fr_peak_mv (transistors) 20.31    21.21    18.96
fr_model_peak_mv         21.21    21.81    19.96
lp_peak_mv (transistors) 16.60    16.63    15.84
lp_model_peak_mv         16.89    16.55    16.43
fr_degeneration          0.271    0.269    0.277
======================== ======== ======== ========

8 Logic
=======

8.1 Decision register and valid flag
------------------------------------

dhp_logic holds dhp_seq and dhp_decision behind a two-stage reset
synchroniser. dhp_decision takes dec into the decision register on the
clock edge that ends each strobe phase and drives data and valid. The SR
latch has held dec since the first cycle of the strobe, so dec needs no
synchroniser. valid is updated with data, and is held low for a number of
symbols after reset and after each mode change, because the integrator
offset is still settling then (4.2). The channel runs in full-rate while
reset is held, so reset is no change of mode and has a count of its own.
The ports of dhp_logic are listed below.

========  ====  ==========================================================
Port      Dir   Description
========  ====  ==========================================================
clk       in    500 MHz clock
rst_n     in    reset, active low, released two cycles later inside
mode      in    1 full-rate, 0 low-power, taken at the next symbol boundary
dec       in    decision held by the SR latch of dhp_latch
rst_int   out   integrator reset phase
integ     out   integrate phase
strobe    out   strobe phase
mode_q    out   mode of the present symbol
data      out   decision of the last symbol, 0 in reset
valid     out   data is a settled decision, 0 in reset
========  ====  ==========================================================

The settling counts are parameters of dhp_decision, set in
rtl/dhp_settle_pkg.sv, as in the following table.

============  =====  =================================================
Parameter     Value  Symbols held invalid
============  =====  =================================================
FR_SETTLE     8      after a change to full-rate
LP_SETTLE     3      after a change to low-power
RESET_SETTLE  2      after reset, until the first change of mode
============  =====  =================================================

The counts were 4 and 2 until the tail lines of dhp_mult were filtered
(2.6). The multiplier output offset then took 7.8 to 17.4 full-rate symbols
to settle within 0.5 mV after a change to full-rate and 3.0 to 7.3
low-power symbols after a change to low-power (mode_settle bench at ss,
seeds 1 and 2, schematic, with the 400 ns bypass of 2.6), so the counts
were raised to cover it. Decisions of a 20 mV pulse are correct from the
first symbol in the channel bench either way.

With the settling changes of 2.9 the worst measured settling is 7
full-rate and 2 low-power symbols (mode_settle at tt, ss and ff, seeds 1
and 2, extracted core), and the counts are 8 and 3, one symbol over each.
Reset runs in full-rate and is no change of mode, and the first symbols
after it are settled at every corner (4.13 and 8.6).

8.2 Sequencer too slow at the slow corner
-----------------------------------------

The first pass of dhp_seq with the first decision logic through the
OpenROAD flow gave -1.235 ns of setup slack at the slow corner
(sky130_fd_sc_hd ss_100C_1v60) and -0.199 ns on the removal check of rst_n.
At that corner a set flop takes 1.2 to 1.3 ns from clock to output and a
reset flop about 0.85 ns, which leaves about two gate delays a cycle. The
counter, its compare and the output decode were five levels deep, and the
counter and mode_q reset to ones (set flops). Run: flow/run_flow.sh, routed
netlist timed at each corner.

Attempt 1 (flow_setup): outputs decoded from the present count, a reset
synchroniser in dhp_logic and a one-period bound on rst_n in place of its
removal check. Setup slack -1.119 ns, hold slack met.

Attempt 2 (flow_setup): a down-counter with its end registered, every
register that resets to 1 held inverted, and a settling counter in the
decision logic. Setup slack -1.221 ns, through the settling counter.

Attempt 3 (flow_setup): dhp_seq walks a 20-position one-hot ring. A
full-rate symbol takes the last positions of each phase, so each phase
keeps its positions in both modes, and the settling count became a shift
register. Setup slack -0.325 ns, on the decision register's enable.

Attempt 4 (flow_setup): the end of the strobe is predicted from the phase
history, so the enables come straight from flops. Each output is set on
entry to its phase and held until its last position instead of being an OR
of the ring. The port budgets (0.4 ns) count from the mean clock arrival at
the registers, with the SDC read again after clock tree synthesis for the
repair, because the logic on the far side of each port is clocked by the
same tree. Counted from the clock port they had cost 0.2 ns on mode_q.
Setup slack +0.010 ns, and -0.049 ns after the fanout of the enable was
split, which placed the cells differently.

Attempt 5 (flow_setup): the strobe end is predicted two cycles ahead, and
the decision logic keeps its own copy of the mode one cycle late. Setup
slack +0.056 ns at the slow corner and +1.113 ns at the fast corner
(ff_n40C_1v95), hold slack +0.090 ns (fast) and +0.268 ns (slow).

Every version of dhp_seq was compared with the first one in Icarus over
200,000 cycles with the mode pin and reset toggled at random, and no output
differed in any cycle. The channel bench still decides every symbol at tt
with the present dhp_seq (errors = 0, schematic). Note that the slow
library lies 30 C above the specification's range. The colder
ss_n40C_1v60 library, 30 C below it, gives -0.253 ns on the same routed
netlist, on two-gate paths of dhp_decision, and -0.227 ns when the flow
repairs against it. At that library a flop and one gate fill the cycle.
The kit has no slow library at -10 C, so the cold end of the range is not
shown to close. Both corners are timed on the flow's one extraction, at
nominal RC.

8.3 Unknown outputs read from known levels
------------------------------------------

The first reset check of the logic bench used $isunknown on the
concatenated outputs, and Icarus 13 reported every cycle as unknown while
each output was 0 or 1. The check now takes the reduction XOR of the
outputs, which is X when any bit is X or Z. With the reset of data removed
from dhp_decision, the bench reports the unknown data from the first edge.
Run: logic bench, Icarus 13, stand-in channel model.

8.4 Logic bench and flow
------------------------

The logic bench drives dhp_logic and the channel model with a 500 MHz clock
and pulses (the eighth derivative of a Gaussian, 1 ns and 4 ns wide,
centred in the integrate window, PRBS7 bits, 20 mV received and 200 mV
template). It compares every output in every cycle with its own model of
the sequencer and the valid count. The plan runs full-rate, low-power after
a change in mid-symbol, a three-cycle pulse on the mode pin inside a
low-power symbol, a single low-power symbol, and a reset in mid-symbol with
the mode pin at low-power. The flow script runs the stock flow on sky130hd
on one thread, then times the routed netlist at each corner with its own
parasitics, and adds routing DRC, antenna and electrical (slew,
capacitance, fanout) violations into one count. Both results are below.

=========================  ==========  ==========================================
Figure                     Value       Run
=========================  ==========  ==========================================
logic_bench.failures       0           signoff sim, 124 symbols, channel model
logic_flow.violations      0           signoff sim, every part 0
logic_flow.setup_slack_ns  0.0028      slow corner, make logic_flow (8.6)
logic_flow.hold_slack_ns   0.031       fast corner, make logic_flow (8.6)
cells                      201         58 flops, fill not counted
CPU time                   94 s        whole flow and both timing runs
=========================  ==========  ==========================================

The planted fault tests/faults/logic_valid_kept.patch leaves the settling
registers uncleared in the other mode. On a patched copy the logic bench
reports 50 failures, all of them valid high in the first symbols after a
return to a mode.

8.5 Longer settling counts at the slow corner
---------------------------------------------

With 18- and 8-bit settling shift registers the flow first failed detailed
placement at 100% utilisation, and on a 70 um die setup missed by
0.037 ns at the slow corner: fr_decided drove 18 enables through a
buffer, a mux and a NOR. A binary counter missed by 0.17 ns and a 5-bit
LFSR by 0.47 ns, because the mapped incrementer and comparator are slower
than the shift register's enable. Each register now shifts on every
second symbol of its mode (fr_tick and lp_tick), which halves the load on
the enables: setup slack +0.050 ns at ss_100C_1v60 and hold slack
+0.0095 ns at ff_n40C_1v95, with 0 violations (make logic_flow). The plan
of the logic bench was lengthened to 124 symbols so that every run of a
mode outlasts its count, and it reports 0 failures. The planted fault
gives 185 failures on a patched copy.

8.6 Count after reset
---------------------

Since the wrappers solve every bench's operating point in reset and in
full-rate, reset is no change of mode. The channel bench reads the first
four full-rate symbols after reset at 20.8, 21.6, 20.0 and 20.4 mV at tt,
21.4, 21.8, 20.8 and 21.4 mV at ss and 19.8, 20.8, 18.7 and 19.0 mV at ff,
within the spread that the bit pattern gives the settled symbols (20.0 to
21.7, 20.8 to 22.0 and 18.7 to 20.9 mV). RESET_SETTLE is 2, which leaves
two symbols of margin. Runs: channel bench at tt, ss and ff, extracted
core.

Note that a reset asserted in low-power turns mode_q to full-rate at once,
so the channel starts its change to full-rate then. The count after reset
covers it only when reset is held for the rest of the full-rate settling,
8 full-rate symbols (80 ns) with the counts of 8 and 3.

dhp_decision counts any count N with a register of ceil(N/2) bits, whose
half flag starts at 1 for an odd N. The first version gave reset its count
by filling the full-rate register from bit ceil(RESET_SETTLE/2) up, with
the filled bits stored inverted. Each of those bits then took the tick
through an a211o gate, and setup missed by 0.192 ns at ss_100C_1v60.
Reset now leaves the register empty, and a flag that the first low-power
symbol sets gates a tap of the register into the settled flag, so the
tick paths are those of 8.5. Setup slack is +0.0028 ns at ss_100C_1v60,
hold slack +0.031 ns at ff_n40C_1v95, with 0 violations and 201 cells.
The logic bench reports 0 failures over 124 symbols, and it also ran with
the counts (FR_SETTLE, LP_SETTLE, RESET_SETTLE) of (18, 8, 0), (6, 3, 0),
(6, 3, 1), (7, 4, 3), (5, 1, 5), (1, 1, 0), (6, 4, 2), (17, 7, 17) and
(18, 8, 18) with 0 failures. The planted fault gives 185 failures on a
patched copy. With the target counts of 6, 3 and 2 the flow gives setup
slack +0.0156 ns, hold slack +0.094 ns, 0 violations and 166 cells, and
the logic bench 0 failures. Runs: make logic_bench and make logic_flow
with each set of counts in rtl/dhp_settle_pkg.sv, and the logic bench in
Icarus with the other sets.

With the counts of 8, 3 and 2 that the settling of 2.9 sets, the flow
gives setup slack +0.0111 ns at ss_100C_1v60, hold slack +0.1017 ns at
ff_n40C_1v95, 0 violations and 173 cells, and the logic bench 0 failures
over 124 symbols. Run: CI sign-off run of commit 1af9b6c.
