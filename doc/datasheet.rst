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
  common-mode feedback loop (dhp_cmfb) holds. Each load is two segments,
  and one of them is off in low-power. In low-power the loop's
  compensation capacitor reaches the load gates through an 8 kohm
  resistor, so that the gates lag the supply near the top of the band as
  the outputs do. Only the sign of the
  integrated product matters, so the multiplier trades linearity for
  bandwidth and power.
* The static output offset of the multiplier is stored at the input of
  the transconductor. Series capacitors C_az couple the multiplier outputs
  to the Gm pair, whose gates are shorted while strobe is high and
  released at the symbol boundary, where both pulses sit at their far
  tails. During the window the Gm pair sees only the change since the
  boundary.
* One 5-bit trim code serves both modes when it is chosen from the flips
  of both modes (Section 6). The trim charge per symbol is the same in
  both modes, but the offsets differ by several mV, so a code found in one
  mode alone can leave the other mode's flip outside the specification's
  8 mV.

The blocks are listed below. The core (dhp_mult with dhp_cmfb, named
dhp_core) is drawn and extracted, and the other blocks are schematics.

============  ============================================================  ==========
Block         Contents                                                      View
============  ============================================================  ==========
dhp_mult      subtractors, followers, squarers, two-segment triode loads    layout
dhp_cmfb      res_high_po averaging resistors, error amplifier, gate lag    layout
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
0edf240 on a clean clone, unless its text names another run. That run
built the clone, ran `signoff run` on signoff/dhowpulse_core.toml and
signoff/dhowpulse.toml and then `make oppoint`. Both configurations end
SIGNOFF PASS. The run took 23 minutes 33 s of wall time on 8 cores, of
which the channel configuration took 1359 s, and its ngspice decks took
90.8 CPU minutes of analysis (the model and logic commands not included).
The CI run of commit bf31b06, whose change to the core after 0edf240 is
the nitride poly cut of Section 8 (Magic extracts the same netlists),
gave every figure of both configurations again to the last digit in 24
minutes 47 s (91.2 analysis minutes), and the plots are drawn from it.

In every channel bench of that run the core is simulated from its
extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads. A figure marked "extracted core"
comes from such a bench. A figure marked "schematic" comes from
schematics alone, and a figure marked "model" from the real-number model
with the parameters that the model bench extracts at the same corner
(Section 9). Mismatch figures are the sign-off's fixed samples, numbered
1 to 20 at each corner and called seeds here.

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
a res_high_po resistor of about 300 kohm, to vcm_rx for the received input
and to vcm_tpl for the template. The high-pass corner is near 0.3 MHz,
under the bottom of the supply-rejection band. The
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
and valid are low. The channel therefore runs in full-rate while reset is
held.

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
their difference integrates the product. While strobe is high the
StrongARM latch resolves the difference and the SR latch takes its
result, and at the same time the equaliser shorts the Gm gates and two
PMOS switches return both gates to v_az. These switches open when strobe
falls, at the symbol boundary, and each C_az then holds the static level
of its multiplier output. dec holds its value for the following symbol.
The benches read it 0.8 ns after the strobe phase ends, and count a
decision only when the StrongARM outputs have split 50 ps before strobe
falls.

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
boundary at which the change is wanted. mode_q is high (full-rate) while
reset is held, so reset is no change of mode.

At a change every bias current of dhp_mult moves by a factor of four.
Four parts of dhp_mult and dhp_gmint bring the channel to its new level:

* The tails of dhp_mult hang on lines filtered from their mirror diodes
  (190 kohm into about 1.8 pF). A timer shorts both filter resistors for
  about 400 ns after every edge of mode_q, and a second change within
  that time restarts it.
* A 65 fF capacitor from quick_b onto ib_mult moves the tail line by about
  its step between the modes. quick_b switches about 2 ns after mode_q,
  once the bypass has closed.
* The b-segments of the triode loads turn off about 25 ns after the
  internal full-rate line mode_f falls (a NOR of mode_f and an RC-delayed
  copy), so that the outputs' common mode does not collapse while the
  squarer tail still carries its full-rate current. They turn on with
  mode_f.
* Both Gm gates return to v_az in every strobe, so the step of the
  multiplier outputs' common mode is gone from the Gm input after one
  strobe.

The mode_settle bench runs the channel with the sequencer through a
change to low-power and back, with 20 mV pulses of alternating polarity
at code 0. A symbol of the new mode is unsettled while its correlation
(the integrator differential at the strobe) lies more than 10% of the
settled correlation from its settled value, or while the multiplier's
output offset at the end of the symbol lies more than 0.5 mV from the
settled mean. The settling is the number of the last unsettled symbol.
It is listed below in symbols of the new mode, in total and for the
correlation and the offset alone (mode_settle bench, seeds 1 and 2,
extracted core).

======  ====  ======================================  ======================================
Corner  Seed  Low-power: total (correlation, offset)  Full-rate: total (correlation, offset)
======  ====  ======================================  ======================================
tt      1     2 (2, 2)                                6 (5, 6)
tt      2     2 (2, 1)                                6 (5, 6)
ss      1     2 (2, 2)                                7 (7, 6)
ss      2     2 (2, 1)                                6 (6, 6)
ff      1     2 (2, 2)                                5 (5, 5)
ff      2     2 (2, 1)                                5 (5, 5)
======  ====  ======================================  ======================================

The valid flag of dhp_decision is low for the first LP_SETTLE = 3
low-power symbols after a change to low-power and the first
FR_SETTLE = 8 full-rate symbols after a change to full-rate. Each count
lies one symbol over the worst settling measured above, 2 low-power
symbols (every corner and seed) and 7 full-rate symbols (ss seed 1, set
by the correlation). The rows lp_settle and fr_settle
hold the measured settling to these counts.

The channel bench prints the differential at the strobe of the first
symbol after reset, after the change to low-power and after the return to
full-rate (20 mV pulse, code 0, no mismatch). These are listed below with
the range that the bit pattern gives the settled symbols of each mode,
the low-power ones from the fourth on (channel bench, extracted core).

======  ===========  ===========  ===========  =================  =================
Corner  After reset  First lp     First fr     Settled fr         Settled lp
======  ===========  ===========  ===========  =================  =================
tt      20.82 mV     12.16 mV     7.23 mV      19.99 to 21.66 mV  16.29 to 17.84 mV
ss      21.55 mV     9.46 mV      3.83 mV      20.73 to 21.96 mV  16.49 to 17.39 mV
ff      19.80 mV     18.98 mV     11.66 mV     18.66 to 20.94 mV  15.50 to 17.55 mV
======  ===========  ===========  ===========  =================  =================

The first symbol after reset reads within the settled full-rate range at
every corner, so the valid flag waits RESET_SETTLE = 2 symbols after
reset. The first low-power symbol reads 9.46 to 18.98 mV and the first
full-rate symbol after the return 3.83 to 11.66 mV. The next full-rate
symbols overshoot (up to 75.83 mV at tt) before they settle, inside the
symbols that the valid flag skips. Every symbol after the warm-up, the
skipped ones included, is decided correctly at every corner.

A reset asserted in low-power changes mode_q to full-rate at once, and
the channel then starts its change to full-rate while reset is held. The
count of 2 after reset holds only if reset lasts for the full-rate
settling, so a reset asserted in low-power must be held for at least 8
full-rate symbols (80 ns). The trim search of Section 6 and the model
bench of Section 9 skip the same symbols as the valid flag.

After power-up, reset must be held for at least 6 us once the supply has
reached its range. The bias currents settle in about 0.3 us
(Section 11.3), but the inputs' common levels follow vcm_rx and vcm_tpl
through the 300 kohm resistors onto the 2 pF couplings and take several
microseconds. While they are low the multiplier runs off its operating
point, and its correlation differs from the settled one. The reset_hold
bench (`make reset-hold`) powers the channel from 0 V by a 10 ns ramp,
holds reset for a swept time after the ramp, and then compares each of
the 18 full-rate symbols that valid passes (20 mV, code 0) with the same
symbol of the channel started with the supply up. The shortest hold on
its grid (0.1, 0.3, 0.6, 1, 1.5, 2, 3, 4, 6, 8 and 10 us) after which
every valid symbol lies within 10% of its settled correlation is listed
below. The other columns give, at the two shortest holds, the wrong
decisions among the 18 valid symbols and the valid symbols more than 10%
off their settled correlation (extracted core).

======  =============  =====================  =====================
Corner  Shortest hold  0.1 us: wrong, off     0.3 us: wrong, off
======  =============  =====================  =====================
tt      2 us           1, 18                  0, 18
ss      6 us           11, 18                 8, 18
ff      0.6 us         0, 16                  0, 9
======  =============  =====================  =====================

A reset released earlier therefore lets valid pass unsettled and even
wrong decisions. At ss the template input's common level still lies
94 mV under its operating point 2 us after the ramp (the reset_hold deck
of ss with a 2 us hold, rerun with the input nodes saved, extracted
core), and between 1.5 and 4 us every valid symbol reads 1.2 to 3 times
its settled correlation.

4 Operating point
=================

The operating point of the core is given below in both modes at each
corner, from `make oppoint` in the same CI run. The oppoint bench runs on
the schematic, because it reads device probes that the extracted netlist
renumbers. It has no wire loads and no mismatch, its inputs sit at their
bias levels and the template carries no signal. Overdrives are
V_GS - V_th, so a negative figure marks weak inversion. The load figures
are those of the a-segment, which conducts in both modes.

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
Load gates vgl             0.394    0.457    0.200    0.267    0.600    0.648
Output common mode         1.547    1.671    1.389    1.500    1.698    1.839
Subtractor tail V_SD       0.437    0.533    0.190    0.272    0.700    0.814
Load drop V_SD             0.253    0.129    0.231    0.120    0.282    0.141
Overdrive, subtractor      0.075    -0.023   0.054    -0.029   0.111    -0.006
Overdrive, follower        0.076    -0.022   0.049    -0.033   0.120    0.000
Overdrive, squarer         0.084    0.003    0.062    -0.011   0.113    0.020
Overdrive, load            0.540    0.476    0.459    0.392    0.625    0.576
=========================  =======  =======  =======  =======  =======  =======

Each load keeps its overdrive above its drop, so it stays in triode at
every corner. The tightest margin is the subtractor tail at ss, with
0.19 V across it in full-rate.

5 Electrical characteristics
============================

5.1 Summary
-----------

Every row of the specification and the project's own rows are listed
below with the worst figure of each over its corners. Rows marked stretch
are printed and gate nothing.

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
     - 616 MHz
     - ss
     - extracted core
     - met
   * - bandwidth_lp
     - Multiplier -3 dB bandwidth from either input, low-power
     - >= 200 MHz
     - tt, ss, ff
     - 261 MHz
     - ss
     - extracted core
     - met
   * - core_bandwidth_fr
     - Bandwidth of the drawn core alone, full-rate bias
     - >= 600 MHz
     - tt, ss, ff
     - 616 MHz
     - ss
     - extracted core
     - met
   * - supply_rejection
     - Supply rejection at the multiplier output against the received-input gain, 1 to 200 MHz, worst of 20 seeds
     - >= 30 dB
     - tt, ss, ff
     - 33.26 dB
     - ss seed 8, full-rate, 1 MHz
     - extracted core
     - met
   * - supply_rejection_seeds
     - Supply rejection as above, worst of 40 seeds (project row)
     - >= 30 dB
     - tt, ss, ff
     - 33.26 dB
     - ss seed 8, full-rate, 1 MHz
     - extracted core
     - met
   * - supply_rejection_crossings
     - Supply rejection as above, worst of 40 seeds at 1.62 and 1.98 V with -10 and 70 C (project row)
     - >= 30 dB
     - tt, ss, ff at each crossing
     - 33.26 dB
     - ss at 1.62 V and -10 C, seed 8
     - extracted core
     - met
   * - trimmed_flip
     - Flip amplitude after a one-code trim, both modes, 20 seeds
     - -8 to +8 mV
     - tt
     - -4.5 mV
     - seed 2, low-power
     - extracted core
     - met
   * - power_fr
     - Analog supply power, trim at full scale, sequencer excluded, full-rate
     - <= 1.2 mW
     - tt
     - 1.080 mW
     - tt
     - extracted core
     - met
   * - power_lp
     - Analog supply power, trim at full scale, sequencer excluded, low-power
     - <= 0.4 mW
     - tt
     - 0.380 mW
     - tt
     - extracted core
     - met
   * - model_peak
     - Model correlation peak against the transistors
     - <= 10%
     - tt, ss, ff
     - 5.20%
     - ff
     - model and extracted core
     - met
   * - cmfb_stability
     - Common-mode loop phase margin, both modes, equaliser open and closed
     - >= 60 deg
     - tt, ss, ff
     - 78.7 deg
     - ff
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
     - 124 symbols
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
     - 0.0111 ns
     - ss_100C_1v60
     - routed netlist
     - met
   * - flow_hold
     - Logic worst hold slack, 5% derate
     - >= 0 ns
     - slow and fast Liberty
     - 0.1017 ns
     - ff_n40C_1v95
     - routed netlist
     - met
   * - trim_ripple
     - Trim charge moved by 100 mV p-p 37 MHz ripple, codes +15 and -15, both modes (project row)
     - <= 2 mV
     - tt, ss, ff at 1.67 and 1.93 V
     - 1.21 mV
     - ff, 1.93 V, full-rate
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
   * - fr_settle
     - Full-rate symbols to settle after a change from low-power, seeds 1 and 2 (project row)
     - <= 8
     - tt, ss, ff
     - 7
     - ss seed 1
     - extracted core
     - met
   * - lp_settle
     - Low-power symbols to settle after a change from full-rate, seeds 1 and 2 (project row)
     - <= 3
     - tt, ss, ff
     - 2
     - seed 1 at every corner
     - extracted core
     - met
   * - pretrim_spread
     - Flip spread before trim, full-rate, 20 seeds (stretch)
     - none
     - tt
     - 5.68 mV sigma
     - tt
     - extracted core
     - printed
   * - bandwidth_1ghz
     - Full-rate bandwidth, typical (stretch)
     - >= 1000 MHz
     - tt
     - 741 MHz
     - tt
     - extracted core
     - missed
   * - shift_correlation
     - Correlation over template shifts of -3 to 3 ns against the ideal, full-rate (stretch)
     - <= 0.1
     - tt
     - 0.51
     - tt
     - extracted core
     - missed

The sign-off table prints the rows on the extracted core as "met on the
schematic" or "missed on the schematic", because the blocks around the
core are schematics. The core_bandwidth_fr row belongs to
signoff/dhowpulse_core.toml and the others to signoff/dhowpulse.toml.
Both configurations end SIGNOFF PASS. The project's open items, which
gate no row, are listed in Section 11. Each planted fault of the channel
configuration (tests/faults) fails its row on a patched copy, as listed
below.

======================  ================  ===========================================
Fault                   Row that fails    Figure on the patched copy
======================  ================  ===========================================
logic_valid_kept        logic_bench       85 failures
cmfb_no_compensation    cmfb_stability    5.76 deg at tt
tail_kick_wrong_phase   fr_settle         12 symbols at ss seed 1, 4 of 6 samples over 8
gm_short_degeneration   gm_degeneration   0.223 at ss
======================  ================  ===========================================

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
channel, tt       0       19.99 mV            12.16 mV            0.255 V       0.336 V
channel, ss       0       20.73 mV            9.46 mV             0.179 V       0.251 V
channel, ff       0       18.66 mV            14.88 mV            0.375 V       0.474 V
ripple, tt 1.67   0       19.22 mV            13.52 mV            0.350 V       0.351 V
ripple, tt 1.93   0       19.66 mV            12.55 mV            0.364 V       0.364 V
ripple, ss 1.67   0       20.07 mV            10.07 mV            0.284 V       0.284 V
ripple, ss 1.93   0       20.72 mV            10.13 mV            0.295 V       0.294 V
ripple, ff 1.67   0       17.70 mV            10.52 mV            0.455 V       0.459 V
ripple, ff 1.93   0       17.93 mV            13.86 mV            0.475 V       0.478 V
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
Full-rate, received input        1187    979     1345
Full-rate, template input        741     616     873
Low-power, received input        537     427     673
Low-power, template input        316     261     387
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
Supply power, full-rate, trim at code +15 (mW)        1.080                   extracted core
Supply power, low-power, trim at code +15 (mW)        0.380                   extracted core
CMFB phase margin, worst of mode and equaliser (deg)  79.0    79.2    78.7    extracted core
CMFB unity gain, full-rate (MHz)                      19.9    17.5    23.7    extracted core
CMFB unity gain, low-power (MHz)                      8.5     7.0     9.6     extracted core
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
tt          1.67 V     0.97 mV              0.08 mV              +32.0 / -32.0 mV
tt          1.93 V     0.99 mV              0.09 mV              +32.2 / -32.6 mV
ss          1.67 V     0.81 mV              0.07 mV              +23.3 / -23.2 mV
ss          1.93 V     0.86 mV              0.09 mV              +23.3 / -23.5 mV
ff          1.67 V     1.21 mV              0.03 mV              +46.7 / -46.5 mV
ff          1.93 V     1.21 mV              0.10 mV              +47.6 / -47.6 mV
==========  =========  ===================  ===================  ====================

The last column is the received-equivalent offset of each code on the
flat supply, without mismatch. It doubles from ss to ff, because the trim
current rises (ib_trim 3.9 uA at ss and 5.9 uA at ff in full-rate,
bias_start bench, schematic) while the integrator differential for 20 mV
received falls (21.3 mV at ss and 18.6 mV at ff, trim_ripple bench at
1.67 V).

6 Trim
======

The trim DAC steers PMOS sources of 8, 4, 2 and 1 units into int_p
(t4 = 0) or int_n (t4 = 1). An unselected source is dumped to vss, so the
supply current does not depend on the code. The unit is ib_trim/20, about
0.24 uA in full-rate at tt, and follows the mode like every other current.
The code is a static pin. It is chosen at the typical corner from the
flips in both modes, as the search below does.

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
Settling                 lp       3                            none
Flip at that code        lp       5        +-16 mV             lp_near_flip_mv, code
Flip at the one code     lp       4        +-8 mV, predicted   lp_flip_mv
Settling                 fr       8                            none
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

The trim bench gave the codes, flips and steps below for the 20 seeds at
tt (extracted core). The step of each mode is read from the flips at the
full-rate code and at the one code, so it is printed only where the code
changes. No search ended out of range.

====  ===================  ====  ====================  ====================  ====================
Seed  Flip at code 0 (mV)  Code  Flip, full-rate (mV)  Flip, low-power (mV)  Step, fr / lp (mV)
====  ===================  ====  ====================  ====================  ====================
1     -5.5                 -2    -0.5                  -1.5                  code kept
2     +5.5                 +2    +1.5                  -4.5                  2.00 / 3.00
3     +6.5                 +3    -0.5                  -1.5                  code kept
4     +7.5                 +2    +1.5                  -2.5                  2.00 / 3.00
5     +9.5                 +5    -4.0                  +2.0                  2.25 / 3.25
6     +7.5                 +2    +2.5                  -1.5                  2.00 / 3.00
7     +12.5                +5    +1.5                  -1.5                  2.00 / 3.00
8     +7.5                 +2    +2.5                  -2.5                  2.00 / 2.00
9     -1.5                 0     -1.5                  -1.5                  code kept
10    -3.5                 0     -3.5                  +1.5                  2.00 / 3.00
11    +2.5                 +1    -0.5                  +0.5                  code kept
12    -3.5                 -2    +0.5                  -2.5                  code kept
13    +0.5                 +1    -2.5                  +3.5                  3.00 / 3.00
14    +1.5                 -1    +4.5                  -2.5                  3.00 / 3.00
15    -6.5                 -4    +2.5                  -3.5                  2.00 / 5.00
16    +9.5                 +5    -2.5                  +1.5                  3.00 / 2.00
17    +7.5                 +3    +0.5                  +0.5                  code kept
18    -1.5                 -2    +4.0                  -2.0                  2.75 / 3.75
19    +3.5                 +3    -4.0                  +2.0                  2.75 / 3.25
20    -3.5                 -2    -0.5                  -1.5                  code kept
====  ===================  ====  ====================  ====================  ====================

Every flip after trim lies from -4.5 to +4.5 mV, against the
specification's 8 mV. The worst full-rate flip is +4.5 mV (seed 14) and
the worst low-power flip -4.5 mV (seed 2). Before trim the flip spreads
by 5.68 mV sigma (pretrim_spread), from -6.5 to +12.5 mV, and the codes
run from -4 to +5. The one code differs from the code nearest the
full-rate zero flip on 13 of 20 seeds. There the bench reads a step of
2.0 to 3.0 mV in full-rate and 2.0 to 5.0 mV in low-power (fr_lsb_mv and
lp_lsb_mv, from flips read to 1 mV at codes one or two apart), and each
flip at the one code lies within 1.5 mV of its prediction. At the one
code the low-power flip lies -7.0 to +6.0 mV from the full-rate flip.
Code +15 on the channel without mismatch shifts the flip by 32.0 mV in
full-rate and by 38.6 mV in low-power (trim_ripple bench at tt and
1.67 V, flat supply), so the range covers 5.6 times the pre-trim sigma.

.. figure:: dhp_trim.png

   Flip amplitude before trim and after the one code in each mode, 20
   seeds at tt (trim bench, extracted core).

7 Supply rejection
==================

Supply rejection is read at the multiplier differential output, relative
to the received-input gain with the template at 100 mV DC, from 1 to
200 MHz in both modes. The bench
feeds the core as dhp_channel does, with dhp_bias and a dhp_gmint load,
and drives the supply with the AC signal. The worst of 20 seeds at each
corner is listed below.

======  =========================  ============================  ============================  =================  =================
Corner  Worst (seed, mode)         Worst full-rate (seed, MHz)   Worst low-power (seed, MHz)   Seeds under 32 dB  Seeds under 30 dB
======  =========================  ============================  ============================  =================  =================
tt      36.47 dB (17, full-rate)   36.47 dB (17, 1)              38.78 dB (8, 200)             0 of 20            0 of 20
ss      33.26 dB (8, full-rate)    33.26 dB (8, 1)               37.60 dB (8, 200)             0 of 20            0 of 20
ff      35.67 dB (1, full-rate)    35.67 dB (1, 100)             38.42 dB (18, 11)             0 of 20            0 of 20
======  =========================  ============================  ============================  =================  =================

The row is met at every corner, with 3.26 dB to spare on ss seed 8.
Each triode load is two segments, one of them off in low-power, so the
low-power load runs at nearly the full-rate overdrive, and the tails of
dhp_mult hang on filtered lines that do not follow the supply. Mismatch
still turns part of the outputs' common-mode response to the supply into
a differential one, most of it through the loads, dhp_cmfb and dhp_bias,
which nearly cancel each other (doc/design_notes.rst 2.8, 2.10 and
2.11). In low-power the CMFB capacitor reaches the load gates through
8 kohm, so that near the top of the band the gates lag the supply as the
outputs do. The full-rate worst lies at 1 MHz at tt and ss, where the
tail filters attenuate little, and at 100 MHz at ff. The common-mode
gain from the supply peaks at 0.27 dB at most over the band (ss).

The project's rows supply_rejection_seeds and supply_rejection_crossings
hold the same figure to 30 dB on seeds 1 to 40, at the three corners and
at each crossing of 1.62 and 1.98 V with -10 and 70 C. The worst of each
corner on 40 seeds is listed below, with seeds 1 to 20 those of the
table above.

======  ========  ======  =========  =========  ================================
Corner  Worst     Seed    Mode       Frequency  Other mode's worst seed
======  ========  ======  =========  =========  ================================
tt      36.47 dB  17      full-rate  1 MHz      38.42 dB, low-power, 31, 200 MHz
ss      33.26 dB  8       full-rate  1 MHz      37.60 dB, low-power, 8, 200 MHz
ff      35.30 dB  28      full-rate  100 MHz    37.54 dB, low-power, 29, 16 MHz
======  ========  ======  =========  =========  ================================

At the crossings the worst is 33.26 dB (ss transistors at 1.62 V and
-10 C, which is the ss corner itself), followed by 33.43 dB (ff at 1.62 V
and -10 C, seed 28, full-rate, 100 MHz). Low-power reads 37.10 dB or more
on every sample at every corner and crossing, and no sample reads under
32 dB, which meets the design target of 32 dB on 40 seeds (make
psrr-40). On four further draws of 40 samples (`signoff sim` with
`--seed 2` to `5`, 160 samples), two samples read under 30 dB: 27.92 dB
(ff at 1.62 V and -10 C, full-rate, 100 MHz) and 29.75 dB (ss, full-rate,
1 MHz). The other 158 read 31.6 dB or more (psrr bench, extracted
core), so the row is not shown to hold on every draw (Section 11).

The same figure on the channel as dhp_channel wires it, with every block
on the AC supply and dhp_trim and dhp_latch on the integrator (make
psrr-channel on commit c2610a4, extracted core), reads 35.66 dB at
worst on its 40 samples at the three corners and the 12 crossings (ff at
1.62 V and -10 C, full-rate, 126 MHz). Its devices draw their mismatch in another order, so these are
other draws than those above. With the psrr bench's draw kept, the wiring
moves the figure by -1.0 to +0.3 dB on ss samples 1 to 8
(doc/design_notes.rst 2.11).

.. figure:: dhp_psrr.png

   Supply rejection and common-mode gain from the supply on the worst
   seed of the sign-off (psrr bench at ss, seed 8, extracted core).

8 Layout of the core
====================

dhp_mult and dhp_cmfb are drawn by a klayout.db script (layout/core.py).
The subtractor, follower and squarer devices are placed as
common-centroid quads, with poly dummies beside each diffusion. The two
segments of each triode load and their gate lines are drawn
symmetrically, so that vdd couples nearly equal capacitance onto out_p
and out_n. dhp_mult also holds the tail-line filters, their bypass
timer, the kick capacitor and the b-segments' turn-off delay, and
dhp_cmfb the low-power series resistor of its compensation capacitor
with the switch that shorts it in full-rate. The
configuration signoff/dhowpulse_core.toml checks the drawn core alone, and
its figures in the same CI run are listed below.

==========================================  ==========  ==========  ==========
Figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
core_bandwidth_fr, template input (MHz)     741         616         873
Full-rate bandwidth, received input (MHz)   1187        979         1345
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
Area, dhp_mult                          19703 um2
Area, dhp_cmfb                          4135 um2
Extracted wiring capacitance, dhp_mult  1011 fF
Extracted wiring capacitance, dhp_cmfb  111 fF
======================================  ==============================================

The sign-off's KLayout check runs the kit's deck sky130A_mr.drc, which
has no rule for the nitride poly cut's enclosure of a poly contact
outside the core area. That rule, licon.15 of the kit's other KLayout
deck sky130A.lydrc (0.1 um), was run by hand on the GDS of commit
bf31b06, with the deck's front-end rules switched on and one thread: it
reports no licon.15 in either cell. The same run reports licon.7 on the
54 contacts of the resistor heads, licon.12 on 6 gate-capacitor
diffusions, and m3.3ab and m4.5ab at 3 places each on the capacitors'
landings, which were not judged here.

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
flag skips, RESET_SETTLE full-rate symbols after reset and LP_SETTLE
low-power symbols after the change to low-power. The extraction decks
hold their mode from the operating point on. The bench's figures (no
mismatch, model against the extracted core) are listed below.

================================  ========  ========  ========
Figure                            tt        ss        ff
================================  ========  ========  ========
peak_error_pct (%)                4.34      2.84      5.20
Full-rate peak, transistors (mV)  20.26     21.14     18.92
Full-rate peak, model (mV)        21.14     21.74     19.90
Low-power peak, transistors (mV)  16.53     16.55     15.79
Low-power peak, model (mV)        16.84     16.50     16.38
K_m, full-rate (1/V)              11.07     15.40     7.94
K_m, low-power (1/V)              10.78     14.19     7.76
c, full-rate (1/V^2)              5.95      9.09      3.45
c, low-power (1/V^2)              10.78     13.79     7.53
f_m, full-rate (MHz)              1183      977       1340
f_m, low-power (MHz)              536       427       672
f_t, full-rate (MHz)              1782      1327      2747
f_t, low-power (MHz)              649       524       847
Gm, full-rate (uS)                283.6     243.5     323.6
Gm, low-power (uS)                68.3      58.5      79.3
gm x R_s, full-rate               0.271     0.269     0.277
a_az, full-rate                   0.842     0.874     0.805
tau_az, full-rate (ns)            192       231       156
C_int (fF)                        518       561       468
Trim step, full-rate (mV a code)  2.23      1.75      3.00
Trim step, low-power (mV a code)  2.30      1.81      3.21
Latch offset V_os (mV)            0.05      0.05      0.05
================================  ========  ========  ========

A pure product does not hold at 20 mV by 200 mV, so the model has the
compression term c. The template path is slower than the received path,
so the template has its own pole. K_m and c are fitted to the integral of
the multiplier output over the integrate phase, which is what the Gm
stage passes to the integrator. The model reads from 0.3% below to 5.2%
above the transistors, and the part of that not explained by the product
fit has not been traced (doc/design_notes.rst 7.8).

The long records below come from `make records` at commit c3c64ee, on the
core before the load segments and the settling changes. That target runs
the model bench at tt and then the model alone, and it was not run on
this revision. The noise is an estimate from a .noise run of the front
end at 100 mV of template DC, because ngspice has no periodic noise
analysis and its devices make no noise in a transient run.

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
settling counts are parameters of rtl/dhp_settle_pkg.sv, listed below
(Section 3.2 gives their margin).

============  =====  ================================================
Parameter     Value  Symbols held invalid
============  =====  ================================================
FR_SETTLE     8      after a change to full-rate
LP_SETTLE     3      after a change to low-power
RESET_SETTLE  2      after reset
============  =====  ================================================

The Icarus bench (benches/logic/dhp_logic_tb.sv) drives dhp_logic and the
channel model with a 500 MHz clock and 20 mV pulses against a 200 mV
template. It checks every phase length in both modes, that the mode is
taken only at a symbol boundary (including a mode change in mid-symbol and
a three-cycle pulse on the mode pin), valid after reset and after each
mode change, data on every valid symbol, and that no output is unknown
from the first clock edge after reset. Its plan has 124 symbols, so that
every run of a mode outlasts its count.

The flow (flow/run_flow.sh) takes dhp_logic through Yosys and the stock
OpenROAD flow on sky130hd with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) libraries, a 500 MHz clock and a 5% derate, and times the
routed netlist at each. Its figures with the counts above are listed
below (logic_bench and logic_flow of the run of Section 1.1).

================================================  ===============
Figure                                            Value
================================================  ===============
Failures of the logic bench                       0
Routing, DRC, antenna and electrical violations   0
Setup slack, slow library                         0.0111 ns
Hold slack, fast library                          0.1017 ns
Standard cells                                    173
================================================  ===============

Note that the slow library is 30 C above the specification's range. With
the colder ss_n40C_1v60 library, 30 C below it, an earlier routed netlist
of this logic showed -0.253 ns of setup slack, and the kit has no slow
library at -10 C, so the cold end of the range is not shown to close at
500 MHz (doc/design_notes.rst 8.2).

11 Known limitations
====================

Every row of both configurations is met in the run of Section 1.1. The
project keeps four open items of its own in signoff/pending, which CI
prints, and three stretch rows are missed or carry no limit.

11.1 Open items
---------------

The open items are listed below with their figures.

* supply-rejection-draws. The binding supply-rejection row reads
  33.26 dB at worst on the sign-off's seeds 1 to 40 at every corner and
  every crossing of supply and temperature (Section 7). On four further
  draws of 40 samples (`signoff sim` with `--seed 2` to `5`, 160
  samples, extracted core) two samples read under 30 dB: 27.92 dB
  (sample 40014, ff at 1.62 V and -10 C, full-rate, 100 MHz) and
  29.75 dB (sample 50017, ss, full-rate, 1 MHz). Five changes tried on
  the first did not mend it without a cost elsewhere, so the row is not
  shown to hold on every draw of 20 samples (doc/design_notes.rst 2.11).
* crossing-cmfb. At the crossing of ss transistors at -10 C and 1.62 V
  with low resistors and capacitors (ss_rc_low), the common-mode loop runs
  out of range in full-rate. vgl reads 0.082 V with 4.9 dB of loop gain,
  while the low-power load gate stays in range at 0.154 V. Every bench
  run there holds its row (bandwidth, cmfb_loop and oppoint at ss_rc_low,
  schematic). Wider loads restore the loop, but in three attempts each
  cost the bandwidth, the trimmed flip or the supply rejection
  (doc/design_notes.rst 6.1).
* tails-share. The full-rate supply share of the tails at 1 MHz reads
  0.0073 V/V on ss seed 8, the worst of 40 seeds at every corner, within
  the budget of 0.01 V/V, but 0.0138 V/V on tt seed 17, the worst seed at
  tt (make psrr-shares, extracted core). The subtractor tail's filter
  corner near 400 kHz leaves little attenuation at 1 MHz
  (doc/design_notes.rst 2.11).
* settle-target. The design target of about 6 full-rate symbols of
  settling after a change to full-rate at ss reads 7 on seed 1 and 6 on
  seed 2 (Section 3.2).
  The valid flag waits 8. The b-segments still turn on ahead of the
  squarer tail current, which is the lever left (doc/design_notes.rst
  2.9).

11.2 Stretch rows
-----------------

Three stretch rows are printed and gate nothing:

* bandwidth_1ghz reads 741 MHz at tt against 1000 MHz. The template input
  sets it, while the received input reaches 1187 MHz.
* shift_correlation reads 0.51 at tt against 0.1. The template reaches
  the squarers later than the received pulse, because its path through
  the subtractor current is slower. The autocorrelation of the pulse is
  sharp, so this skew moves the normalised curve a long way and makes it
  lopsided. On an earlier core the skew was about 0.16 ns, and with the
  template advanced by that much at the source the row read 0.040 (shift
  bench at tt outside the sign-off, doc/design_notes.rst 4.5). For the
  correlation peak the template must therefore lead the received pulse at
  the pins in full-rate.
* pretrim_spread reads 5.68 mV sigma over 20 seeds at tt and has no limit.

.. figure:: dhp_shift.png

   Normalised correlation against template shift, measured and ideal
   (shift bench at tt, extracted core).

11.3 Other limitations
----------------------

* Start-up after 10 ns and 1 ms supply ramps comes from runs outside the
  sign-off. After a 10 ns ramp every bias current is within 2% of its
  final value 234 ns (tt), 285 ns (ss) and 202 ns (ff) after the ramp
  ends, and during a 1 ms ramp the reference follows the supply (`make
  ramps`, schematic). Reset must be held longer, 6 us, for the channel to
  settle (Section 3.2).
* The operating point of Section 4 comes from the schematic without wire
  loads, because the oppoint bench reads device probes that the extracted
  netlist renumbers.
* The long records of Section 9 come from an earlier core.
* The logic's setup slack is shown at the flow's slow library only, which
  lies above the specification's temperature range (Section 10).
