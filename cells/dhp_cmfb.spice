* ============================================================================
* dhp_cmfb.spice     common-mode feedback on the multiplier loads
* ============================================================================

.subckt dhp_cmfb vdd vss out_p out_n vcm_ref vgl ib_cmfb mode_q

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
xrsp  out_p   cm      vss sky130_fd_pr__res_high_po w=0.35 l=54                                              $ 52 kohm, about 20 R_L
xrsn  out_n   cm      vss sky130_fd_pr__res_high_po w=0.35 l=54                                              $ matched to xrsp

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ib_cmfb is 5 uA in both modes, so the loop settles as fast after a change to
* low-power as after a change to full-rate.
xmcb  ib_cmfb ib_cmfb vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58        $ unit, 5 uA in both modes
xmct  ct      ib_cmfb vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2   $ 10 uA tail
xmcf  nc      ib_cmfb vdd     vdd     sky130_fd_pr__pfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58        $ about 2.5 uA for the shift sinks
xmcn  nc      nc      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58        $ sink reference

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* Both inputs drop by one matched NMOS V_GS, so a PMOS pair can compare them
* and its NMOS mirror can pull vgl down to 0.2 V at ss. vcm_ref sees a gate
* only.
xmla  vdd     cm      cms     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=2    ad=0.145 as=0.145 pd=1.58  ps=1.58        $ narrow and long for a large V_GS
xmlb  vdd     vcm_ref refs    vss     sky130_fd_pr__nfet_01v8 w=0.5 l=2    ad=0.145 as=0.145 pd=1.58  ps=1.58        $ matched to xmla
xmsa  cms     nc      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58        $ equal sinks keep the shifts equal
xmsb  refs    nc      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58        $ matched to xmsa

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* A rise of the output common mode raises vgl, which turns the loads down.
xmpa  da      cms     ct      ct      sky130_fd_pr__pfet_01v8 w=6   l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ narrow, keeps the level-shift pole high
xmpb  vgl     refs    ct      ct      sky130_fd_pr__pfet_01v8 w=6   l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ matched to xmpa
xmna  da      da      vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58        $ long for output resistance
xmnb  vgl     da      vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58        $ matched to xmna

* The dominant pole sits on vgl, and the capacitor returns to vdd, so the load
* gates follow the supply above the loop bandwidth. In low-power a mismatch
* seed can bring one load near saturation, which raises the loop gain and
* lowers the output pole, so the capacitor keeps the unity gain near 20 MHz.
xcc   vdd     vgc     sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                   $ 0.35 pF, no common-mode peak in low-power

* ----------------------------------------------------------------------------
* Low-power gate lag
* ----------------------------------------------------------------------------
* Near the low-power output pole the outputs lag the supply, and a load
* whose V_SD differs from its twin's by the output offset then carries a
* supply current of its own unless its gate lags by as much. xry sets that
* lag with the capacitance of vgl, and xsry shorts it in full-rate, where
* the outputs lag far less.
xry   vgl     vgc     vss     sky130_fd_pr__res_high_po w=0.35 l=7                                               $ about 8 kohm
xsry  vgl     mode_q  vgc     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ under 1 kohm with vgl near 0.3 V

.ends dhp_cmfb
