* ============================================================================
* dhp_trim.spice     5-bit sign-magnitude offset trim DAC
* ============================================================================

.subckt dhp_trim vdd vss t4 t3 t2 t1 t0 out_p out_n ib_trim

* ----------------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------------
xa0p   bit0_n   t0       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xa0n   bit0_n   t0       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xb0p   bit0     bit0_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xb0n   bit0     bit0_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xa1p   bit1_n   t1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xa1n   bit1_n   t1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xb1p   bit1     bit1_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xb1n   bit1     bit1_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xa2p   bit2_n   t2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xa2n   bit2_n   t2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xb2p   bit2     bit2_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xb2n   bit2     bit2_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xa3p   bit3_n   t3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xa3n   bit3_n   t3       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xb3p   bit3     bit3_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xb3n   bit3     bit3_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xa4p   sign_n   t4       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xa4n   sign_n   t4       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input
xb4p   sign     sign_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15      ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ static input
xb4n   sign     sign_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ static input

* ----------------------------------------------------------------------------
* Mirror and unit sources
* ----------------------------------------------------------------------------
* The unit is ib_trim/20 (0.24 uA full-rate), about 2.4 mV received-equivalent
* in full-rate and 3.3 mV in low-power on the extracted core. The multiplicity
* of xdiode is the one ratio to change when the LSB is retuned.
xdiode ib_trim  ib_trim  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=20 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 20 units
xu3    unit3    ib_trim  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=8  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 8 units
xu2    unit2    ib_trim  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=4  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 4 units
xu1    unit1    ib_trim  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2 units
xu0    unit0    ib_trim  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit, weak inversion, saturated at 0.25 V V_SD

* ----------------------------------------------------------------------------
* Magnitude switches
* ----------------------------------------------------------------------------
* An unselected bit is dumped to vss, so the supply current does not depend
* on the code.
xs3    sum      bit3_n   unit3    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15      ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2.5 uA, a few mV drop
xk3    vss      bit3     unit3    vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15      ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2.5 uA, a few mV drop
xs2    sum      bit2_n   unit2    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1.2 uA, a few mV drop
xk2    vss      bit2     unit2    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1.2 uA, a few mV drop
xs1    sum      bit1_n   unit1    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.6 uA, a few mV drop
xk1    vss      bit1     unit1    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.6 uA, a few mV drop
xs0    sum      bit0_n   unit0    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, 0.3 uA
xk0    vss      bit0     unit0    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, 0.3 uA
cw_sum sum vss 1f  $ estimated wire load

* ----------------------------------------------------------------------------
* Sign switches
* ----------------------------------------------------------------------------
xgp    out_p    sign     sum      vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15      ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 4.7 uA full scale, a few mV drop
xgn    out_n    sign_n   sum      vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15      ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matched to xgp

* ----------------------------------------------------------------------------
* Dummy array
* ----------------------------------------------------------------------------
* An unbiased copy of the sources and switches is steered to the other
* output. Each output then carries the same capacitance for every code,
* so the common-mode droop does not turn into a code-dependent offset.
xv3    dummy3   vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=8  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xu3, off
xv2    dummy2   vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=4  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xu2, off
xv1    dummy1   vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2    m=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xu1, off
xv0    dummy0   vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=2         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xu0, off
xds3   dsum     bit3_n   dummy3   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15      ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xs3
xdk3   vss      bit3     dummy3   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15      ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of xk3
xds2   dsum     bit2_n   dummy2   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of xs2
xdk2   vss      bit2     dummy2   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15      ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of xk2
xds1   dsum     bit1_n   dummy1   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copy of xs1
xdk1   vss      bit1     dummy1   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15      ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copy of xk1
xds0   dsum     bit0_n   dummy0   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ copy of xs0
xdk0   vss      bit0     dummy0   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15      ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ copy of xk0
xdgp   out_n    sign     dsum     vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15      ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of xgp
xdgn   out_p    sign_n   dsum     vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15      ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of xgn
cw_dsum dsum vss 1f  $ estimated wire load

.ends dhp_trim
