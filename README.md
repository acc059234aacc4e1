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
latch, and dhp_bias feeds every block.

```
 rx_p/n ---||--+                        +--------- dhp_core ---------+
 (93 k to       |                        |  dhp_mult  -> out_p/out_n  |
  vcm_rx)       +--> subtractors -> squarers -> triode loads          |
 tpl_p/n ---||--+                        |  dhp_cmfb  -> load gates   |
 (93 k to vcm_tpl)                       +----------------------------+
                                                      |
                                         dhp_gmint: Gm + 2 x 0.5 pF, precharge to vpre
                                                      |  int_p/int_n  <-- dhp_trim (5-bit)
                                         dhp_latch: StrongARM + SR latch --> dec
 dhp_seq (d_cosim): clk, rst_n, mode -> rst_int, integ, strobe, mode_q
 dhp_bias: beta multiplier, start-up, 1/4 current in low-power, vcm_rx, vcm_tpl, vcm_ref, vpre
```

## 2 Results

RESULTS_TABLE

## 3 Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending. The benches also need ngspice 45 with d_cosim, Verilator,
Python 3 with NumPy, and the sky130A kit under `PDK_ROOT`.

The following two commands run the main job and the tests on a fresh
machine.

```
make channel    # builds the sequencer model, runs the channel bench at typical and prints each decision
make test       # the project's own tests (installs pytest when it is missing)
```

`make signoff` runs the whole sign-off, which takes about 25 minutes on 8
cores. CI runs `.ci/run`, which builds everything, runs the sign-off, prints
signoff/pending and the analysis time of every bench run, and then runs
`make test`.

## 4 Contents

The repository is organised as follows.

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit a block: dhp_mult, dhp_cmfb, dhp_core, dhp_gmint, dhp_latch, dhp_trim, dhp_bias, dhp_channel |
| rtl/      | dhp_seq and its d_cosim wrapper, and the trim search controller of the trim bench |
| benches/  | ngspice decks, one a bench, and the subcircuits that they share |
| tools/    | stimulus generator and the measurement scripts that the benches run after ngspice |
| signoff/  | sign-off configuration, the locked limits and the pending list |
| doc/      | design review and design notes |
| tests/    | tests of the measurement scripts and the trim controller; tests/cases holds their inputs |
