===================================
dhowpulse correlator: datasheet
===================================

1 Description
=============

dhowpulse is a coherent impulse-radio correlator channel, delivered as
hard analog IP on SKY130 (sky130A). It decides the polarity of BPSK
impulse-radio pulses by analog correlation. Each received pulse is
multiplied by a local template in a MOS-only four-quadrant multiplier, the
product is integrated on MIM capacitors by a source-degenerated
transconductor, and a StrongARM latch decides its sign at the end of the
integration window. The template is the eighth derivative of a Gaussian.
A synthesisable SystemVerilog sequencer (dhp_seq) derives the reset,
integrate and strobe phases from a 500 MHz clock. The channel works from
1.62 to 1.98 V and from -10 to 70 C, on the supply of the baseband logic.

The channel has two modes, selected by one pin. Full-rate mode decides
100 Mb/s with a 1 ns template, and low-power mode decides 25 Mb/s with a
4 ns template at a quarter of the bias current. Both modes decide a 20 mV
received pulse against a 200 mV template without error at every corner.

Three features set the design apart.

* The multiplier uses MOS devices only. PMOS subtractors on the template
  and PMOS source followers on the received input drive four NMOS squaring
  devices into two triode PMOS loads, whose gates a continuous-time
  common-mode feedback loop (dhp_cmfb) holds. Only the sign of the
  integrated product matters, so the multiplier trades linearity for
  bandwidth and power.
* The static output offset of the multiplier is stored at the input of
  the transconductor. Series capacitors C_az couple the multiplier outputs
  to the Gm pair, whose gates are shorted while strobe is high and
  released at the symbol boundary, where both pulses sit at their far
  tails. During the window the Gm pair sees only the change since the
  boundary.
* One 5-bit trim code serves both modes. In low-power the bias currents
  fall to a quarter for a window four times longer, so the offset charge
  and the trim charge per symbol are the same in both modes.

The blocks are listed below. The core (dhp_mult with dhp_cmfb, named
dhp_core) is drawn and extracted, and the other blocks are schematics.

============  ============================================================  ==========
Block         Contents                                                      View
============  ============================================================  ==========
dhp_mult      subtractors, followers, squarers and triode loads             layout
dhp_cmfb      res_high_po averaging resistors and error amplifier           layout
dhp_gmint     C_az with equaliser, degenerated Gm pair, 2 x 0.5 pF C_int    schematic
dhp_latch     StrongARM latch with strobe driver and SR output latch        schematic
dhp_bias      beta-multiplier reference, start-up, mode switch, replicas    schematic
dhp_trim      5-bit sign-magnitude PMOS current-steering DAC                schematic
dhp_channel   the six blocks and the input coupling network                 schematic
dhp_seq       reset, integrate and strobe sequencer (SystemVerilog)         RTL
============  ============================================================  ==========

1.1 Source of the figures
-------------------------

Every figure in this datasheet comes from the CI sign-off run of commit
570e1ca, unless its text names another run. That run built a clean clone,
ran `signoff run` on signoff/dhowpulse_core.toml and signoff/dhowpulse.toml
and then `make oppoint`. In every channel bench of that run the core is
simulated from its extracted layout (capacitance only) and the other
blocks from their schematics with estimated wire loads. A figure marked
"extracted core" comes from such a bench. A figure marked "schematic"
comes from schematics alone, and a figure marked "model" from the
real-number model with the parameters that the model bench extracts at the
same corner (Section 9). Mismatch figures are the sign-off's fixed
samples, numbered 1 to 20 at each corner and called seeds here.

The corners of the specification are listed below.

======  =======  ======  =====  ====================
Corner  Process  Supply  Temp   Resistors, capacitors
======  =======  ======  =====  ====================
tt      tt       1.80 V  27 C   nominal
ss      ss       1.62 V  -10 C  high
ff      ff       1.98 V  70 C   low
======  =======  ======  =====  ====================

2 Ports
=======

2.1 Channel
-----------

The channel subcircuit dhp_channel has the following pins. The phase
inputs come from dhp_seq.

=================  ===  ===================================================================
Pin                Dir  Description
=================  ===  ===================================================================
vdd, vss           -    supply, 1.62 to 1.98 V, shared with the baseband logic
rx_p, rx_n         in   received pulse, 20 mV differential peak nominal, AC-coupled inside
tpl_p, tpl_n       in   template, 200 mV differential peak, AC-coupled inside
rst_int            in   reset phase, precharges the integrator to vpre while high
integ              in   integrate phase, enables the Gm tail while high
strobe             in   strobe phase, fires the StrongARM and shorts the Gm gates while high
mode_q             in   1 full-rate, 0 low-power, sets every bias current
t4                 in   trim sign, static (0 steers the selected units into int_p, 1 into int_n)
t3, t2, t1, t0     in   trim magnitude, static, 0 to 15 units
dec                out  decision of the last symbol, 1 when int_p ends above int_n
=================  ===  ===================================================================

Each input pin is coupled by a 2 pF cap_mim_m3_1 capacitor and biased by
a 93 kohm res_high_po resistor, to vcm_rx for the received input and to
vcm_tpl for the template. The high-pass corner is near 0.9 MHz. The
benches drive every input through 50 ohm with finite edges.

2.2 Logic
---------

The logic top dhp_logic holds the sequencer dhp_seq and the decision logic
dhp_decision behind a two-stage reset synchroniser, and has the following
pins. In the channel benches dhp_seq runs inside ngspice through d_cosim
and Verilator, and its outputs reach the channel through bridges with
50 ps edges.

=======  ===  =========================================================================
Pin      Dir  Description
=======  ===  =========================================================================
clk      in   500 MHz clock
rst_n    in   reset, active low, released inside two cycles later
mode     in   1 full-rate, 0 low-power, synchronised by two flip-flops
dec      in   decision held by the SR latch of dhp_latch
rst_int  out  reset phase
integ    out  integrate phase
strobe   out  strobe phase
mode_q   out  registered mode, changes only at a symbol boundary
data     out  decision of the last symbol, taken on the clock edge that ends the strobe
valid    out  data is a settled decision
=======  ===  =========================================================================

In reset, mode_q and rst_int are high, integ and strobe are low, and data
and valid are low.

3 Modes and timing
==================

3.1 Phases
----------

Each symbol consists of a reset, an integrate and a strobe phase, counted
in clock cycles of 2 ns. The two modes are compared below.

===============================  ===========  ===========
Quantity                         Full-rate    Low-power
===============================  ===========  ===========
Template width (sigma)           1 ns         4 ns
Reset phase                      1 clk, 2 ns  4 clk, 8 ns
Integrate phase (window)         3 clk, 6 ns  12 clk, 24 ns
Strobe phase                     1 clk, 2 ns  4 clk, 8 ns
Symbol                           10 ns        40 ns
Bit rate                         100 Mb/s     25 Mb/s
Bias currents                    1            1/4
===============================  ===========  ===========

The pulse centre must fall at the centre of the integrate phase, so that
the window spans +-3 sigma. In low-power every bias current is a quarter
of its full-rate value, except that of the CMFB amplifier, which keeps
its full-rate current so that the common-mode loop settles quickly after
a mode change.

The precharge switches set int_p and int_n to vpre while rst_int is
high. While integ is high the Gm pair draws current from both nodes, and
their difference integrates the product. While strobe is high the StrongARM latch resolves the difference
and the SR latch takes its result, and at the same time the equaliser
shorts the Gm gates. The equaliser opens when strobe falls, at the symbol
boundary, and each C_az then holds the static level of its multiplier
output. dec holds its value for the following symbol. The benches read it
0.8 ns after the strobe phase ends, and count a decision only when the
StrongARM outputs have split 50 ps before strobe falls.

The figure below shows four full-rate symbols of the channel bench at tt.
The integrator differential builds up through each window, holds during
the strobe phase and is cleared by the next reset, while one StrongARM
output falls in each strobe phase.

.. figure:: dhp_decision.png

   Integrator differential, StrongARM outputs and dec around four strobes
   (channel bench at tt, extracted core).

3.2 Mode change
---------------

dhp_seq samples the mode pin through two flip-flops and changes mode_q
only at the start of a reset phase, so no window runs with the bias of
the other mode. The benches move the mode pin 5.05 ns ahead of the
boundary at which the change is wanted.

After a change the multiplier outputs move by about 0.15 V in common mode,
and C_az passes this step to the Gm gates, which return to their bias
level v_az within the next strobe, because both gates are tied to v_az
while strobe is high. The tails of dhp_mult follow their mirror diodes
through a bypass that a timer closes for about 400 ns after every mode
change. The multiplier offset settles within 0.5 mV in 3.0 to 7.3
low-power symbols after a change to low-power and in 7.8 to 17.4
full-rate symbols after a change back (mode_settle bench, ss, seeds 1 and
2, schematic, outside the CI run). The decisions of a 20 mV pulse are
correct from the first symbol after mode_q changes, in either direction
(channel bench at tt, ss and ff, extracted core).

The valid flag of dhp_decision is held low for the first 8 low-power
symbols after a change to low-power and for the first 18 full-rate
symbols after a change to full-rate, so that it covers the offset
settling above. The channel runs in full-rate while reset is held, and
the first full-rate symbols after reset read within the settled spread
from the first symbol on (channel bench at tt, ss and ff, extracted
core), so valid is held low for 2 symbols after reset. A reset asserted
in low-power changes mode_q to full-rate at once, so it must then be held
for at least 16 full-rate symbols (320 ns). The trim search of Section 6
and the model bench skip the same symbols.

4 Operating point
=================

The operating point of the core is given below in both modes at each
corner, from `make oppoint` in the same CI run. The oppoint bench runs on
the schematic, because it reads device probes that the extracted netlist
renumbers. It has no wire loads and no mismatch, its inputs sit at their
bias levels and the template carries no signal. Overdrives are V_GS - V_th, so a negative figure
marks weak inversion.

=========================  =======  =======  =======  =======  =======  =======
Quantity (V)               tt fr    tt lp    ss fr    ss lp    ff fr    ff lp
=========================  =======  =======  =======  =======  =======  =======
vcm_rx                     0.280    0.280    0.251    0.251    0.316    0.316
vcm_tpl                    0.520    0.520    0.467    0.467    0.588    0.588
vcm_ref                    1.555    1.677    1.405    1.512    1.699    1.839
vpre                       1.592    1.595    1.439    1.442    1.740    1.743
V_S (subtractor sources)   1.363    1.267    1.430    1.348    1.280    1.166
V_Z (squarer gates)        1.032    0.945    1.138    1.062    0.907    0.807
Squarer common source      0.230    0.228    0.291    0.290    0.147    0.143
Load gates vgl             0.431    0.723    0.219    0.473    0.641    0.976
Output common mode         1.548    1.679    1.390    1.506    1.699    1.850
Subtractor tail V_SD       0.437    0.533    0.190    0.272    0.700    0.814
Load drop V_SD             0.252    0.121    0.230    0.114    0.281    0.130
Overdrive, subtractor      0.075    -0.023   0.054    -0.029   0.111    -0.006
Overdrive, follower        0.076    -0.022   0.049    -0.033   0.120    0.000
Overdrive, squarer         0.084    0.003    0.062    -0.011   0.112    0.020
Overdrive, load            0.607    0.302    0.506    0.244    0.749    0.390
=========================  =======  =======  =======  =======  =======  =======

Each load keeps its overdrive above its drop, so it stays in triode at
every corner. The tightest margin is the subtractor tail at ss, with
0.19 V across it in full-rate.

5 Electrical characteristics
============================

5.1 Summary
-----------

Every row of the specification, and the project's own trim_ripple row, is
listed below with its worst figure over its corners. Rows marked stretch
are printed and gate nothing. The trimmed_flip, pretrim_spread,
model_peak, flow_setup and flow_hold figures come from those benches run
alone on this revision (doc/design_notes.rst 4.12, 7.8 and 8.6), and the
others from the run of Section 1.1.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 14 34 10 12 10 12 10 8

   * - Row
     - Parameter
     - Limit
     - Corners
     - Worst figure
     - Where
     - Source
     - Status
   * - function_tt
     - Wrong or missing decisions, 32 full-rate and 10 low-power symbols, typical
     - 0
     - tt
     - 0
     - tt
     - extracted core
     - met
   * - decisions_extracted
     - Wrong or missing decisions, 32 full-rate symbols
     - 0
     - tt, ss, ff
     - 0
     - every corner
     - extracted core
     - met
   * - decisions_ripple
     - Wrong or missing decisions, 32 full-rate and 10 low-power symbols, 100 mV p-p 37 MHz ripple
     - 0
     - tt, ss, ff at 1.67 and 1.93 V
     - 0
     - every case
     - extracted core
     - met
   * - bandwidth_fr
     - Multiplier -3 dB bandwidth from either input, full-rate
     - >= 600 MHz
     - tt, ss, ff
     - 640 MHz
     - ss
     - extracted core
     - met
   * - bandwidth_lp
     - Multiplier -3 dB bandwidth from either input, low-power
     - >= 200 MHz
     - tt, ss, ff
     - 258 MHz
     - ss
     - extracted core
     - met
   * - core_bandwidth_fr
     - Bandwidth of the drawn core alone, full-rate bias
     - >= 600 MHz
     - tt, ss, ff
     - 640 MHz
     - ss
     - extracted core
     - met
   * - supply_rejection
     - Supply rejection at the multiplier output against the received-input gain, 1 to 200 MHz, worst of 20 seeds
     - >= 30 dB
     - tt, ss, ff
     - 22.6 dB
     - ss seed 11, full-rate
     - extracted core
     - missed
   * - trimmed_flip
     - Flip amplitude after a one-code trim, both modes, 20 seeds
     - -8 to +8 mV
     - tt
     - -6.0 mV
     - seed 9, full-rate
     - extracted core
     - met
   * - power_fr
     - Analog supply power, trim at full scale, sequencer excluded, full-rate
     - <= 1.2 mW
     - tt
     - 1.078 mW
     - tt
     - extracted core
     - met
   * - power_lp
     - Analog supply power, trim at full scale, sequencer excluded, low-power
     - <= 0.4 mW
     - tt
     - 0.382 mW
     - tt
     - extracted core
     - met
   * - model_peak
     - Model correlation peak against the transistors
     - <= 10%
     - tt, ss, ff
     - 5.53%
     - ff
     - model and extracted core
     - met
   * - cmfb_stability
     - Common-mode loop phase margin, both modes, equaliser open and closed
     - >= 60 deg
     - tt, ss, ff
     - 82.3 deg
     - ss
     - extracted core
     - met
   * - bias_startup
     - Reference start-up after a 1 us supply ramp, both modes
     - <= 1000 ns
     - tt, ss, ff
     - 118.5 ns
     - ss
     - schematic
     - met
   * - logic_bench
     - Logic bench failures around the model, unknown outputs after reset included
     - 0
     - no corner
     - 0
     - 50 symbols
     - RTL and model
     - met
   * - flow_violations
     - Logic routing, DRC, antenna and electrical violations
     - 0
     - slow and fast Liberty
     - 0
     -
     - routed netlist
     - met
   * - flow_setup
     - Logic worst setup slack, 500 MHz, 5% derate
     - >= 0 ns
     - slow and fast Liberty
     - 0.0028 ns
     - ss_100C_1v60
     - routed netlist
     - met
   * - flow_hold
     - Logic worst hold slack, 5% derate
     - >= 0 ns
     - slow and fast Liberty
     - 0.031 ns
     - ff_n40C_1v95
     - routed netlist
     - met
   * - trim_ripple
     - Trim charge moved by 100 mV p-p 37 MHz ripple, codes +15 and -15, both modes (project row)
     - <= 2 mV
     - tt, ss, ff at 1.67 and 1.93 V
     - 0.84 mV
     - ff, 1.67 V, full-rate
     - extracted core
     - met
   * - gm_degeneration
     - Gm pair degeneration gm x R_s, full-rate (project row)
     - >= 0.25
     - tt, ss, ff
     - 0.269
     - ss
     - schematic
     - met
   * - pretrim_spread
     - Flip spread before trim, full-rate, 20 seeds (stretch)
     - none
     - tt
     - 5.97 mV sigma
     - tt
     - extracted core
     - printed
   * - bandwidth_1ghz
     - Full-rate bandwidth, typical (stretch)
     - >= 1000 MHz
     - tt
     - 760 MHz
     - tt
     - extracted core
     - missed
   * - shift_correlation
     - Correlation over template shifts of -3 to 3 ns against the ideal, full-rate (stretch)
     - <= 0.1
     - tt
     - 0.48
     - tt
     - extracted core
     - missed

The sign-off table prints the rows on the extracted core as "met on the
schematic" or "missed on the schematic", because the blocks around the
core are schematics. The core_bandwidth_fr row belongs to
signoff/dhowpulse_core.toml and the others to signoff/dhowpulse.toml. The
drawn core configuration ends SIGNOFF PASS and the channel configuration
SIGNOFF OPEN, with every failing row listed as open (Section 11).

5.2 Decisions
-------------

The channel bench runs 4 warm-up, 32 full-rate, 10 low-power and 4
full-rate symbols of a PRBS7 sequence at 20 mV received and 200 mV
template, with the trim code at 0. The ripple bench runs the same plan
with a 100 mV peak-to-peak, 37 MHz square ripple with 200 ps edges on
supplies of 1.67 and 1.93 V. Their figures are listed below. The smallest
differential is the integrator differential at the strobe, signed by the
bit, over the symbols of each mode, and the droop is the fall of the
integrator common mode from vpre.

================  ======  ==================  ==================  ============  ============
Run               Errors  Smallest diff. fr   Smallest diff. lp   Droop fr      Droop lp
================  ======  ==================  ==================  ============  ============
channel, tt       0       19.26 mV            11.05 mV            0.252 V       0.339 V
channel, ss       0       19.85 mV            10.53 mV            0.176 V       0.248 V
channel, ff       0       18.36 mV            9.92 mV             0.373 V       0.478 V
ripple, tt 1.67   0       17.35 mV            11.57 mV            0.344 V       0.352 V
ripple, tt 1.93   0       17.97 mV            11.49 mV            0.358 V       0.365 V
ripple, ss 1.67   0       18.27 mV            9.98 mV             0.278 V       0.283 V
ripple, ss 1.93   0       19.16 mV            10.94 mV            0.289 V       0.294 V
ripple, ff 1.67   0       16.45 mV            10.18 mV            0.450 V       0.461 V
ripple, ff 1.93   0       16.93 mV            10.28 mV            0.469 V       0.479 V
================  ======  ==================  ==================  ============  ============

5.3 Multiplier bandwidth
------------------------

The bandwidth bench feeds the core as dhp_channel does and loads it with
dhp_gmint. The swept input carries the AC signal while the other input
holds 100 mV DC differential. The -3 dB point is taken against the gain at
20 MHz. The figures of each path are listed below (MHz, extracted core).

===============================  ======  ======  ======
Path                             tt      ss      ff
===============================  ======  ======  ======
Full-rate, received input        1321    1095    1466
Full-rate, template input        760     640     879
Low-power, received input        588     458     747
Low-power, template input        314     258     385
===============================  ======  ======  ======

The template input is the slower path in both modes, and it sets
bandwidth_fr and bandwidth_lp.

.. figure:: dhp_bandwidth.png

   Multiplier gain of each path at tt with its -3 dB point (bandwidth
   bench, extracted core).

The bandwidth plot comes from the curves that the bandwidth bench of the
same run writes. plots.py checks that their four -3 dB points equal the
printed figures before drawing.

5.4 Power and stability
-----------------------

Supply power, stability of the common-mode loop and start-up of the
reference are listed below.

====================================================  ======  ======  ======  ==========
Figure                                                tt      ss      ff      Source
====================================================  ======  ======  ======  ==========
Supply power, full-rate, trim at code +15 (mW)        1.078                   extracted core
Supply power, low-power, trim at code +15 (mW)        0.382                   extracted core
CMFB phase margin, worst of mode and equaliser (deg)  83.4    82.3    83.1    extracted core
CMFB unity gain, full-rate (MHz)                      15.1    13.3    18.1    extracted core
CMFB unity gain, low-power (MHz)                      14.0    11.9    14.8    extracted core
Reference start-up after a 1 us ramp (ns)             28.5    118.5   7.5     schematic
====================================================  ======  ======  ======  ==========

Power excludes the sequencer and is read at tt only, as the
specification states it. The common-mode loop is broken at the load gates
with the Gm equaliser open and closed in each mode, and its unity gain
barely moves with the equaliser. Start-up is the time from the end of the
supply ramp until ib_mult stays within 2% of its final value, in both
modes.

The trim charge that supply ripple moves is listed below for codes +15
and -15 in both modes, as received-equivalent mV (trim_ripple bench,
extracted core).

==========  =========  ===================  ===================  ====================
Corner      Supply     Moved, full-rate     Moved, low-power     Code +15 / -15, fr
==========  =========  ===================  ===================  ====================
tt          1.67 V     0.77 mV              0.10 mV              +31.5 / -32.2 mV
tt          1.93 V     0.75 mV              0.13 mV              +32.0 / -32.8 mV
ss          1.67 V     0.68 mV              0.08 mV              +22.2 / -23.1 mV
ss          1.93 V     0.66 mV              0.07 mV              +22.5 / -23.5 mV
ff          1.67 V     0.84 mV              0.21 mV              +46.5 / -46.7 mV
ff          1.93 V     0.84 mV              0.17 mV              +47.3 / -47.7 mV
==========  =========  ===================  ===================  ====================

The last column is the received-equivalent offset of each code on the
flat supply, without mismatch. It doubles from ss to ff, because the trim
current rises (ib_trim 3.9 uA at ss and 5.9 uA at ff in full-rate,
bias_start bench) while the integrator differential for 20 mV received
falls (21.4 mV at ss and 18.5 mV at ff, trim_ripple bench at 1.67 V).

6 Trim
======

The trim DAC steers PMOS sources of 8, 4, 2 and 1 units into int_p
(t4 = 0) or int_n (t4 = 1). An unselected source is dumped to vss, so the
supply current does not depend on the code. The unit is ib_trim/20, about
0.24 uA in full-rate at tt, and follows the mode like every other current.
The code is a static pin, and the specification's trim is made at the
typical corner.

The trim bench finds the code of each seed in one transient, under a
search controller in d_cosim (rtl/dhp_trim_search.sv) that reads dec and
sets the received amplitude and the code at each symbol boundary. It reads
only the symbols that the valid flag passes. Its steps are listed below in
the order that they run, with the counts of Section 3.

=======================  =======  =======  ==================  =====================
Step                     Mode     Symbols  Range               Result
=======================  =======  =======  ==================  =====================
Settling after reset     fr       2                            none
Flip at code 0           fr       7        +-64 mV             raw_flip_mv
Code nearest zero flip   fr       5                            near_code
Flip at that code        fr       5        +-16 mV             fr_near_flip_mv
Settling                 lp       8                            none
Flip at that code        lp       5        +-16 mV             lp_near_flip_mv, code
Flip at the one code     lp       4        +-8 mV, predicted   lp_flip_mv
Settling                 fr       18                           none
Flip at the one code     fr       4        +-8 mV, predicted   fr_flip_mv
=======================  =======  =======  ==================  =====================

Each bisection ends on a 1 mV interval and reports its centre. A search
whose last interval touches an edge of its range reports no figure. The
one code is the code that makes the larger of the two modes' flips
smallest, predicted from the flips at the full-rate code and the expected
step of each mode (2.5 and 3.5 mV). Where it equals the full-rate code,
both flips are already known and the run ends after the low-power flip at
that code. Otherwise both flips are read again at the one code, within
+-8 mV of the flip predicted there. The mode pin changes one symbol ahead
of each change, so that no symbol runs in the old mode.

The trim bench gave the codes and flips below for the 20 seeds at tt
(`signoff sim signoff/dhowpulse.toml trim --corner tt`, extracted core,
counts of 2, 18 and 8 symbols). No search ended out of range.

====  ===================  ====  ====================  ====================
Seed  Flip at code 0 (mV)  Code  Flip, full-rate (mV)  Flip, low-power (mV)
====  ===================  ====  ====================  ====================
1     -0.5                 -1    +1.5                  -3.5                
2     +12.5                +5    -1.5                  +0.5                
3     +13.5                +6    -2.5                  +1.5                
4     +5.5                 +2    +1.5                  -1.5                
5     -5.5                 -3    +1.5                  +0.5                
6     -3.5                 -1    -1.5                  -1.5                
7     +9.5                 +5    -3.0                  +1.0                
8     +4.5                 +3    -4.0                  +4.0                
9     -2.5                 +1    -6.0                  +3.0                
10    -2.5                 -2    +1.5                  -4.5                
11    +4.5                 +3    -1.5                  +2.5                
12    +0.5                 +1    -1.5                  +2.5                
13    -7.5                 -3    -0.5                  +2.5                
14    +5.5                 +2    -0.5                  -0.5                
15    +4.5                 +1    +2.5                  -1.5                
16    +2.5                 0     +3.5                  -5.5                
17    +8.5                 +4    -3.5                  -2.5                
18    +7.5                 +3    +2.5                  -1.5                
19    -4.5                 0     -5.0                  +3.0                
20    +0.5                 0     +0.5                  +0.5                
====  ===================  ====  ====================  ====================

Every flip after trim lies from -6.0 to +4.0 mV, against the
specification's 8 mV. The worst full-rate flip is -6.0 mV (seed 9) and the
worst low-power flip -5.5 mV (seed 16). Before trim the flip spreads by
5.97 mV sigma (pretrim_spread), from -7.5 to +13.5 mV, and the codes run
from -3 to +6. The one code differs from the code nearest the full-rate
zero flip on 17 of 20 seeds, where the bench reads a step of 2.0 to
4.0 mV in full-rate and 2.0 to 5.0 mV in low-power (fr_lsb_mv and
lp_lsb_mv, from flips read to 1 mV over one to two codes). At that code
the low-power flip lies -9.0 to +10.0 mV from the full-rate flip.
Code +15 on the channel without mismatch shifts the flip by 31.5 mV in
full-rate and by 36.9 mV in low-power (trim_ripple bench at tt and 1.67 V,
flat supply), so the range covers more than 5 times the pre-trim sigma.

.. figure:: dhp_trim.png

   Flip amplitude before trim and after the one code in each mode, 20
   seeds at tt (trim bench, extracted core).

7 Supply rejection
==================

Supply rejection is read at the multiplier differential output, relative
to the received-input gain, from 1 to 200 MHz in both modes. The bench
feeds the core as dhp_channel does, with dhp_bias and a dhp_gmint load,
and drives the supply with the AC signal. The worst of 20 seeds at each
corner is listed below.

======  =========================  ============================  ============================  =================
Corner  Worst (seed, mode)         Worst full-rate (seed, MHz)   Worst low-power (seed, MHz)   Seeds under 30 dB
======  =========================  ============================  ============================  =================
tt      33.3 dB (11, low-power)    35.5 dB (1, 1)                33.3 dB (11, 200)             0 of 20
ss      31.9 dB (11, low-power)    33.7 dB (2, 1)                31.9 dB (11, 200)             0 of 20
ff      33.3 dB (20, low-power)    34.4 dB (1, 1)                33.3 dB (20, 200)             0 of 20
======  =========================  ============================  ============================  =================

The row is met at every corner (CI sign-off run of commit 33842ab,
extracted core). Each triode load is two segments, one of them off in
low-power, so the low-power load runs at nearly the full-rate overdrive,
and the tails of dhp_mult hang on filtered lines that do not follow the
supply. Mismatch still turns part of the outputs' common-mode response to
the supply into a differential one, most of it through the loads and the
CMFB, which nearly cancel each other (design notes 2.8). The common-mode
gain from the supply stays flat, with no peak above -0.02 dB over the band
on any seed. Every low-power worst lies at 200 MHz, the top of the band,
and every full-rate worst at 1 MHz. The design target of 32 dB on the
worst of 40 seeds was not run, and the worst of 20 at ss lies 0.1 dB
under it.

8 Layout of the core
====================

dhp_mult and dhp_cmfb are drawn by a klayout.db script (layout/core.py).
The subtractor, follower and squarer devices are placed as
common-centroid quads, with poly dummies beside each diffusion. The
configuration signoff/dhowpulse_core.toml checks the drawn core alone, and
its figures in the same CI run are listed below.

==========================================  ==========  ==========  ==========
Figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
core_bandwidth_fr, template input (MHz)     760         640         879
Full-rate bandwidth, received input (MHz)   1321        1095        1466
==========================================  ==========  ==========  ==========

The other checks of that configuration are listed below. It ends
SIGNOFF PASS.

======================================  ==============================================
Check                                   Result
======================================  ==============================================
DRC (KLayout and Magic rule decks)      pass, both cells, density and antenna rules not run
LVS (Magic and netgen)                  pass, both cells
Extraction                              capacitance only, both cells
Planted layout fault                    caught by LVS (tests/faults/layout_subtractor_gate.patch)
Area, dhp_mult                          6200 um2
Area, dhp_cmfb                          2828 um2
Extracted wiring capacitance, dhp_mult  412 fF
Extracted wiring capacitance, dhp_cmfb  100 fF
======================================  ==============================================

.. figure:: dhp_core.png

   Layout of dhp_mult (left) and dhp_cmfb (right), from the GDS of
   `make layout` (doc/core_picture.py).

Only capacitance is extracted. Wire resistance and inductance are not
modelled in any bench.

9 Model
=======

rtl/dhp_channel_model.sv is a real-number SystemVerilog model of the
channel with the pins of dhp_channel (received and template differentials
as reals, the phase inputs, the trim code, dec and the integrator
differential). It steps with a fixed 10 ps step. The template passes a
pole of its own (f_t), the product passes the multiplier's output pole
(f_m), the Gm gates see the change of that output since the end of the
last strobe, and the integrator adds the trim current:

* m = K_m x y_f (1 - c y_f^2), low-passed at f_m, with y_f the template
  low-passed at f_t
* g = a_az (m - s), where s follows m while strobe is high and leaks
  towards m with tau_az otherwise
* d(int_diff)/dt = (Gm g + n I_lsb) / C_int while integ is high, and
  int_diff = 0 while rst_int is high
* dec = (int_diff > V_os), taken when strobe rises

The model bench (tools/model_bench.py) runs in the sign-off at every
corner. It extracts the parameters from block runs of the extracted core
and the schematic blocks at that corner, runs a short transistor run of
the whole channel and the model on the same symbols, and compares the
correlation peak (the integrated differential at the strobe for a 20 mV
pulse at zero shift, half the difference of a +20 mV and a -20 mV symbol).
The channel run scores its pairs only after the symbols that the valid
flag skips, after reset and after the change to low-power. Its figures
from the model bench alone on this revision (`signoff sim
signoff/dhowpulse.toml model` at each corner, no mismatch) are listed
below.

================================  ========  ========  ========
Figure                            tt        ss        ff
================================  ========  ========  ========
peak_error_pct (%)                4.60      3.05      5.53
Full-rate peak, transistors (mV)  20.27     21.17     18.91
Full-rate peak, model (mV)        21.21     21.81     19.96
Low-power peak, transistors (mV)  16.42     16.26     15.76
Low-power peak, model (mV)        16.89     16.55     16.43
K_m, full-rate (1/V)              11.11     15.46     7.96
K_m, low-power (1/V)              10.82     14.24     7.78
c, full-rate (1/V^2)              5.97      9.12      3.46
c, low-power (1/V^2)              10.79     13.81     7.54
f_m, full-rate (MHz)              1186      978       1343
f_m, low-power (MHz)              537       428       674
f_t, full-rate (MHz)              1787      1330      2757
f_t, low-power (MHz)              650       525       850
Gm, full-rate (uS)                283.6     243.5     323.6
Gm, low-power (uS)                68.3      58.5      79.3
gm x R_s, full-rate               0.271     0.269     0.277
a_az, full-rate                   0.842     0.874     0.805
tau_az, full-rate (ns)            192       231       156
C_int (fF)                        518       561       468
Trim step, full-rate (mV a code)  2.22      1.75      2.99
Trim step, low-power (mV a code)  2.29      1.81      3.20
Latch offset V_os (mV)            0.05      0.05      0.05
================================  ========  ========  ========

A pure product does not hold at 20 mV by 200 mV, so the model has the
compression term c. The template path is slower than the received path,
so the template has its own pole. K_m and c are fitted to the integral of
the multiplier output over the integrate phase. The model reads 2 to 6%
above the transistors, and the part of that not explained by the product
fit has not been traced (doc/design_notes.rst 7.8).

The long records below come from `make records` at commit c3c64ee, which
runs the model bench at tt (with the parameters of the run of Section 1.1)
and then the model alone. The noise is an estimate from a
.noise run of the front end at 100 mV of template DC, because ngspice has
no periodic noise analysis and its devices make no noise in a transient
run.

========================================================  ================  ================
Record (model at tt)                                      Full-rate         Low-power
========================================================  ================  ================
Input-referred noise, estimate from .noise                0.654 mV rms      0.364 mV rms
20 mV pulse over that noise                               31 sigma          55 sigma
Wrong decisions of 200 at 1 sigma received amplitude      33                40
Wrong decisions of 200 at 3 sigma received amplitude      0                 1
Flip amplitude step a trim code                           2.32 mV           2.17 mV
Flip amplitude at codes -15 and +15                       +34.9, -34.8 mV   +32.6, -32.5 mV
Largest deviation of the shift correlation from ideal     0.43              0.28
========================================================  ================  ================

The error counts follow the Gaussian expectation (32 of 200 at 1 sigma),
so mismatch and the trim residue, not noise, limit the decisions at
20 mV.

10 Logic
========

dhp_decision takes dec into the decision register on the clock edge that
ends each strobe phase and drives data and valid. The SR latch has held
dec since the first cycle of the strobe, so dec needs no synchroniser. The
settling counts are parameters, listed below.

============  =====  ================================================
Parameter     Value  Symbols held invalid
============  =====  ================================================
FR_SETTLE     18     after a change to full-rate
LP_SETTLE     8      after a change to low-power
RESET_SETTLE  2      after reset, until the first change of mode
============  =====  ================================================

The Icarus bench (benches/logic/dhp_logic_tb.sv) drives dhp_logic and the
channel model with a 500 MHz clock and 20 mV pulses against a 200 mV
template. It checks every phase length in both modes, that the mode is
taken only at a symbol boundary (including a mode change in mid-symbol and
a three-cycle pulse on the mode pin), valid after reset and after each
mode change, data on every valid symbol, and that no output is unknown
from the first clock edge after reset.

The flow (flow/run_flow.sh) takes dhp_logic through Yosys and the stock
OpenROAD flow on sky130hd with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) libraries, a 500 MHz clock and a 5% derate, and times the
routed netlist at each. Its figures from make logic_bench and make
logic_flow with the counts above are listed below.

================================================  ===============
Figure                                            Value
================================================  ===============
Failures of the logic bench                       0
Routing, DRC, antenna and electrical violations   0
Setup slack, slow library                         0.0028 ns
Hold slack, fast library                          0.031 ns
Standard cells                                    201
================================================  ===============

Note that the slow library is 30 C above the specification's range. With
the colder ss_n40C_1v60 library, 30 C below it, the same routed netlist
shows -0.253 ns of setup slack, and the kit has no slow library at
-10 C, so the cold end of the range is not shown to close at 500 MHz
(doc/design_notes.rst 8.2).

11 Known limitations
====================

The channel configuration is open on the row below, which signoff/pending
lists with its figure in the run of Section 1.1.

11.1 Missed rows
----------------

supply_rejection is missed at every corner. The worst of 20 seeds is
25.5 dB at tt, 22.6 dB at ss and 26.6 dB at ff against the
specification's 30 dB, and 20 of the 60 seeds lie under 30 dB (Section 7).
The cause is mismatch of the loads and squarers, which turns the common-mode supply
response of the outputs into a differential one. Four attempts at the row
are recorded in doc/design_notes.rst (2.3, 2.4 and 4.2). Note that the
row is read at the multiplier output. The decisions behind it hold under
the 100 mV ripple of decisions_ripple at every corner, and the ripple
moves the trim charge by 0.84 mV at most.

Three stretch rows are printed and gate nothing:

* bandwidth_1ghz reads 760 MHz at tt against 1000 MHz. The template input
  sets it, while the received input reaches 1321 MHz.
* shift_correlation reads 0.48 at tt against 0.1. The template reaches
  the squarers about 0.16 ns later than the received pulse, because its
  path through the subtractor current is slower. The autocorrelation of
  the pulse is sharp, so this skew moves the normalised curve by up to
  0.48 and makes it lopsided. With the template advanced by 0.16 ns at the
  source the row reads 0.040 (shift bench at tt outside the sign-off,
  doc/design_notes.rst 4.5). For the correlation peak the template must
  therefore lead the received pulse at the pins by about 0.16 ns in
  full-rate.
* pretrim_spread reads 5.97 mV sigma over 20 seeds at tt and has no limit.

.. figure:: dhp_shift.png

   Normalised correlation against template shift, measured and ideal
   (shift bench at tt, extracted core).

11.2 Other limitations
----------------------

* At the crossing of ss transistors at -10 C and 1.62 V with low resistors
  and capacitors, the common-mode loop runs out of range in full-rate. vgl
  reaches 0.085 V, the output common mode settles 30 mV under vcm_ref and
  the loop gain falls to 3.8 dB. Every row still holds there (`make
  crossings`, doc/design_notes.rst 6.1, with an earlier trim unit of
  ib_trim/15). Wider loads restore the loop, but in three attempts each
  cost the bandwidth, the trimmed flip or the supply rejection, so the
  case is listed in signoff/pending (doc/design_notes.rst 6.1).
* The settling times after a mode change (Section 3.2) and the start-up
  after 10 ns and 1 ms supply ramps come from runs outside the sign-off.
  After a 10 ns ramp every bias current is within 2% of its final value
  234 ns (tt), 285 ns (ss) and 202 ns (ff) after the ramp ends, and during
  a 1 ms ramp the reference follows the supply (`make ramps`, schematic).
* The operating point of Section 4 comes from the schematic without wire
  loads, because the oppoint bench reads device probes that the extracted
  netlist renumbers.
* The logic's setup slack is shown at the flow's slow library only, which
  lies above the specification's temperature range (Section 10).
