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
 (93 k to       |                        |  dhp_mult  -> out_p/out_n          |
  vcm_rx)       +--> subtractors -> squarers -> triode loads                  |
 tpl_p/n ---||--+                        |  dhp_cmfb  -> load gates           |
 (93 k to vcm_tpl)                       +------------------------------------+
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
settles quickly after a mode change. Each triode load is two matched
segments, and in low-power one of them is turned off, so the other runs
at nearly the full-rate overdrive. The tails of dhp_mult hang on lines
filtered from their mirror diodes, so they do not follow the supply, and
a 400 ns timer bypasses the filters after every mode change. The
sequencer takes the mode pin only at a symbol boundary. Decisions of a
20 mV pulse are correct from the first symbol after mode_q changes, in
either direction (channel bench at tt, ss and ff). The multiplier offset
settles within 0.5 mV in 3.0 to 7.3 low-power symbols after a change to
low-power and in 7.8 to 17.4 full-rate symbols after a change back
(mode_settle bench at ss, seeds 1 and 2, schematic), so the valid flag of
dhp_decision stays low for the first 8 low-power symbols after a change
to low-power and for the first 18 full-rate symbols after a change to
full-rate. The channel runs in full-rate while reset is held, so reset is
no change of mode, and valid stays low for the first 2 symbols after it.
The counts are set once in rtl/dhp_settle_pkg.sv and once, for the bench
plans, in tools/stimulus.py (SETTLE_SYMBOLS). The trim search and the
model bench read only the symbols that the valid flag passes.

## 2 Results

The table below gives every row of the specification and the project's own
trim_ripple and gm_degeneration rows with the worst figure over its
corners. The rows marked 33842ab come from the CI sign-off run of that
commit on a clean clone (`signoff run` of both configurations), read from
its run folders while the run went on. That run had not reached the other
benches when this table was written, so their figures are those of the CI
run of commit 570e1ca, before the load segments, the quiet tails, the Gm
gate return and the longer valid counts, and they are still to be read
from a run of this revision. The core (dhp_mult and dhp_cmfb) is
simulated from its extracted layout in every bench, and the other blocks
from their schematics. The drawn core passes DRC, LVS and its own row,
and that configuration ends SIGNOFF PASS. The trimmed flip and the
model's agreement were read again on this revision with the bench alone
(signoff sim), and both are met. The model's figures come from the
real-number model with parameters extracted at the same corner, and the
logic's from its Icarus bench and the routed netlist of the OpenROAD flow
(make logic_bench and make logic_flow on this revision). The datasheet is
doc/datasheet.rst.

| Row | Limit | Worst figure | Where | Source | Status |
|-----|-------|--------------|-------|--------|--------|
| function_tt: wrong or missing decisions, typical | 0 | 0 | tt | extracted core, 33842ab | met |
| decisions_extracted: wrong decisions, 32 full-rate symbols | 0 | 0 | every corner | extracted core, 33842ab | met |
| decisions_ripple: wrong decisions, 100 mV p-p 37 MHz ripple | 0 | 0 | every corner, 1.67 and 1.93 V | extracted core, 33842ab | met |
| bandwidth_fr: multiplier -3 dB bandwidth, full-rate | >= 600 MHz | 617 MHz | ss | extracted core, 33842ab | met |
| bandwidth_lp: multiplier -3 dB bandwidth, low-power | >= 200 MHz | 262 MHz | ss | extracted core, 33842ab | met |
| core_bandwidth_fr: drawn core alone, full-rate | >= 600 MHz | 617 MHz | ss | extracted core, 33842ab | met |
| supply_rejection: worst of 20 seeds, 1 to 200 MHz | >= 30 dB | 31.9 dB | ss seed 11, low-power | extracted core, 33842ab | met |
| trimmed_flip: flip after a one-code trim, both modes | +-8 mV | -6.0 mV | tt seed 9, full-rate | extracted core, trim bench alone, this revision | met |
| power_fr: supply power, full-rate, trim at full scale | <= 1.2 mW | 1.088 mW | tt | extracted core, 33842ab | met |
| power_lp: supply power, low-power, trim at full scale | <= 0.4 mW | 0.384 mW | tt | extracted core, 33842ab | met |
| model_peak: model against transistors | <= 10% | 5.53% | ff | model and extracted core, model bench alone, this revision | met |
| cmfb_stability: common-mode loop phase margin, equaliser open and closed | >= 60 deg | 82.3 deg | ss | extracted core | met |
| bias_startup: reference start-up after a 1 us ramp | <= 1000 ns | 118.5 ns | ss | schematic | met |
| logic_bench: logic bench failures around the model | 0 | 0 | no corner | RTL and model, make logic_bench | met |
| flow_violations: routing, DRC, antenna and electrical violations | 0 | 0 | slow and fast Liberty | routed netlist | met |
| flow_setup: worst setup slack, 500 MHz, 5% derate | >= 0 ns | 0.0028 ns | ss_100C_1v60 | routed netlist, make logic_flow | met |
| flow_hold: worst hold slack, 5% derate | >= 0 ns | 0.031 ns | ff_n40C_1v95 | routed netlist, make logic_flow | met |
| trim_ripple: trim charge moved by ripple, codes +-15 | <= 2 mV | 1.19 mV | ff, 1.93 V | extracted core, 684fd54 | met |
| gm_degeneration: Gm pair gm x R_s, full-rate (project row) | >= 0.25 | 0.269 | ss | schematic | met |
| pretrim_spread (stretch): flip spread before trim | | 5.97 mV sigma | tt, 20 seeds | extracted core, trim bench alone, this revision | printed |
| bandwidth_1ghz (stretch): full-rate bandwidth, typical | >= 1000 MHz | 743 MHz | tt | extracted core, 33842ab | missed |
| shift_correlation (stretch): correlation over template shifts | <= 0.1 | 0.48 | tt | extracted core | missed |

The supply rejection is met at every corner (worst of 20 seeds 33.3 dB at
tt, 31.9 dB at ss and 33.3 dB at ff, none under 30 dB), with the load
segments, the quiet tail lines and the symmetric drawing of dhp_mult. With
the faster mode settling of doc/design_notes.rst 2.9, whose devices
redraw the seeds, it reads 31.0, 30.2 and 30.0 dB (psrr bench at tt, ss
and ff, 20 seeds, extracted core, not yet from a CI run). The
sampled output offset loop of the plan is built and drawn but not in the
core of this revision, because its extracted netlist made the benches
several times slower than CI allows (doc/design_notes.rst 2.6 to 2.8, and
offset-loop in signoff/pending). The trim search and the model bench now
read only the symbols that the valid flag passes. Every flip after trim
then lies from -6.0 to +4.0 mV on the 20 seeds at tt (doc/design_notes.rst
4.12), and the model's peak lies 3.05% (ss) to 5.53% (ff) from the
transistors' (doc/design_notes.rst 7.8). The shift row misses because the template
reaches the squarers about 0.16 ns later than the received pulse. With
the template advanced by that much at the source the row reads 0.040
(doc/design_notes.rst
4.5). The drawn core is shown in doc/dhp_core_layout.png, drawn by
doc/core_picture.py from the GDS of `make layout`. The logic closes
setup at 500 MHz with 0.0028 ns to spare at the flow's slow library
(100 C), and misses by 0.25 ns at the kit's cold slow library (-40 C),
which lies outside the specification's range (doc/design_notes.rst 8.2).

The operating point of the core follows, from `make oppoint` in the CI
run of 570e1ca, before the load segments (the oppoint bench at each corner
on the schematic, without wire loads, no mismatch, inputs at their bias
levels and the template without signal). The load figures of this
revision belong to one segment of two and were not tabulated again; the
CI log of every run prints the table. Overdrives are V_GS - V_th of each device, so a negative figure
marks weak inversion.

| Quantity (V) | tt full-rate | tt low-power | ss full-rate | ss low-power | ff full-rate | ff low-power |
|--------------|-------------:|-------------:|-------------:|-------------:|-------------:|-------------:|
| vcm_rx | 0.280 | 0.280 | 0.251 | 0.251 | 0.316 | 0.316 |
| vcm_tpl | 0.520 | 0.520 | 0.467 | 0.467 | 0.588 | 0.588 |
| vcm_ref | 1.555 | 1.678 | 1.405 | 1.512 | 1.699 | 1.840 |
| vpre | 1.592 | 1.595 | 1.439 | 1.442 | 1.741 | 1.743 |
| V_S | 1.364 | 1.267 | 1.430 | 1.348 | 1.280 | 1.166 |
| V_Z | 1.032 | 0.945 | 1.138 | 1.062 | 0.907 | 0.807 |
| squarer source | 0.230 | 0.228 | 0.291 | 0.290 | 0.147 | 0.143 |
| load gate vgl | 0.431 | 0.723 | 0.219 | 0.473 | 0.641 | 0.976 |
| subtractor tail V_SD | 0.437 | 0.533 | 0.190 | 0.272 | 0.700 | 0.814 |
| load drop V_SD | 0.252 | 0.121 | 0.230 | 0.114 | 0.281 | 0.130 |
| overdrive, subtractor | 0.075 | -0.023 | 0.054 | -0.029 | 0.111 | -0.006 |
| overdrive, follower | 0.076 | -0.022 | 0.049 | -0.033 | 0.120 | 0.000 |
| overdrive, squarer | 0.084 | 0.003 | 0.062 | -0.011 | 0.112 | 0.020 |
| overdrive, load | 0.607 | 0.302 | 0.506 | 0.244 | 0.749 | 0.390 |

Each load keeps its overdrive above its drop, so it stays in triode at
every corner. The tightest margin is the subtractor tail at ss, with
0.19 V across it in full-rate. At the crossing of ss transistors with low
resistors the common-mode loop runs out of range in full-rate (doc/design_notes.rst
6.1).

The CI run of commit 570e1ca on a clean clone took 13 minutes of wall time
on 8 cores and 83 CPU minutes, and later runs 14 to 41 minutes as the
machine's load changed. The trim plan of this revision is 19 full-rate,
17 low-power and 22 full-rate symbols (1090 ns) with the valid counts of
18 and 8, and a seed's run ends once the search has printed its last
figure, after 710 ns where the code is kept. Its 20 seeds at tt took 129
to 244 s of analysis each and 70 CPU minutes in all, three side by side
with other work on the machine. With counts of 6 and 3 the plan is
770 ns (doc/design_notes.rst 4.12). The CI time of this revision was not
measured.
The CI run of 1e041da took 52.8 minutes. The channel, ripple, trim_ripple,
shift, power, psrr and bandwidth decks now run with KLU, the transients
with a 100 ps step limit and the shift bench without its PWL template,
which takes each of them under half its time at one corner with its
figures unchanged (doc/design_notes.rst 4.8).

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
crossings and the 10 ns and 1 ms supply ramps, which take longer than CI
allows. Their results are in doc/design_notes.rst, Section 6. `make
records-error`, `make records-shift` and `make records-trim` run the long
records of the channel model (error rate against amplitude, correlation
against shift, flip against trim code), and `make records` runs all three.
Their results are in doc/datasheet.rst, Section 9, and
doc/design_notes.rst, Section 7. `make logic_bench` and `make logic_flow` run
the logic's Icarus bench and its flow alone, and `make plots RUN=...` draws
the datasheet's plots from a sign-off run. CI runs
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
