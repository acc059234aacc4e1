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
* The in_p device drains int_n, so int_p - int_n grows with in_p - in_n.
xinp   int_n    in_p     src_p    vss  sky130_fd_pr__nfet_01v8 w=12    l=0.5       ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 2.1 mV pair sigma, moderate input load
xinn   int_p    in_n     src_n    vss  sky130_fd_pr__nfet_01v8 w=12    l=0.5       ad=3.48  as=3.48  pd=24.58  ps=24.58   $ matched to xinp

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
