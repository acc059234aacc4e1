=====================================
dhowpulse correlator: design review
=====================================

1 Plan review
=============

The plan was reviewed against the specification before any circuit was
designed. Each finding below was shown with a worked case, and the plan
was changed before sizing began. The last column names the bench or run
that exercises the fix. Severity is written as the row of the
specification that the fault would break.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A MOS load of 3 to 4 kohm with a 0.55 V drop needs more than 138 uA,
       more than the whole multiplier. At ss full-rate the load saturates
       and the output pole falls to 250-435 MHz.
     - bandwidth_fr
     - Load drop 0.3 V at 120 uA a load (R_L about 3 kohm), output node
       under 55 fF.
     - bandwidth bench at tt, ss and ff; operating-point table
   * - R2
     - In low-power at 1/3 current with the same drop the load needs an
       overdrive above 1.1 V and saturates at 1.62 V, which puts the pole
       near 127 MHz.
     - bandwidth_lp
     - Every current falls to exactly 1/4, and vcm_ref moves so that the
       load drop halves. R_L doubles and the load stays in triode.
     - bandwidth bench, low-power, every corner; cmfb_loop in both modes
   * - R3
     - With one trim code for both modes, offsets that scale differently
       from the trim current leave 6-12 mV sigma in low-power.
     - trimmed_flip
     - Currents 1/4 for a 4 times longer window, with the Gm degeneration
       switched to 1/4, so every offset and the trim put the same charge
       on C_int in both modes.
     - trim bench, flip in each mode with one code
   * - R4
     - A 30 uA trim DAC over 15 units makes 48 mV received-equivalent an
       LSB against an 8 mV limit.
     - trimmed_flip
     - LSB of 7 mV received-equivalent, about 0.3 uA a unit.
     - trim bench prints the LSB in each mode
   * - R5
     - With the integrator precharged to VDD the trim cells start each
       window in triode, and a supply step moves their charge by up to 34%.
     - trimmed_flip, decisions_ripple on trimmed parts
     - Precharge to vpre = VDD - 0.25 V.
     - trim_ripple bench at codes +15 and -15, both modes, every corner,
       1.67 and 1.93 V: 0.84 mV moved at worst against the project's
       2 mV row (CI run of 570e1ca, extracted core)
   * - R6
     - A mode change in mid-window switches the bias while the timing stays
       low-power, so the droop reaches 1.44 V and the symbol is lost.
     - minor
     - dhp_seq registers the mode pin and changes mode_q only at the start
       of a reset phase. Every block follows mode_q.
     - channel bench (full-rate to low-power and back)
   * - R7
     - At ss, 1.62 V and -10 C the squarer gate V_Z has no DC window once
       body effect acts on the followers.
     - every ss row
     - Followers in their own wells tied to their sources, subtractors in
       one well at V_S, one long tail device, followers at least 12 um wide.
     - operating-point table at tt, ss and ff; bandwidth and channel at ss
   * - R8
     - The integrator droop is largest at ff, 0.71-0.89 V in low-power
       against a budget placed at ss.
     - decisions at ff
     - Droop budgeted at ff, 0.6 V, equal in both modes; tail 50 uA.
     - channel bench prints the droop at every corner
   * - R9
     - A trim bench built from amplitude ladders needs 248 CPU minutes for
       20 seeds, and the whole run overruns the CI limit on 2 cores.
     - CI time
     - One transient a seed under a controller in d_cosim, bisecting the
       amplitude and searching the code by successive approximation.
     - CI prints the analysis time of each bench run
   * - R10
     - The pfet_01v8 pair mismatch is 8.3 mV um, so the PMOS subtractors
       and followers dominate the pre-trim spread.
     - trimmed_flip
     - Pre-trim budget of 35 mV sigma, trim range +-105 mV in 7 mV steps.
     - pretrim_spread and trimmed_flip on 20 seeds
   * - R11
     - Start-up is shown only for a 1 us supply ramp.
     - minor
     - Ramps of 10 ns and 1 ms are run outside CI before the corners close.
     - `make ramps` on the present dhp_bias at tt, ss and ff: within 2%
       234 to 285 ns after a 10 ns ramp, settled by the end of a 1 ms ramp
       (design notes 6.2, schematic)

2 Second review
===============

A second reading of the plan and the specification raised four cases.
Each was checked with the shortest run that shows it. The table gives
the result and the bench or run that now covers the case. Every figure in
it comes from the schematic: the pre-trim spread from the trim bench of
the sign-off run (20 seeds at tt), vgl from make oppoint at ss, and the
settling times from a block deck of dhp_bias with dhp_core (mismatch seeds
2 and 5 at tt, ss and ff).

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Result
     - Fix or reason for none
     - Covered by
   * - S1
     - The multiplier cannot meet its matching budget, its bandwidth and
       the trim range together at the planned current. PMOS mismatch on
       V_Z alone approaches the 105 mV trim range.
     - held
     - Bandwidth is met at every corner, but the pre-trim spread is
       59.6 mV sigma on 20 seeds against a 35 mV budget. The trim step was
       enlarged to about 8 mV received-equivalent (range +-128 mV), which
       still leaves one seed of 20 out of range. Matching is not closed.
     - trim bench (pretrim_spread, trimmed_flip). Offset storage (D1)
       later brought the spread to 8.55 mV sigma and every trimmed flip
       within -5.5 to +6.5 mV (CI run of 570e1ca, extracted core)
   * - S2
     - The ripple bench runs at trim code 0, so a trim current that
       follows a supply step on a trimmed part is never seen.
     - held
     - The trim_ripple bench runs two channels at codes +15 and -15 in
       both modes, one under the ripple. With the trim unit at ib_trim/3
       the ripple moved 13.1 mV, and at the present ib_trim/20 it moves
       0.85 mV (design notes 4.7).
     - trim_ripple at every corner, 1.67 and 1.93 V: 0.84 mV at worst
       against 2 mV (CI run of 570e1ca, extracted core)
   * - S3
     - An NMOS-input five-transistor CMFB amplifier cannot pull the
       triode load gates down to about 0.2 V at ss.
     - held for the plan
     - The sensed common mode and vcm_ref are shifted down by matched
       NMOS followers, and a PMOS pair with an NMOS mirror drives the
       load gates. vgl sits at 0.28 V at ss in full-rate with the loads
       in triode.
     - oppoint and cmfb_loop at tt, ss and ff; bandwidth at ss
   * - S4
     - Decisions after a mode change are invalid for an unstated time,
       and the benches do not count them.
     - held
     - The offset drifted for over 400 ns after a change to low-power.
       The bias now steers its switched units to a dump and the CMFB runs
       at a mode-independent current, so the offset settles within 63 ns
       going to low-power and 37 ns going back. Decisions of a 20 mV
       pulse are valid from the first symbol after mode_q changes, in
       both directions, and the channel bench counts them from there.
       The margin is smaller in the first symbols, so the valid flag of
       dhp_decision stays low for 2 low-power or 4 full-rate symbols
       after a change.
     - channel bench (low-power symbols and the return to full-rate) at
       every corner; logic_bench checks the valid flag after reset and
       after each mode change (0 failures, CI run of 570e1ca)

3 Review of offset storage
==========================

Offset storage at the Gm input was reviewed against the specification and
the first-cut circuits before it was built. Each finding below was shown
with a worked case, and the fixes were made in the circuits that followed.
Figures in the last column come from the sign-off run that the README's
table of results is taken from, unless a design note is named.

.. list-table:: Findings on offset storage
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Released at the end of reset, the sample falls 3 sigma before the
       pulse centre, where the template is -5.5% of its peak, so C_az holds
       part of each input's offset times the template for the whole window.
     - trimmed_flip
     - The equaliser closes during strobe and opens when strobe falls, at
       the symbol boundary, where the template is 0.26% of its peak.
     - trim bench, 20 seeds at tt: pre-trim spread 8.55 mV sigma on the
       extracted core, no search out of range (design notes 3.6 and 3.8)
   * - D2
     - The four squarers share one tail, so the template modulates the
       output offset of each V_Z offset. That part survives storage,
       follows K_m, and differs between the modes.
     - trimmed_flip in low-power
     - Residues separated by group in each mode, and one trim code chosen
       for the smaller of the two modes' worst flips.
     - residue runs, 20 seeds at tt (design notes 3.7: V_Z group 1.60 and
       1.07 mV, feedthrough 1.24 and 1.01 mV); trimmed_flip in both modes:
       -5.5 to +6.5 mV
   * - D3
     - Tying both gates to v_az during the sample hangs both C_az on the
       outputs as a common-mode load and costs the CMFB loop its margin
       for a fifth of every symbol.
     - cmfb_stability
     - One PMOS switch between the gates, and the common level from v_az
       through a 0.73 Mohm res_high_po leg to each gate.
     - cmfb_loop with the equaliser open and closed, both modes, every
       corner, extracted core: 82.3 deg at worst (ss)
   * - D4
     - A template 3 ns early puts its peak on the sample instant when the
       sample ends the reset phase, and C_az holds part of the product for
       the whole window.
     - shift_correlation (stretch)
     - The boundary release of D1.
     - shift bench at tt: 0.48 against 0.1. The miss comes from a
       0.16 ns delay of the template path in the multiplier, not from the
       sample instant, and the row reads 0.040 with the template advanced
       by that much (design notes 4.5, extracted core)
   * - D5
     - C_az loads each multiplier output, and its gain of 0.8 raises the
       Gm pair's share of the residue. The full-rate bandwidth at ss had
       9% of margin on the schematic before extraction, and an NMOS
       equaliser lacks gate drive near 1.3 V at ss.
     - bandwidth_fr on the extracted core
     - PMOS equaliser, v_az between 1.13 and 1.43 V. C_az is 0.2 pF with a
       gain of 0.81 to 0.89, and it loads each output by 9.5 fF, more than
       the 4 fF expected. The subtractor tail was raised to 160 uA and the
       CMFB reference drop lowered to 0.24 V to make up for it.
     - core_bandwidth and bandwidth at every corner, extracted core:
       640 MHz at ss (design notes 3.6 and 5.3)

4 Review of the supply-rejection change
=======================================

The output offset loop and the split load were reviewed against the
specification and the built circuits before any circuit work. The review
recomputed the correction current from the triode law on the operating
point of the worst sample (ss sample 11, loads at about 130 and 107 uA).
Each finding below was taken into the design, and the last column names
the run that covers it. The split load and the quiet tails are in this
revision. The offset loop was built, drawn and run, then taken out of the
core again because of its simulation cost (design notes 2.7), so the rows
that cover E1 to E4 name runs of that earlier revision.

.. list-table:: Findings on the supply-rejection change
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A correction of 5 uA removes about 18 mV of the 88 mV output
       offset of ss sample 11 in full-rate, where equal outputs need
       about 23 uA of difference, and low-power needs about 6 uA.
     - supply_rejection at ss
     - A slice of the squarer tail, 48 uA in full-rate and 12 uA in low-power at tt, taken out of xmnt so the supply current does not grow, steered by an NMOS pair (cell dhp_offset). The loop is built and drawn but not in the core of this revision (design notes 2.6 and 2.7).
     - offset_loop on the schematic: residual 2.50, 2.49 and 2.51 mV at worst at tt, ss and ff (20 seeds, 40 at ss); 67% of the slice used at worst (ss, 40 seeds)
   * - E2
     - A correction current mirrored like the squarer tail carries its
       own supply ripple into the outputs unequally, about 0.12 V/V at
       23 uA against 0.067 V/V for the whole 30 dB.
     - supply_rejection at every corner
     - The slice's gate line comes from stacked nb units through a 480 kohm, 3.5 pF filter, with 2/2 um devices. The budget of 0.007 V/V is not met: 0.0094 V/V.
     - tools/psrr_shares.py on ss seed 16, full-rate, schematic, with the loop in the core
   * - E3
     - A loop closed with the template at 100 mV DC nulls an offset that
       the channel never holds, so the row would be met on the bench
       alone.
     - supply_rejection met on the bench only
     - With the loop in the core, the psrr bench found the loop's
       correction with the template at zero and strobe high, held it
       relative to hold_ref with strobe low, and then applied the 100 mV
       template for the AC runs.
     - psrr bench of the loop's revision (schematic loop, ss, 20 seeds: 30.6 dB). The psrr bench of this revision has no loop to hold
   * - E4
     - A continuous loop slow enough not to disturb a low-power window
       needs about 18 us to settle after a mode change, and the
       transient benches would run their full-rate rows at a correction
       the chip never holds.
     - every transient row after a mode change
     - A sampled loop: sense switches close while strobe is high, a two-stage resistive preamplifier and a current-limited pump move the hold of the present mode during the strobe only, one 2 pF hold for each mode. Each bench set the holds explicitly, and the trim bench found the loop's correction in operating points with strobe held high.
     - offset_settle on the schematic, nominal sample: 42 symbols at tt; at ss the offset was still 1.7 mV from the fixed point after 64 symbols (open)
   * - E5
     - An extra 15 fF on each output once took the extracted core from
       597 to 517 MHz at ss, so the change has about 7.5 fF of margin
       on each output.
     - bandwidth_fr at ss
     - Everything that the change adds is checked on the extraction with make coupling.
     - with the loop drawn, out_p and out_n carried 1.47 and 1.45 fF more than dhp_mult and dhp_cmfb alone and core_bandwidth read 607.4 MHz at ss; without the loop, in this revision, 617.3 MHz at ss (extracted core)

Two changes made while building the loop were not part of the reviewed
plan, and are listed here with their own cases.

.. list-table:: Cases met while building the change
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E6
     - The filtered tail lines move with a mode change only through
       their 190 kohm resistors, and a bypass timer that is not
       retriggered leaves a change within 400 ns of the last one on the
       slow path: low-power power read 0.488 mW 480 ns after the change.
     - power_lp, decisions after a mode change
     - A retriggerable 400 ns timer shorts both filter resistors after
       every edge of mode_q, and the valid flag waited 18 full-rate or 8
       low-power symbols.
     - power at tt (0.387 mW before the loop, schematic), mode_settle at
       ss, logic_bench
   * - E7
     - The Gm gates follow a change of v_az between the modes only
       through their 0.73 Mohm legs, about 170 ns, so the full-rate flip
       needs 28 symbols after low-power.
     - CI time, trimmed_flip after a mode change
     - Both gates return to v_az through small PMOS switches while
       strobe is high. This adds the common-mode load of D3 during the
       strobe only.
     - cmfb_loop with the equaliser closed: 80.2 deg at ss (schematic);
       trim bench seed 2 at tt: the same full-rate flip (1.5 mV) after
       4 and after 28 settling symbols

5 Review of the settled-channel change
======================================

The change that shortens the settling after a mode change, removes the
mode change at reset and lets the benches read settled symbols was
reviewed against the specification, the plan and the landed circuits
before any circuit work. The review recomputed the CI budget from the
bench times of the CI run of commit fc6283a and the supply-rejection
levers from the plan's own model of the conversion. Each finding below
was taken into the design, and the last column names the run that covers
it.

.. list-table:: Findings on the settled-channel change
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Waits of 18 full-rate and 8 low-power symbols after each change
       add about 380 ns to a trim seed that returns to full-rate (906 to
       1286 ns), and 140 ns more with the reset entry. The trim bench
       then costs about 200 CPU minutes, more than the 180 of the whole
       CI, and three rounds of 20 seeds take 27 to 34 minutes on 8
       cores.
     - CI budget
     - The settling is shortened in the circuit first (design notes
       2.9), reset is no change of mode, and the benches wait the shorter
       counts of 8 full-rate and 3 low-power symbols. The trim search
       skips its repeated low-power search where the code is kept and
       searches the one code in a narrower window, and the long benches
       run with KLU and a 100 ps step limit (design notes 4.8 and 4.12).
     - mode_settle at tt, ss and ff (at most 7 full-rate and 2
       low-power symbols); the bench-time table of .ci/run: 16 minutes of
       wall time and 60.2 minutes of ngspice analysis in the CI run of
       commit 1af9b6c
   * - F2
     - On the worst sample of another 40-seed draw (26.4 dB at ss,
       low-power, 200 MHz) the rejection goes as omega C_g (dR/R) over
       abs(1 + j omega R C). Capacitance to vdd buys about 1.3 dB for all
       of bandwidth_lp's margin at ss, and a lower low-power load
       resistance within the power left about 1.2 dB, so both stop near
       28.9 dB.
     - the 32 dB design target
     - Both dropped as candidates. The target stays open, and the next
       change of the low-power output starts from a table of shares at
       30, 100 and 200 MHz on the worst low-power sample of make
       psrr-40.
     - make psrr-40 at tt, ss and ff and the shares of ss sample 33
       (design notes 2.10); the target is met since G1 (Section 6)
   * - F3
     - The low-power segment also conducts in full-rate and keeps its
       drain on the output. Scaling it 1.6 times for the 4 dB that even
       30 dB needs adds about 4 fF to each full-rate output, where about
       3 fF of room is left, and bandwidth_fr falls to about 596 MHz at
       ss.
     - bandwidth_fr at ss
     - No device was added on out_p or out_n. The segment switch drive
       and the tail-line changes sit on vglb and on the bias lines.
     - core_bandwidth and bandwidth at ss, extracted core: 617.3 MHz, as
       before the change (CI run of commit 1af9b6c)
   * - F4
     - The trim search's warm-up after reset was 4 symbols, while reset
       was the same change into full-rate as a return from low-power, so
       its raw flip, full-rate code and near flip were read unsettled. On
       another draw of 10 seeds 6 raw flips read exactly +-0.5 mV.
     - trimmed_flip and the pre-trim spread
     - The d_cosim wrappers pass rst_int and mode_q inverted, so every
       operating point is solved in reset and in full-rate, and the
       search waits the reset count of 2 symbols and the valid counts
       after each change.
     - trim bench, 20 seeds at tt: flips after trim from -3.5 to +4.5 mV,
       pre-trim spread 6.73 mV sigma; logic_bench; the first symbol after
       reset on the channel bench, 20.88, 21.81 and 19.85 mV at tt, ss and
       ff (CI run of commit 1af9b6c)
   * - F5
     - The tail filter was given as 190 kohm and 1.2 pF, which is
       700 kHz, not 400 kHz. About 465 kHz holds only with the tails' own
       gate capacitance (about 1.8 pF in all). A trial with 1.2 pF as the
       whole line would lose 2.7 dB at 1 MHz and put the tails' full-rate
       share near 0.0105 V/V.
     - misleading settling trials
     - The filter capacitors were kept, and the faster settling comes
       from a wider bypass on nbq and a charge kick on the diode side of
       ibq at the same corner. Trials with smaller capacitors are
       recorded but were not kept (design notes 2.9).
     - psrr shares of the tails' group (design notes 2.9): 0.041 V/V on ss
       sample 3 at 1 MHz, over its 0.01 V/V budget before and after the
       change; since G1 (Section 6) 0.0073 V/V on ss sample 8 and
       0.0138 V/V on tt sample 17 (tails-share in signoff/pending)

6 Findings after sign-off
=========================

Faults found in the signed-off channel are listed below with their fixes.

.. list-table:: Findings after sign-off
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Supply rejection under 30 dB beyond samples 1 to 20 and at the
       crossings (28.08 dB).
     - supply_rejection
     - Lagged low-power load gates, a slower nbq filter and 300 kohm
       input bias.
     - supply_rejection_seeds and _crossings, 33.26 dB (design notes
       2.11)
   * - G2
     - Reset hold after power-up, trim-code choice and template level of
       the supply figures unstated.
     - datasheet
     - A measured 6 us hold, the code from both modes, 100 mV DC stated.
     - reset_hold at tt, ss and ff (design notes 6.3)
