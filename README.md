# dhowpulse correlator

dhowpulse is hard analog IP on SKY130 that detects impulse-radio pulses by
analog correlation. Each received pulse is multiplied by a local template in
a MOS-only four-quadrant multiplier, the product is integrated on MIM
capacitors by a degenerated transconductor, and a StrongARM latch decides its
sign at the end of the window. A SystemVerilog sequencer issues reset,
integrate and strobe from a 500 MHz clock. One pin selects full-rate
(100 Mb/s) or low-power (25 Mb/s) operation, and a 5-bit code trims the
offset. The channel works from 1.62 to 1.98 V and from -10 to 70 C.

## 1 Block diagram

The signal path runs from the coupling network through the core to the
latch, and dhp_bias feeds every block. The core (dhp_mult with dhp_cmfb) is
drawn and extracted. The multiplier's static output offset is stored on
series capacitors at the Gm input in every strobe phase, so only the small
offsets behind it are left for the trim code.

```
 rx_p/n ---||--+                        +--------- dhp_core (drawn) ---------+
 (300 k to      |                        |  dhp_mult  -> out_p/out_n          |
  vcm_rx)       +--> subtractors -> squarers -> triode loads                  |
 tpl_p/n ---||--+                        |  dhp_cmfb  -> load gates           |
 (300 k to vcm_tpl)                      +------------------------------------+
                                                      |
                                         dhp_gmint: C_az 2 x 0.2 pF, gates equalised during strobe,
                                                    Gm + 2 x 0.5 pF, precharge to vpre
                                                      |  int_p/int_n  <-- dhp_trim (5-bit)
                                         dhp_latch: StrongARM + SR latch --> dec
 dhp_seq (d_cosim): clk, rst_n, mode -> rst_int, integ, strobe, mode_q
 dhp_logic: dhp_seq + dhp_decision (decision register, valid flag) -> data, valid
 dhp_bias: beta multiplier, start-up, 1/4 current in low-power, vcm_rx, vcm_tpl, vcm_ref, vpre
```

The equalising switch opens when strobe falls, at the symbol boundary,
where both pulses are at their far tails, so each C_az holds the static
level of its multiplier output and the Gm pair sees only the change since
the boundary. Both Gm gates also return to v_az while strobe is high. In
low-power every bias current falls to 1/4, except that of the CMFB
amplifier, which keeps its full-rate current so that the common-mode loop
settles quickly after a mode change. Its compensation capacitor returns
to the load gates through an 8 kohm resistor in low-power, which a switch
shorts in full-rate, so that near the top of the band the load gates lag
the supply as the outputs do. Each triode load is two matched
segments, and in low-power one of them is turned off, so the other runs
at nearly the full-rate overdrive. The tails of dhp_mult hang on lines
filtered from their mirror diodes, so they do not follow the supply, and
a 400 ns timer bypasses the filters after every mode change. A charge
kick on the diode side of the subtractor tail's line and a wide bypass
on the squarer tail's line bring both lines to their new level within
about 20 ns, and the switched load segments turn off about 25 ns after a
change to low-power, once the tail current has fallen. The sequencer
takes the mode pin only at a symbol boundary.

After a change the correlation at the strobe lies within 10% of its
settled value and the multiplier offset within 0.5 mV after at most 2
low-power symbols following a change to low-power and at most 7
full-rate symbols following a change to full-rate (mode_settle bench at
tt, ss and ff, seeds 1 and 2, extracted core, worst at ss on seed 1). The
valid flag of dhp_decision therefore stays low for the first 3 low-power
symbols after a change to low-power and for the first 8 full-rate symbols
after a change to full-rate. The channel runs in full-rate while reset is
held, so reset is no change of mode, and valid stays low for the first 2
symbols after it. A reset asserted in low-power switches to full-rate at
once, so it must then be held for at least 80 ns. After power-up, reset
must be held for at least 6 us once the supply has reached its range
(2 us at tt, 0.6 us at ff, 6 us at ss), because the input bias and the
channel's operating point settle over microseconds while the bias
currents settle in about 0.3 us. A reset released earlier lets valid
pass unsettled and even wrong decisions (`make reset-hold`, extracted
core, doc/datasheet.rst 3.2). The counts are set once
in rtl/dhp_settle_pkg.sv and once, for the bench plans, in
tools/stimulus.py (SETTLE_SYMBOLS). The trim search and the model bench
read only the symbols that the valid flag passes.

## 2 Results

The table below gives every row of the specification and the project's
own rows with the worst figure over their corners, from the CI sign-off
run of commit 0edf240 on a clean clone (`.ci/run`, which runs `signoff
run` on both configurations). The core (dhp_mult and dhp_cmfb) is
simulated from its extracted layout in every bench, and the other blocks
from their schematics. The model's figures come from the real-number
model with parameters extracted at the same corner, and the logic's from
its Icarus bench and the routed netlist of the OpenROAD flow. Both
configurations ended SIGNOFF PASS, and every planted fault was caught.
The datasheet is doc/datasheet.rst.

| Row | Limit | Worst figure | Where | Source | Status |
|-----|-------|--------------|-------|--------|--------|
| function_tt: wrong or missing decisions, typical | 0 | 0 | tt | extracted core | met |
| decisions_extracted: wrong decisions, 32 full-rate symbols | 0 | 0 | every corner | extracted core | met |
| decisions_ripple: wrong decisions, 100 mV p-p 37 MHz ripple | 0 | 0 | every corner, 1.67 and 1.93 V | extracted core | met |
| bandwidth_fr: multiplier -3 dB bandwidth, full-rate | >= 600 MHz | 616.2 MHz | ss | extracted core | met |
| bandwidth_lp: multiplier -3 dB bandwidth, low-power | >= 200 MHz | 261.3 MHz | ss | extracted core | met |
| core_bandwidth_fr: drawn core alone, full-rate | >= 600 MHz | 616.2 MHz | ss | extracted core | met |
| supply_rejection: worst of 20 seeds, 1 to 200 MHz | >= 30 dB | 33.26 dB | ss seed 8, full-rate, 1 MHz | extracted core | met |
| supply_rejection_seeds: worst of 40 seeds (project row) | >= 30 dB | 33.26 dB | ss seed 8, full-rate, 1 MHz | extracted core | met |
| supply_rejection_crossings: 40 seeds at 1.62 and 1.98 V, -10 and 70 C (project row) | >= 30 dB | 33.26 dB | ss at 1.62 V and -10 C, seed 8 | extracted core | met |
| trimmed_flip: flip after a one-code trim, both modes | +-8 mV | -4.5 mV | tt seed 2, low-power | extracted core | met |
| power_fr: supply power, full-rate, trim at full scale | <= 1.2 mW | 1.080 mW | tt | extracted core | met |
| power_lp: supply power, low-power, trim at full scale | <= 0.4 mW | 0.380 mW | tt | extracted core | met |
| model_peak: model against transistors | <= 10% | 5.20% | ff | model and extracted core | met |
| cmfb_stability: common-mode loop phase margin, equaliser open and closed | >= 60 deg | 78.7 deg | ff | extracted core | met |
| bias_startup: reference start-up after a 1 us ramp | <= 1000 ns | 118.5 ns | ss | schematic | met |
| logic_bench: logic bench failures around the model | 0 | 0 | no corner | RTL and model | met |
| flow_violations: routing, DRC, antenna and electrical violations | 0 | 0 | slow and fast Liberty | routed netlist | met |
| flow_setup: worst setup slack, 500 MHz, 5% derate | >= 0 ns | 0.0111 ns | ss_100C_1v60 | routed netlist | met |
| flow_hold: worst hold slack, 5% derate | >= 0 ns | 0.1017 ns | ff_n40C_1v95 | routed netlist | met |
| trim_ripple: trim charge moved by ripple, codes +-15 (project row) | <= 2 mV | 1.21 mV | ff, 1.93 V | extracted core | met |
| gm_degeneration: Gm pair gm x R_s, full-rate (project row) | >= 0.25 | 0.269 | ss | schematic | met |
| fr_settle: full-rate symbols to settle after a change (project row) | <= 8 | 7 | ss seed 1 | extracted core | met |
| lp_settle: low-power symbols to settle after a change (project row) | <= 3 | 2 | every corner | extracted core | met |
| pretrim_spread (stretch): flip spread before trim | | 5.68 mV sigma | tt, 20 seeds | extracted core | printed |
| bandwidth_1ghz (stretch): full-rate bandwidth, typical | >= 1000 MHz | 741.1 MHz | tt | extracted core | missed |
| shift_correlation (stretch): correlation over template shifts | <= 0.1 | 0.508 | tt | extracted core | missed |

The supply rejection holds 30 dB at every corner on the sign-off's 20
seeds, on 40 seeds and at each crossing of 1.62 and 1.98 V with -10 and
70 C, with 33.26 dB at worst (ss seed 8, full-rate, 1 MHz). Low-power
reads 37.10 dB or more on every one of those samples. On further draws
of 40 samples (`signoff sim` with `--seed 2` to `5`, 160 samples), two
samples read under 30 dB, 27.92 dB (ff at 1.62 V and -10 C, full-rate,
100 MHz) and 29.75 dB (ss, full-rate, 1 MHz), so the row is not shown to
hold on every draw (doc/design_notes.rst 2.11, supply-rejection-draws in
signoff/pending). The channel as dhp_channel wires it, every block on the
AC supply, reads 35.66 dB at worst on 40 samples at every corner and
crossing (`make psrr-channel` on commit c2610a4, extracted core). The trim search and the model bench read only the
symbols that the valid flag passes, and every flip after trim lies from
-4.5 to +4.5 mV on the 20 seeds at tt (doc/design_notes.rst 4.12). The
shift row misses because the template reaches the squarers about 0.16 ns
later than the received pulse. With the template advanced by that much at
the source the row read 0.040 (doc/design_notes.rst 4.5). The drawn core
is shown in doc/dhp_core_layout.png, drawn by doc/core_picture.py from the
GDS of `make layout`. The logic closes setup at 500 MHz with 0.0111 ns to
spare at the flow's slow library (100 C), and misses at the kit's cold
slow library (-40 C), which lies outside the specification's range
(doc/design_notes.rst 8.2).

signoff/pending lists four open items of the project's own, which gate no
row: two of 160 samples of further mismatch draws under the supply
rejection's 30 dB (supply-rejection-draws), the common-mode loop out of
range at the ss crossing with low resistors and capacitors
(crossing-cmfb), the tails' full-rate supply share over its 0.01 V/V
budget on tt sample 17 (tails-share), and the full-rate settling target
of about 6 symbols at ss (settle-target).

The operating point of the core follows, from `make oppoint` in the same
CI run (the oppoint bench at each corner on the schematic, without wire
loads, no mismatch, inputs at their bias levels and the template without
signal). Overdrives are V_GS - V_th of each device, so a negative figure
marks weak inversion. The load figures belong to the a-segment, which
conducts in both modes.

| Quantity (V) | tt full-rate | tt low-power | ss full-rate | ss low-power | ff full-rate | ff low-power |
|--------------|-------------:|-------------:|-------------:|-------------:|-------------:|-------------:|
| vcm_rx | 0.280 | 0.280 | 0.251 | 0.251 | 0.316 | 0.316 |
| vcm_tpl | 0.520 | 0.520 | 0.467 | 0.467 | 0.588 | 0.588 |
| vcm_ref | 1.555 | 1.677 | 1.405 | 1.512 | 1.699 | 1.839 |
| vpre | 1.592 | 1.595 | 1.439 | 1.442 | 1.740 | 1.743 |
| V_S | 1.363 | 1.267 | 1.430 | 1.348 | 1.280 | 1.166 |
| V_Z | 1.032 | 0.945 | 1.138 | 1.062 | 0.907 | 0.807 |
| squarer source | 0.230 | 0.228 | 0.291 | 0.290 | 0.147 | 0.143 |
| load gate vgl | 0.394 | 0.457 | 0.200 | 0.267 | 0.600 | 0.648 |
| output common mode | 1.547 | 1.671 | 1.389 | 1.500 | 1.698 | 1.839 |
| subtractor tail V_SD | 0.437 | 0.533 | 0.190 | 0.272 | 0.700 | 0.814 |
| load drop V_SD | 0.253 | 0.129 | 0.231 | 0.120 | 0.282 | 0.141 |
| overdrive, subtractor | 0.075 | -0.023 | 0.054 | -0.029 | 0.111 | -0.006 |
| overdrive, follower | 0.076 | -0.022 | 0.049 | -0.033 | 0.120 | 0.000 |
| overdrive, squarer | 0.084 | 0.003 | 0.062 | -0.011 | 0.113 | 0.020 |
| overdrive, load segment a | 0.540 | 0.476 | 0.459 | 0.392 | 0.625 | 0.576 |

Each load segment keeps its overdrive above its drop, so it stays in
triode at every corner. The tightest margin is the subtractor tail at ss,
with 0.19 V across it in full-rate. At the crossing of ss transistors
with low resistors the common-mode loop runs out of range in full-rate
(doc/design_notes.rst 6.1).

The CI run of commit 0edf240 took 23 minutes 33 s of wall time on 8
cores, of which the channel configuration took 1359 s; another job ran
up to two ngspice processes beside it in its last ten minutes. The
ngspice analysis times of its deck runs sum to 90.8 minutes, and the
command benches (model, logic_bench, logic_flow) took 8.3 minutes more,
from the table that .ci/run prints. The psrr bench's 600 runs (40 seeds
at each corner and crossing) took 20.3 minutes of it, the trim bench's
20 seeds 20.3 minutes, and the planted faults' reruns, which the table
does not count, 414 s of wall time. The CI run of commit c2610a4, whose
changes after 0edf240 touch documents, the reset-hold and channel-wired
benches that run outside CI and their tests, gave every row's figure
again to the last digit in 26 minutes 3 s (100.0 analysis minutes). So
did the CI run of commit bf31b06, which moved only the core's nitride
poly cut (doc/datasheet.rst, Section 8), in 24 minutes 47 s (91.2
analysis minutes); the datasheet's plots are drawn from it. The
decks run with KLU and a 100 ps
step limit, except trim_ripple, which runs with Sparse, and mode_settle,
which keeps Sparse and a 50 ps limit (doc/design_notes.rst 4.8 and 6.1).

## 3 Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending. The benches also need ngspice 45 with d_cosim, Verilator,
Python 3 with NumPy, the klayout Python module (`$PYTHON_EXE` or
`python3`) for the core layout, and the sky130A kit under `PDK_ROOT`. The
channel model and the logic bench run in Icarus Verilog 13, and the logic
goes through Yosys and the OpenROAD flow scripts under `FLOW_HOME` on
sky130hd.

The following two commands run the main job and the tests on a fresh
machine.

```
make channel    # builds the sequencer model and the core layout, runs the channel bench at typical and prints each decision
make test       # the project's own tests (installs pytest when it is missing)
```

`make signoff` runs both sign-off configurations: signoff/dhowpulse_core.toml
(the drawn core, with DRC, LVS, extraction and its bandwidth row) and
signoff/dhowpulse.toml (every row of the channel). `make layout` writes the
core's GDS into build/gds, and `make oppoint` prints the operating point of
the core at each corner. `make crossings` and `make ramps` run the corner
crossings and the 10 ns and 1 ms supply ramps, and `make reset-hold` the
channel after reset held for a swept time past a 10 ns supply ramp. They
take longer than CI allows, and their results are in
doc/design_notes.rst, Section 6. `make
records-error`, `make records-shift` and `make records-trim` run the long
records of the channel model (error rate against amplitude, correlation
against shift, flip against trim code), and `make records` runs all three.
Their results are in doc/datasheet.rst, Section 9, and
doc/design_notes.rst, Section 7. `make logic_bench` and `make logic_flow` run
the logic's Icarus bench and its flow alone, and `make plots RUN=...` draws
the datasheet's plots from a sign-off run. `make mode-settle` runs the
settling bench at tt, ss and ff, `make psrr-40` the supply rejection on
40 seeds at every corner against the 32 dB design target, `make
psrr-channel` that of the channel as dhp_channel wires it on 40 seeds at
every corner and crossing, and `make
psrr-shares CORNER=ss SAMPLE=8 MODE=fr SHARES_RUN=build/psrr-40` the
supply shares of one of its samples (doc/design_notes.rst 2.10 and 2.11). CI runs
`.ci/run`, which builds everything, runs both sign-off configurations,
prints signoff/pending, the analysis time of every bench run and the
operating point, and then runs `make test`.

## 4 Contents

The repository is organised as follows.

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit a block: dhp_mult, dhp_cmfb, dhp_core, dhp_gmint, dhp_latch, dhp_trim, dhp_bias, dhp_channel |
| layout/   | the klayout.db script that draws dhp_mult and dhp_cmfb |
| rtl/      | dhp_seq with its d_cosim wrapper, dhp_decision with its settling counts (dhp_settle_pkg), the logic top dhp_logic, the channel model dhp_channel_model, and the trim search controller of the trim bench |
| benches/  | ngspice decks, one a bench, the subcircuits that they share, the corners of the crossings run, the Icarus bench of the logic (logic/) and the model's testbench (model/) |
| flow/     | the OpenROAD flow configuration, SDC and script of dhp_logic, and its report reader |
| tools/    | stimulus generator, the model bench and records, and the measurement scripts that the benches run after ngspice |
| signoff/  | sign-off configurations, the locked limits and the pending list |
| doc/      | datasheet with its plots and plot script, design review, design notes, and the core layout picture with its script |
| tests/    | tests of the measurement scripts, the model, the trim controller and the plot script, and the planted faults; tests/cases holds their inputs |
