* ============================================================================
* dhp_mult.spice     four-quadrant multiplier, subtractors and squarers
* ============================================================================

.subckt dhp_mult vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vgl ib_mult nb mode_q

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Mirror ratios use copies of one unit (m=), because the kit bins its models
* by width and mixed widths mirror with errors of 10 % or more.
xmb   ib_mult ib_mult vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58       $ wide unit, pin stays above 0.4 V at ss
xmt   vs      ibq     vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=16  $ 160 uA tail, sets the V_Z pole on the drawn core
xmr   nb      ibq     vdd     vdd     sky130_fd_pr__pfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=2   $ two units, so nb settles fast in low-power
xmnd  nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=5   l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 m=2   $ NMOS unit, 10 uA each
xmnt  vt      nbq     vss     vss     sky130_fd_pr__nfet_01v8 w=5   l=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 m=24  $ 240 uA squarer tail

* ----------------------------------------------------------------------------
* Quiet tail gates
* ----------------------------------------------------------------------------
* Each tail hangs on a line filtered from its diode, so ibq follows vdd and
* nbq stays at its DC level over the band. The capacitors return to the
* tail's own rail and outweigh the tail's gate-drain capacitance, which
* would otherwise pull the line towards vs or vt. The nbq filter has three
* times the resistance, because the squarer tail current is what dhp_cmfb
* has to correct at the bottom of the band, and any load offset turns that
* correction into a differential output.
xrfp  ib_mult ibq     vdd     sky130_fd_pr__res_high_po w=0.35 l=200                                         $ about 190 kohm, corner near 400 kHz
xcib1 vdd     ibq     vdd     vdd     sky130_fd_pr__pfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor
xcib2 vdd     ibq     vdd     vdd     sky130_fd_pr__pfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor
xrfn  nb      nbq     vss     sky130_fd_pr__res_high_po w=0.35 l=600                                         $ about 600 kohm, corner near 150 kHz
xcnb1 vss     nbq     vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor
xcnb2 vss     nbq     vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF gate capacitor

* A mode change moves both diodes by about 0.1 V, which the filters would
* pass only over microseconds. The timer below shorts both resistors for
* about 400 ns after each edge of mode_q, five time constants of the
* low-power diodes on the filter capacitors.
xbpn  ib_mult bypass  ibq     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ bypass, nmos half
xbpp  ib_mult bypass_b ibq    vdd     sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58        $ bypass, pmos half
xbnn  nb      bypass  nbq     vss     sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58       $ bypass, nmos half, about 0.1 V overdrive at nb near 0.7 V at ss
xbnp  nb      bypass_b nbq    vdd     sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58       $ bypass, pmos half, cancels the overlap charge of xbnn

* Each edge of quick_b moves the ibq line by about the step between the two
* modes' diode levels, so the bypass only finishes the last part of it, and
* nbq follows through xmr and the wide bypass. quick_b switches about 2 ns
* after mode_q, once the bypass has closed, because a kick onto the diode
* node alone would be lost through xmb. On ibq itself the capacitor would
* hold the line to vss and cost about 3 dB of full-rate supply rejection.
xkib  ib_mult quick_b sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5                                                $ about 65 fF, 80 mV on the line at ss

* ----------------------------------------------------------------------------
* Mode buffer and edge detector
* ----------------------------------------------------------------------------
xi1p  mode_b  mode_q  vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum, static input
xi1n  mode_b  mode_q  vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum, static input
xi2p  mode_f  mode_b  vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum, static input
xi2n  mode_f  mode_b  vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum, static input

* Short delay of mode_f
xrq   mode_f  quick_a vss     sky130_fd_pr__res_high_po w=0.35 l=20                                          $ about 20 kohm
xcq   vss     quick_a vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58        $ 0.14 pF, about 2 ns with xrq
xi3p  quick_b quick_a vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xi3n  quick_b quick_a vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xi4p  quick_f quick_b vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xi4n  quick_f quick_b vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum

* XOR of mode_f and its delayed copy, as a transmission-gate multiplexer:
* quick_b passes while mode_f is high and quick_f while it is low, so edge
* pulses for about 2 ns after each change of mode_q.
xx1n  edge    quick_f mode_b  vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xx1p  edge    quick_f mode_f  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xx2n  edge    quick_b mode_f  vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xx2p  edge    quick_b mode_b  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum

* Retriggerable timer
* Each edge pulse empties the timer node, which then charges from vdd
* through xrd, and bypass stays high until it passes the inverter's
* threshold. A change that comes while the bypass is still on starts a
* full period again, so close changes never leave a tail line unsettled.
xrs   timer   edge    vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58        $ empties 1.2 pF within the pulse at ss
xrd   vdd     timer   vss     sky130_fd_pr__res_high_po w=0.35 l=300                                         $ about 280 kohm
xcd1  vss     timer   vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF of 1.2 pF
xcd2  vss     timer   vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF of 1.2 pF, about 400 ns with xrd
xi5p  bypass  timer   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xi5n  bypass  timer   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xi6p  bypass_b bypass vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xi6n  bypass_b bypass vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum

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
* Each load is two matched segments. In low-power the second segment's gate
* goes to vdd, so the first carries the quarter current at half the drop
* with nearly the full-rate overdrive. Its drain stays on the output, so the
* output capacitance does not change with the mode.
xml1a out_p   vgl     vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.2  l=0.22  ad=0.638 as=0.638 pd=4.98 ps=4.98      $ over the one-segment area, half its W/L
xml1b out_p   vglb    vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.2  l=0.22  ad=0.638 as=0.638 pd=4.98 ps=4.98      $ matched to xml1a
xml2a out_n   vgl     vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.2  l=0.22  ad=0.638 as=0.638 pd=4.98 ps=4.98      $ matched to xml1a
xml2b out_n   vglb    vdd     vdd     sky130_fd_pr__pfet_01v8 w=2.2  l=0.22  ad=0.638 as=0.638 pd=4.98 ps=4.98      $ matched to xml1a

* Second-segment gate, vgl in full-rate and vdd in low-power. The pass gate
* must reach vgl down to 0.085 V at ss with low passives.
xsgn  vgl     seg_on  vglb    vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ passes low vgl
xsgp  vgl     seg_off vglb    vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ passes high vgl
xsgu  vglb    seg_on  vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ turns the segment off

* Segment switch drive
* The segments turn on with mode_f and turn off about 25 ns after it, once
* the tails have fallen most of the way to their low-power currents. Turned
* off at once, they left the loads at half their conductance under the
* full-rate squarer current, and dhp_cmfb drove vgl into its rail.
xrsl  mode_f  slow    vss     sky130_fd_pr__res_high_po w=0.35 l=50                                          $ about 50 kohm
xcsl  vss     slow    vss     vss     sky130_fd_pr__nfet_01v8 w=12  l=6    ad=3.48  as=3.48  pd=24.58 ps=24.58       $ 0.6 pF, about 25 ns with xrsl
xo1p  nor_mid mode_f  vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xo2p  seg_off slow    nor_mid vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xo1n  seg_off mode_f  vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xo2n  seg_off slow    vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum
xo3p  seg_on  seg_off vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ minimum
xo3n  seg_on  seg_off vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58        $ minimum

.ends dhp_mult
