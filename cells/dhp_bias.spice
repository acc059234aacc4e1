* ============================================================================
* dhp_bias.spice     beta-multiplier reference, mode switch and bias outputs
* ============================================================================

.subckt dhp_bias vdd vss mode_q ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre

* ----------------------------------------------------------------------------
* Mode buffer
* ----------------------------------------------------------------------------

xinv1p mode_b   mode_q  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum, static input
xinv1n mode_b   mode_q  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ minimum, static input
xinv2p mode_f   mode_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum, static input
xinv2n mode_f   mode_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ minimum, static input

* ----------------------------------------------------------------------------
* Reference core, 5 uA a branch
* ----------------------------------------------------------------------------

* Every mirror is built from one NMOS unit (2/2, 1.25 uA) or one PMOS unit
* (4/2, 2.5 uA) as separate instances. The kit bins its models by width, so
* mixed widths would mirror with errors of 10 % or more.
xm1a   ng       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xm1b   ng       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xm1c   ng       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xm1d   ng       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xm2    pg       ng      src   vss  sky130_fd_pr__nfet_01v8 w=32   l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ K = 4
xm3a   ng       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xm3b   ng       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xm4a   pg       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xm4b   pg       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xrs    src      vss     vss  sky130_fd_pr__res_high_po w=0.69 l=27.3   $ sets 5 uA

* Bias lines are decoupled to the rail their devices are referenced to.
xcng   ng       vss     sky130_fd_pr__cap_mim_m3_1 w=10    l=10     $ small, for start-up speed
xcpg   vdd      pg      sky130_fd_pr__cap_mim_m3_1 w=10    l=10     $ small, for start-up speed

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The long PMOS pair leaks about 0.5 uA into x. Once the core runs,
* xst3 holds x low and xst2 stays off.
xst1a  x        vss     xs    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak pull-up, about 0.5 uA
xst1b  xs       vss     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ second half of the pull-up
xst2   pg       x       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak, limits the overshoot
xst3   x        ng      vss   vss  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ sinks 10x the pull-up

* ----------------------------------------------------------------------------
* Buffered lines for the switched outputs
* ----------------------------------------------------------------------------

* Switching units in and out kicks charge into their gate line, and the core
* recovers from a kick only in about 100 ns. The switched units therefore
* hang on their own diode lines, nb and pb, which settle in a few ns.
xfnba  nb       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xfnbb  nb       pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xdnba  nb       nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xdnbb  nb       nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xdnbc  nb       nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xdnbd  nb       nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xfpba  pb       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xfpbb  pb       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xfpbc  pb       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xfpbd  pb       ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xdpba  pb       pb      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xdpbb  pb       pb      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit

* ----------------------------------------------------------------------------
* Sinking outputs, four equal units each
* ----------------------------------------------------------------------------

* Low-power keeps one unit of four on the pin, so the 1/4 ratio rests on
* matching alone. The other three are steered to vdd rather than cut, because
* a unit that turns off returns its channel charge to nb, which then needs
* about 100 ns to recover. The always-on unit has its own switch, tied on, to
* match the drop.

* ib_mult, 2.5 uA a unit
xmu1a  dmu1     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu1b  dmu1     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu2a  dmu2     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu2b  dmu2     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu3a  dmu3     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu3b  dmu3     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu4a  dmu4     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmu4b  dmu4     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xsu1   ib_mult  vdd     dmu1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, drop under 5 mV
xsu2   ib_mult  mode_f  dmu2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, drop under 5 mV
xsu3   ib_mult  mode_f  dmu3  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, drop under 5 mV
xsu4   ib_mult  mode_f  dmu4  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, drop under 5 mV
xsu2d  vdd      mode_b  dmu2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ dump, equal to the pass
xsu3d  vdd      mode_b  dmu3  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ dump, equal to the pass
xsu4d  vdd      mode_b  dmu4  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ dump, equal to the pass

* ib_cmfb, 1.25 uA a unit
* Not switched, so the CMFB loop keeps its full-rate speed in low-power. The
* tied-on switches keep the layout of the other outputs.
xmc1   dmc1     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmc2   dmc2     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmc3   dmc3     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmc4   dmc4     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xsc1   ib_cmfb  vdd     dmc1  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass, drop under 5 mV
xsc2   ib_cmfb  vdd     dmc2  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tied on
xsc3   ib_cmfb  vdd     dmc3  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tied on
xsc4   ib_cmfb  vdd     dmc4  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tied on

* ib_trim, 1.16 uA a unit
* Each unit is two parallel stacks of two, four times the area for about the same
* current, to hold the mode ratio of the trim DAC against mismatch. A stack
* carries about 7 % less than half a plain unit.
xmt1a  dmt1     nb      mt1a  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt1as mt1a     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt1b  dmt1     nb      mt1b  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt1bs mt1b     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt2a  dmt2     nb      mt2a  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt2as mt2a     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt2b  dmt2     nb      mt2b  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt2bs mt2b     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt3a  dmt3     nb      mt3a  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt3as mt3a     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt3b  dmt3     nb      mt3b  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt3bs mt3b     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt4a  dmt4     nb      mt4a  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt4as mt4a     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt4b  dmt4     nb      mt4b  vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xmt4bs mt4b     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit, stacked
xsw1   ib_trim  vdd     dmt1  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass, drop under 5 mV
xsw2   ib_trim  mode_f  dmt2  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass, drop under 5 mV
xsw3   ib_trim  mode_f  dmt3  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass, drop under 5 mV
xsw4   ib_trim  mode_f  dmt4  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass, drop under 5 mV
xsw2d  vdd      mode_b  dmt2  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ dump, equal to the pass
xsw3d  vdd      mode_b  dmt3  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ dump, equal to the pass
xsw4d  vdd      mode_b  dmt4  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ dump, equal to the pass

* ----------------------------------------------------------------------------
* Sourcing output, ib_gm, 2.5 uA a unit
* ----------------------------------------------------------------------------

xmg1   ib_gm    pb      sg1   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xmg2   ib_gm    pb      sg2   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xmg3   ib_gm    pb      sg3   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xmg4   ib_gm    pb      sg4   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xsg1   sg1      vss     vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 1 mV
xsg2   sg2      mode_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 1 mV
xsg3   sg3      mode_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 1 mV
xsg4   sg4      mode_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 1 mV

* ----------------------------------------------------------------------------
* Input common-mode levels
* ----------------------------------------------------------------------------

* Each level is one resistor times 5 uA from the unswitched core, so it can be
* retuned by the resistor length alone.
xmrxa  vcm_rx   pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xmrxb  vcm_rx   pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xrrx   vcm_rx   vss     vss  sky130_fd_pr__res_high_po w=0.35 l=54.3   $ 0.28 V
xcrx   vcm_rx   vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, pole near 3.5 MHz

xmtpa  vcm_tpl  pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xmtpb  vcm_tpl  pg      vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS unit
xrtp   vcm_tpl  vss     vss  sky130_fd_pr__res_high_po w=0.35 l=102.1  $ 0.52 V
xctp   vcm_tpl  vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, pole near 1.9 MHz

* ----------------------------------------------------------------------------
* CMFB reference, vdd - 0.24 V or vdd - 0.12 V
* ----------------------------------------------------------------------------

* Low-power steers one of the two 2.5 uA sinks to vdd, which halves the drop
* exactly.
xrrf   vdd      vcm_ref vss  sky130_fd_pr__res_high_po w=0.35 l=46.2   $ 0.24 V at 5 uA, output pole of the drawn core
xmr1a  drf1     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmr1b  drf1     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmr2a  drf2     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmr2b  drf2     nb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xsr1   vcm_ref  vdd     drf1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, a cascode at this level
xsr2   vcm_ref  mode_f  drf2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pass, a cascode at this level
xsr2d  vdd      mode_b  drf2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ dump, equal to the pass
xcrf   vdd      vcm_ref sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ small, so vcm_ref steps in a few ns

* ----------------------------------------------------------------------------
* Precharge level, vdd - 0.25 V
* ----------------------------------------------------------------------------

* Replica drop across xrpa, shifted down by one PMOS diode
xrpa   vdd      pra     vss  sky130_fd_pr__res_high_po w=0.35 l=49.3   $ 0.25 V at 5 uA
xmpr   prg      prg     pra   pra  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ short for headroom at ss
xmpna  prg      ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmpnb  prg      ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmpnc  prg      ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xmpnd  prg      ng      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NMOS unit
xcpa   vdd      pra     sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds pra to vdd above 10 MHz

* The feed resistors pass about twice the average precharge current, and
* the PMOS follower shunts the rest to vss. Low-power cuts the feed and three
* of the four follower sections, which keeps the follower at the replica
* current density.
xrpl   vdd      vpre    vss  sky130_fd_pr__res_high_po w=1.41 l=57.9   $ 17.5 uA, low-power
xrpf   pfe      vpre    vss  sky130_fd_pr__res_high_po w=2.85 l=37.7   $ 52.5 uA more, full-rate
xspf   pfe      mode_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ about 5 % of xrpf
xsh1   sd1      prg     vpre  vpre sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2x the replica
xsh2   sd2      prg     vpre  vpre sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2x the replica
xsh3   sd3      prg     vpre  vpre sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2x the replica
xsh4   sd4      prg     vpre  vpre sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2x the replica
xss1   sd1      vdd     vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 5 mV
xss2   sd2      mode_f  vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 5 mV
xss3   sd3      mode_f  vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 5 mV
xss4   sd4      mode_f  vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drop under 5 mV

* Reservoir for the reset-phase charge, 0.3 pC in about 2 ns
xcp1   vdd      vpre    sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF of 20
xcp2   vdd      vpre    sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF of 20
xcp3   vdd      vpre    sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF of 20
xcp4   vdd      vpre    sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF of 20

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

cw_ng    ng       vss 10f   $ estimated wire load
cw_pg    pg       vss 10f   $ estimated wire load
cw_nb    nb       vss 10f   $ estimated wire load
cw_pb    pb       vss 10f   $ estimated wire load
cw_mult  ib_mult  vss 10f   $ estimated wire load
cw_cmfb  ib_cmfb  vss 10f   $ estimated wire load
cw_trim  ib_trim  vss 10f   $ estimated wire load
cw_gm    ib_gm    vss 10f   $ estimated wire load
cw_mode  mode_f   vss 10f   $ estimated wire load

.ends dhp_bias
