* ============================================================================
* dhp_gmint.spice    degenerated Gm integrator with precharge
* ============================================================================

.subckt dhp_gmint vdd vss in_p in_n int_p int_n vpre rst_int integ strobe mode_q ib_gm

* ----------------------------------------------------------------------------
* Logic buffers
* ----------------------------------------------------------------------------
xrp    reset_n  rst_int  vdd      vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15      ad=1.74  as=1.74  pd=12.58  ps=12.58   $ drives 44 um of switch gates
xrn    reset_n  rst_int  vss      vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15      ad=0.87  as=0.87  pd=6.58   ps=6.58    $ fast turn-on of the precharge
xi1p   integ_n  integ    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum
xi1n   integ_n  integ    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum
xi2p   integ_on integ_n  vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ drives the tail switch
xi2n   integ_on integ_n  vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ drives the tail switch
xm1p   mode_n   mode_q   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum, static input
xm1n   mode_n   mode_q   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum, static input
xm2p   mode_on  mode_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum, static input
xm2n   mode_on  mode_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum, static input

xs1p   strobe_n strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ drives one small switch gate
xs1n   strobe_n strobe   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ drives one small switch gate

* ----------------------------------------------------------------------------
* Offset storage
* ----------------------------------------------------------------------------
* The gates are equalised while strobe is high and released when it falls,
* at the symbol boundary, where both pulses are at their far tails. Each C_az
* then holds its output's static level for the next window. Both gates also
* return to v_az while strobe is high, because v_az moves with the mode and
* the bias legs alone would take about 170 ns to follow it.
xazp   in_p     gate_p   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, top plate on the multiplier output
xazn   in_n     gate_n   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matched to xazp
xeq    gate_p   strobe_n gate_n   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1.5 kohm, small next to the multiplier's 3 kohm
xcmp   gate_p   strobe_n v_az     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ restores the common level within a strobe
xcmn   gate_n   strobe_n v_az     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ matched to xcmp

* The gate bias resistors are split so that the gate end carries only the
* parasitic of a short section. Each leg is about 0.73 Mohm, a 170 ns time
* constant with the gate node, so the gates lose about 2% of the full-rate
* and 7% of the low-power signal by the end of the window.
xbp1   gate_p   bias_p1  vss      sky130_fd_pr__res_high_po w=0.35 l=40   $ short section at the gate
xbp2   bias_p1  bias_p2  vss      sky130_fd_pr__res_high_po w=0.35 l=160  $ bulk of the leg
xbp3   bias_p2  bias_p3  vss      sky130_fd_pr__res_high_po w=0.35 l=300  $ bulk of the leg
xbp4   bias_p3  v_az     vss      sky130_fd_pr__res_high_po w=0.35 l=300  $ bulk of the leg
xbn1   gate_n   bias_n1  vss      sky130_fd_pr__res_high_po w=0.35 l=40   $ matched to xbp1
xbn2   bias_n1  bias_n2  vss      sky130_fd_pr__res_high_po w=0.35 l=160  $ matched to xbp2
xbn3   bias_n2  bias_n3  vss      sky130_fd_pr__res_high_po w=0.35 l=300  $ matched to xbp3
xbn4   bias_n3  v_az     vss      sky130_fd_pr__res_high_po w=0.35 l=300  $ matched to xbp4
cw_gate_p gate_p vss 2f  $ estimated wire load
cw_gate_n gate_n vss 2f  $ estimated wire load

* ----------------------------------------------------------------------------
* Gate bias v_az
* ----------------------------------------------------------------------------
* A replica of the input device at the pair's current density sits on
* about 0.5 V, the headroom of the tail and its degeneration. The headroom
* resistor is four times larger in low-power, where the current is 1/4, so
* v_az follows V_GS of the pair with process, temperature and mode.
xar    az_mirror ib_gm   vss      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=1         ad=0.435 as=0.435 pd=3.58   ps=3.58    $ half of xtd, 5 uA
xapd   az_mirror az_mirror vdd    vdd  sky130_fd_pr__pfet_01v8 w=4     l=1         ad=1.16  as=1.16  pd=8.58   ps=8.58    $ low V_SD, saturated near 1.4 V at ss
xapm   v_az     az_mirror vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=1         ad=1.16  as=1.16  pd=8.58   ps=8.58    $ matched to xapd
xain   v_az     v_az     az_low   vss  sky130_fd_pr__nfet_01v8 w=2.4   l=0.5       ad=0.7   as=0.7   pd=5.2    ps=5.2     $ input device at 5/25 of its current
xrh1   az_low   az_lp    vss      sky130_fd_pr__res_high_po w=0.35 l=112  $ 100 kohm, 0.5 V at 5 uA
xrh2   az_lp    vss      vss      sky130_fd_pr__res_high_po w=0.35 l=336  $ 300 kohm more in low-power
xsh    az_lp    mode_on  vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ under 1 kohm, small next to xrh1
xcaz   v_az     vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, holds v_az against the strobe edges
cw_vaz v_az     vss 2f  $ estimated wire load

* ----------------------------------------------------------------------------
* Tail, 50 uA gated by integ
* ----------------------------------------------------------------------------
xtd    ib_gm    ib_gm    vss      vss  sky130_fd_pr__nfet_01v8 w=3     l=1         ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 10 uA diode, long for mirror accuracy
xtm    tail_sw  ib_gm    vss      vss  sky130_fd_pr__nfet_01v8 w=3     l=1    m=5  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ ratio 5, same width as the diode
xts    tail     integ_on tail_sw  vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58    $ about 10 mV drop at 50 uA

* ----------------------------------------------------------------------------
* Switched degeneration
* ----------------------------------------------------------------------------
* The switch shorts xr2p/xr2n in full-rate. xr2 is trimmed so that the
* low-power Gm is 1/4 of the full-rate Gm with the tail at 1/4.
xr1p   src_p    deg_p    vss      sky130_fd_pr__res_high_po w=1.41 l=1  $ about 0.75 kohm, full-rate Gm 0.31 mS
xr1n   src_n    deg_n    vss      sky130_fd_pr__res_high_po w=1.41 l=1  $ matched to xr1p
xr2p   deg_p    tail     vss      sky130_fd_pr__res_high_po w=0.35 l=3.35  $ about 4.3 kohm, sets the Gm ratio of 4
xr2n   deg_n    tail     vss      sky130_fd_pr__res_high_po w=0.35 l=3.35  $ matched to xr2p
xsp    deg_p    mode_on  tail     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15      ad=2.32  as=2.32  pd=16.58  ps=16.58   $ under 100 ohm, small next to xr1p
xsn    deg_n    mode_on  tail     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15      ad=2.32  as=2.32  pd=16.58  ps=16.58   $ matched to xsp

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The gate_p device drains int_n, so int_p - int_n grows with in_p - in_n.
xinp   int_n    gate_p   src_p    vss  sky130_fd_pr__nfet_01v8 w=12    l=0.5       ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 2.1 mV pair sigma, moderate input load
xinn   int_p    gate_n   src_n    vss  sky130_fd_pr__nfet_01v8 w=12    l=0.5       ad=3.48  as=3.48  pd=24.58  ps=24.58   $ matched to xinp

* ----------------------------------------------------------------------------
* Precharge to vpre
* ----------------------------------------------------------------------------
xpp    int_p    reset_n  vpre     vdd  sky130_fd_pr__pfet_01v8 w=20    l=0.15      ad=5.8   as=5.8   pd=40.58  ps=40.58   $ restores a 0.6 V droop in 2 ns at ss
xpn    int_n    reset_n  vpre     vdd  sky130_fd_pr__pfet_01v8 w=20    l=0.15      ad=5.8   as=5.8   pd=40.58  ps=40.58   $ matched to xpp
xpe    int_p    reset_n  int_n    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58    $ clears the differential residue

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
xcp    int_p    vss      sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65  $ 0.5 pF
xcn    int_n    vss      sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65  $ 0.5 pF
cw_int_p int_p vss 10f  $ estimated wire load
cw_int_n int_n vss 10f  $ estimated wire load

.ends dhp_gmint
