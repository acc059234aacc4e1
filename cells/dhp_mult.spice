* ============================================================================
* dhp_mult.spice     four-quadrant multiplier, subtractors and squarers
* ============================================================================

.subckt dhp_mult vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vgl ib_mult nb

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Mirror ratios use copies of one unit (m=), because the kit bins its models
* by width and mixed widths mirror with errors of 10 % or more.
xmb   ib_mult ib_mult vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58       $ wide unit, pin stays above 0.4 V at ss
xmt   vs      ib_mult vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=16  $ 160 uA tail, sets the V_Z pole on the drawn core
xmr   nb      ib_mult vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=2  $ two units, so nb settles fast in low-power
xmnd  nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=5   l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 m=2  $ NMOS unit, 10 uA each
xmnt  vt      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=5   l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 m=19  $ 190 uA squarer tail, 50 uA more in dhp_offset

* The ib_mult gate follows vdd and nb follows vss at high frequency, so the
* supply does not modulate the tail currents. The tail's own gate-drain
* capacitance pulls ib_mult towards vs, and the squarer tail current then
* follows the supply near the common-mode unity gain. The gate capacitors also
* set how fast the tails follow a mode change, so they are no larger than
* the supply rejection needs.
xcib  vdd     ib_mult vdd     vdd     sky130_fd_pr__pfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor
xcnb  vss     nb      vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor

* ----------------------------------------------------------------------------
* Subtractors, one well at vs
* ----------------------------------------------------------------------------
* Short channels keep |Vt| low, so vs stays below vdd minus the tail's
* saturation voltage at ss.
xm1   z1      tpl_p   vs      vs      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ area against V_Z offset
xm2   z2      tpl_n   vs      vs      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm1
xm3   z3      tpl_n   vs      vs      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm1
xm4   z4      tpl_p   vs      vs      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm1

* Supply steps couple into vs through the tail's drain. This capacitor holds
* vs, and with it the common mode of V_Z, to vss.
xcvs  vs      vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 1.8 pF

* ----------------------------------------------------------------------------
* Followers, each well tied to its source
* ----------------------------------------------------------------------------
xm5   vss     rx_p    z1      z1      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ equal to the subtractor, so V_SG cancels
xm6   vss     rx_n    z2      z2      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm5
xm7   vss     rx_p    z3      z3      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm5
xm8   vss     rx_n    z4      z4      sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58       $ matched to xm5

* ----------------------------------------------------------------------------
* Squarers on a common source
* ----------------------------------------------------------------------------
* The tail takes up the common mode of the four V_Z, which leaves the product
* term of square-law devices unchanged and keeps vcm_rx near 0.28 V.
xm9   out_p   z1      vt      vss     sky130_fd_pr__nfet_01v8 w=6   l=0.2  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ 0.11 V overdrive, small gate load on V_Z
xm10  out_p   z2      vt      vss     sky130_fd_pr__nfet_01v8 w=6   l=0.2  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ matched to xm9
xm11  out_n   z3      vt      vss     sky130_fd_pr__nfet_01v8 w=6   l=0.2  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ matched to xm9
xm12  out_n   z4      vt      vss     sky130_fd_pr__nfet_01v8 w=6   l=0.2  ad=1.74  as=1.74  pd=12.58 ps=12.58       $ matched to xm9

* ----------------------------------------------------------------------------
* Triode loads
* ----------------------------------------------------------------------------
xml1  out_p   vgl     vdd     vdd     sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58        $ short for low |Vt|, vgl 0.24 V at ss
xml2  out_n   vgl     vdd     vdd     sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58        $ matched to xml1

.ends dhp_mult
