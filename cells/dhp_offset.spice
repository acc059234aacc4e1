* ============================================================================
* dhp_offset.spice   sampled output offset loop of the multiplier
* ============================================================================

.subckt dhp_offset vdd vss out_p out_n nb strobe mode_q hold_fr hold_lp hold_ref

* ----------------------------------------------------------------------------
* Logic buffers
* ----------------------------------------------------------------------------
* The sense switches and the pump open three gate delays after strobe falls,
* after the C_az equaliser of dhp_gmint, so their release kick lands in the
* reset phase.
xs1p   s1       strobe   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum
xs1n   s1       strobe   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum
xs2p   s2       s1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum
xs2n   s2       s1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum
xs3p   s3       s2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum
xs3n   s3       s2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum

xm1p   mode_n   mode_q   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum, static input
xm1n   mode_n   mode_q   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum, static input
xm2p   mode_on  mode_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum, static input
xm2n   mode_on  mode_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum, static input

* ----------------------------------------------------------------------------
* Bias, the same current in both modes
* ----------------------------------------------------------------------------
* nb carries 1/4 of its full-rate current in low-power, and four mirror
* stacks instead of one take it then, so the reference below does not move
* on a mode change and its slow filter needs no settling. Each stack is four
* copies of the nb unit in series, which keeps the ratio of 1/4 from weak to
* moderate inversion, where a single long device would not.
xbn1a  pm       nb       b11      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of four nb units, 2.5 uA in full-rate
xbn1b  b11      nb       b12      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of four nb units
xbn1c  b12      nb       b13      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of four nb units
xbn1d  b13      nb       vss      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of four nb units
xbn2a  pm       nb       b21      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn2b  b21      nb       b22      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn2c  b22      nb       b23      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn2d  b23      nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbn3a  pm       nb       b31      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn3b  b31      nb       b32      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn3c  b32      nb       b33      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn3d  b33      nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbn4a  pm       nb       b41      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn4b  b41      nb       b42      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn4c  b42      nb       b43      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn4d  b43      nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbsw   bsw      mode_n   vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ adds three units in low-power
xbpd   pm       pm       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ long, high output resistance of the copy
xbpm   hold_ref pm       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xbpd

* hold_ref sits one resistor drop above the slice's reference diode, so the
* steering pair's common source keeps about 0.25 V for the slice at every
* corner.
xrref  hold_ref nrep     vss      sky130_fd_pr__res_high_po w=0.35 l=150   $ about 145 kohm, 0.3 V
xbrep  nrep     nrep     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ slice unit as a diode
xcref  hold_ref vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* ----------------------------------------------------------------------------
* Slice of the squarer tail
* ----------------------------------------------------------------------------
* The gate line is filtered to vss near 80 kHz, so the supply reaches the
* slice current only through a 2 us pole.
xrflt  nrep     sg       vss      sky130_fd_pr__res_high_po w=0.35 l=500   $ about 480 kohm
xcflt  vss      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=20   l=20   ad=5.8    as=5.8    pd=40.58 ps=40.58  $ 3.5 pF gate capacitor

xsl    cs       sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=6   $ 12 uA, long for output resistance
xslf   cs       sg       slf      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=18  $ 38 uA more in full-rate
xslsw  slf      mode_on  vss      vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58   $ about 10 mV at 38 uA

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------
* A higher out_p needs more of the slice through xstp, so the hold node sits
* above hold_ref then.
xstp   out_p    corr     cs       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ about 1 fF of drain on the output
xstn   out_n    hold_ref cs       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xstp

* ----------------------------------------------------------------------------
* Hold capacitors, one per mode
* ----------------------------------------------------------------------------
xhfr   hold_fr  hold_ref sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF, full-rate
xhlp   hold_lp  hold_ref sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF, low-power
xtfn   corr     mode_on  hold_fr  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum
xtfp   corr     mode_n   hold_fr  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum
xtln   corr     mode_n   hold_lp  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum
xtlp   corr     mode_on  hold_lp  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum

* ----------------------------------------------------------------------------
* Sampled sense
* ----------------------------------------------------------------------------
xswp   out_p    s3       sense_p  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, about 0.3 fF on the output
xswn   out_n    s3       sense_n  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ matched to xswp

xt1    t1       nb       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 2 uA in full-rate
xa1p   da       sense_p  t1       vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ area sets the residual offset
xa1n   o1       sense_n  t1       vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to xa1p
xl1d   da       da       vdd      vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.15 ad=9.28   as=9.28   pd=64.58 ps=64.58  $ short for a low V_SG at ss, wide against offset
xl1m   o1       da       vdd      vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.15 ad=9.28   as=9.28   pd=64.58 ps=64.58  $ matched to xl1d

* A second gain stage, so that the pump saturates within about a step of
* error. The short PMOS loads of the first stage give it a gain near 30 only.
xt3    t3       nb       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 2 uA in full-rate
xb1d   db       o1       t3       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ offset divided by the first gain
xb1o   o2       da       t3       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xb1d
xl2d   db       db       vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ short for a low V_SG at ss
xl2m   o2       db       vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to xl2d

* ----------------------------------------------------------------------------
* Current-limited charge pump
* ----------------------------------------------------------------------------
* The second pair is fully steered by about 1 mV at the outputs, so the hold
* node moves by a whole step until the error is below one step.
xt2    t2       nb       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 0.5 uA in full-rate, sets the step
xa2d   ud       db       t2       vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ second stage
xa2o   uu       o2       t2       vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xa2d
xpuu   uu       uu       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ up diode
xpud   ud       ud       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ down diode
xpdm   nd       ud       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matched to xpud
xndd   nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ down mirror diode

* The output devices are gated at their sources, so their diodes stay biased
* and the pump starts at full current within the strobe.
xpuo   corr     uu       su       vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matched to xpuu
xpus   su       s3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ on while strobe is high
xndo   corr     nd       sd       vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matched to xndd
xnds   sd       s2       vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ on while strobe is high

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_out_p out_p   vss 1f    $ estimated wire load
cw_out_n out_n   vss 1f    $ estimated wire load
cw_corr  corr    vss 5f    $ estimated wire load
cw_sense_p sense_p vss 2f  $ estimated wire load
cw_sense_n sense_n vss 2f  $ estimated wire load

.ends dhp_offset
