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
xs4p   s4       s3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum
xs4n   s4       s3       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum

xm1p   mode_n   mode_q   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum, static input
xm1n   mode_n   mode_q   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum, static input
xm2p   mode_on  mode_n   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum, static input
xm2n   mode_on  mode_n   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum, static input

* ----------------------------------------------------------------------------
* Bias, the same current in both modes
* ----------------------------------------------------------------------------
* nb carries 1/4 of its full-rate current in low-power, and four mirror
* stacks instead of one take it then, so the reference below does not move
* on a mode change and its slow filter needs no settling. Each stack is
* sixteen copies of the nb unit in series, which keeps the ratio of 1/4 from weak to
* moderate inversion, where a single long device would not.
xbn1a  pm       nb       b1_1     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units, 0.6 uA in full-rate
xbn1b  b1_1     nb       b1_2     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1c  b1_2     nb       b1_3     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1d  b1_3     nb       b1_4     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1e  b1_4     nb       b1_5     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1f  b1_5     nb       b1_6     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1g  b1_6     nb       b1_7     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1h  b1_7     nb       b1_8     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1i  b1_8     nb       b1_9     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1j  b1_9     nb       b1_10    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1k  b1_10    nb       b1_11    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1l  b1_11    nb       b1_12    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1m  b1_12    nb       b1_13    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1n  b1_13    nb       b1_14    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1o  b1_14    nb       b1_15    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn1p  b1_15    nb       vss      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ stack of sixteen nb units
xbn2a  pm       nb       b2_1     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn2b  b2_1     nb       b2_2     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn2c  b2_2     nb       b2_3     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn2d  b2_3     nb       b2_4     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbn2e  b2_4     nb       b2_5     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1e
xbn2f  b2_5     nb       b2_6     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1f
xbn2g  b2_6     nb       b2_7     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1g
xbn2h  b2_7     nb       b2_8     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1h
xbn2i  b2_8     nb       b2_9     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1i
xbn2j  b2_9     nb       b2_10    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1j
xbn2k  b2_10    nb       b2_11    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1k
xbn2l  b2_11    nb       b2_12    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1l
xbn2m  b2_12    nb       b2_13    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1m
xbn2n  b2_13    nb       b2_14    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1n
xbn2o  b2_14    nb       b2_15    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1o
xbn2p  b2_15    nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1p
xbn3a  pm       nb       b3_1     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn3b  b3_1     nb       b3_2     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn3c  b3_2     nb       b3_3     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn3d  b3_3     nb       b3_4     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbn3e  b3_4     nb       b3_5     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1e
xbn3f  b3_5     nb       b3_6     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1f
xbn3g  b3_6     nb       b3_7     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1g
xbn3h  b3_7     nb       b3_8     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1h
xbn3i  b3_8     nb       b3_9     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1i
xbn3j  b3_9     nb       b3_10    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1j
xbn3k  b3_10    nb       b3_11    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1k
xbn3l  b3_11    nb       b3_12    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1l
xbn3m  b3_12    nb       b3_13    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1m
xbn3n  b3_13    nb       b3_14    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1n
xbn3o  b3_14    nb       b3_15    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1o
xbn3p  b3_15    nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1p
xbn4a  pm       nb       b4_1     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1a
xbn4b  b4_1     nb       b4_2     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1b
xbn4c  b4_2     nb       b4_3     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1c
xbn4d  b4_3     nb       b4_4     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1d
xbn4e  b4_4     nb       b4_5     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1e
xbn4f  b4_5     nb       b4_6     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1f
xbn4g  b4_6     nb       b4_7     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1g
xbn4h  b4_7     nb       b4_8     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1h
xbn4i  b4_8     nb       b4_9     vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1i
xbn4j  b4_9     nb       b4_10    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1j
xbn4k  b4_10    nb       b4_11    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1k
xbn4l  b4_11    nb       b4_12    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1l
xbn4m  b4_12    nb       b4_13    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1m
xbn4n  b4_13    nb       b4_14    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1n
xbn4o  b4_14    nb       b4_15    vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1o
xbn4p  b4_15    nb       bsw      vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ matched to xbn1p
xbsw   bsw      mode_n   vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ adds three stacks in low-power
xbpd   pm       pm       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ long, high output resistance of the copy
xbpm   hold_ref pm       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xbpd

* hold_ref sits one diode drop above the slice's reference diode, so the
* steering pair's common source keeps about 0.3 V for the slice at every
* corner.
xbrd   hold_ref hold_ref nrep     vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ about 0.65 V with body effect
xbrep  nrep     nrep     vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ slice unit as a diode, 0.6 uA
xcref  hold_ref vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* ----------------------------------------------------------------------------
* Slice of the squarer tail
* ----------------------------------------------------------------------------
* The gate line is filtered to vss near 80 kHz, so the supply reaches the
* slice current only through a 2 us pole.
xrflt  nrep     sg       vss      sky130_fd_pr__res_high_po w=0.35 l=500   $ about 480 kohm
xcflt  vss      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=20   l=20   ad=5.8    as=5.8    pd=40.58 ps=40.58  $ 3.5 pF gate capacitor

xsl    cs       sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=20  $ 12 uA, long for output resistance
xslf   cs       sg       slf      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=76  $ 38 uA more in full-rate
xslsw  slf      mode_on  vss      vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58   $ about 10 mV at 38 uA

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------
* A higher out_p needs more of the slice through xstp, so the hold node sits
* above hold_ref then.
xstp   out_p    corr     cs       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.25 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small drain, about 1.6 fF on the output
xstn   out_n    hold_ref cs       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.25 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matched to xstp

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
* Between strobes only the open switches touch the sense nodes, so they hold
* the last sample and the preamplifier sits still.
xswp   out_p    s3       sense_p  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.5 fF on the output, settles the pair's gate within the strobe
xswn   out_n    s3       sense_n  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ matched to xswp

* ----------------------------------------------------------------------------
* Preamplifier, two resistively loaded stages
* ----------------------------------------------------------------------------
* Both tails copy the slice's filtered gate line, which does not move with
* the mode, so the gain stays the same in low-power. The first load drops
* about 0.43 V and the second about 0.26 V, which bounds every swing and
* leaves the second stage its input headroom at ss.
xa1t   a1s      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   $ two slice units, 1.2 uA for the low-power budget
xa1p   a1n      sense_p  a1s      vss  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ large, sets the residual offset
xa1n   a1p      sense_n  a1s      vss  sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to xa1p
xr1p   vdd      a1p      vss      sky130_fd_pr__res_high_po w=0.35 l=750   $ about 720 kohm, narrow for a small capacitance
xr1n   vdd      a1n      vss      sky130_fd_pr__res_high_po w=0.35 l=750   $ matched to xr1p

xa2t   a2s      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   $ two slice units, 1.2 uA
xa2p   a2n      a1p      a2s      vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ offset divided by the first stage's gain
xa2n   a2p      a1n      a2s      vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xa2p
xr2p   vdd      a2p      vss      sky130_fd_pr__res_high_po w=0.35 l=450   $ about 430 kohm
xr2n   vdd      a2n      vss      sky130_fd_pr__res_high_po w=0.35 l=450   $ matched to xr2p

* The followers take the second stage's outputs down by one gate drive, so
* the pump pair keeps its drain headroom under the PMOS diodes at ss, where
* those need about 1 V.
xf2p   vdd      a2p      f2p      vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ level shift, wide for the pump tail headroom at ss
xf2n   vdd      a2n      f2n      vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xf2p
xf2tp  f2p      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ slice unit, 0.6 uA
xf2tn  f2n      sg       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xf2tp

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------
* A symmetric transconductor whose tail copies nb, so its current scales
* with the mode and the step is about 0.3 mV in both. Every device stays
* biased, and the two output currents are steered to corr while strobe is
* high and to hold_ref otherwise. Switching them off at their sources
* instead let the source nodes discharge through the output devices into
* corr after each strobe, a pull of about a third of a full step. A higher
* out_p raises f2p and pumps corr up.
xpt    ptail    nb       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ about 0.7 uA in full-rate, single device for the headroom at ss
xpip   pa       f2p      ptail    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ wide, low gate drive for the drain headroom at ss
xpin   pb       f2n      ptail    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xpip
xpda   pa       pa       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ long, so corr near vdd at ss keeps the up copy within a few %
xpdb   pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xpda
xpmb   pm2      pb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xpdb
xpnd   pm2      pm2      vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ down diode, long like the up mirror
xpou   upx      pa       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xpda
xsuo   upx      s3       corr     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, to corr while strobe is high
xsud   upx      s4       hold_ref vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, to hold_ref otherwise
xpod   dnx      pm2      vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xpnd
xsdo   dnx      s3       corr     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ matched to xsuo, PMOS for the level of corr
xsdd   dnx      s4       hold_ref vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ matched to xsud

.ends dhp_offset
