* ============================================================================
* dhp_latch.spice    StrongARM comparator with SR output latch
* ============================================================================

.subckt dhp_latch vdd vss in_p in_n strobe dec

* ----------------------------------------------------------------------------
* Strobe driver
* ----------------------------------------------------------------------------
xd1p   strobe_n strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ small load on the strobe pin
xd1n   strobe_n strobe   vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ small load on the strobe pin
xd2p   clock    strobe_n vdd      vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15      ad=1.74  as=1.74  pd=12.58  ps=12.58   $ drives the tail and four resets
xd2n   clock    strobe_n vss      vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15      ad=0.87  as=0.87  pd=6.58   ps=6.58    $ drives the tail and four resets

* ----------------------------------------------------------------------------
* StrongARM stage
* ----------------------------------------------------------------------------
* A narrow tail keeps the input overdrive low, so the pair integrates long
* enough to swamp the offset of the cross-coupled devices.
xtail  tail     clock    vss      vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ limits the pair current
xinp   node_p   in_p     tail     vss  sky130_fd_pr__nfet_01v8 w=16    l=0.3       ad=4.64  as=4.64  pd=32.58  ps=32.58   $ 2.6 mV pair sigma
xinn   node_n   in_n     tail     vss  sky130_fd_pr__nfet_01v8 w=16    l=0.3       ad=4.64  as=4.64  pd=32.58  ps=32.58   $ matched to xinp
xnp    out_n    out_p    node_p   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58    $ regeneration, twice minimum for offset
xnn    out_p    out_n    node_n   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58    $ matched to xnp
xpp    out_n    out_p    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ regeneration
xpn    out_p    out_n    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ matched to xpp
xrop   out_p    clock    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ reset, light load on the outputs
xron   out_n    clock    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ reset, light load on the outputs
xrnp   node_p   clock    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ reset, light load on the outputs
xrnn   node_n   clock    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ reset, light load on the outputs
cw_node_p node_p vss 1f  $ estimated wire load
cw_node_n node_n vss 1f  $ estimated wire load
cw_out_p  out_p  vss 2f  $ estimated wire load
cw_out_n  out_n  vss 2f  $ estimated wire load

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* Both outputs fall together before they split. The inverters give the NOR
* latch an equal, state-independent load during that common fall.
xsp    set      out_n    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum
xsn    set      out_n    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum
xcp    clear    out_p    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ minimum
xcn    clear    out_p    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum

* ----------------------------------------------------------------------------
* SR latch, NOR pair
* ----------------------------------------------------------------------------
xa1p   stack_a  set      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ stacked pull-up
xa2p   hold_n   hold     stack_a  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ stacked pull-up
xa1n   hold_n   set      vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum
xa2n   hold_n   hold     vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum
xb1p   stack_b  clear    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ stacked pull-up
xb2p   hold     hold_n   stack_b  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ stacked pull-up
xb1n   hold     clear    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum
xb2n   hold     hold_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15      ad=0.145 as=0.145 pd=1.58   ps=1.58    $ minimum

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* xbd loads hold as xbo loads hold_n, to keep the latch balanced.
xbop   dec      hold_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ drives the dec net
xbon   dec      hold_n   vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ drives the dec net
xbdp   spare    hold     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58    $ matched to xbop
xbdn   spare    hold     vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15      ad=0.29  as=0.29  pd=2.58   ps=2.58    $ matched to xbon

.ends dhp_latch
