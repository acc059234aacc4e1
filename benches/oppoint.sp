dhowpulse operating point of the core, both modes

.include $ROOT/cells/dhp_core.spice

* ----------------------------------------------------------------------------
* Supply and mode levels
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vfr  fr   0 {vdd}
vlp  lp   0 0

* ----------------------------------------------------------------------------
* Bias, core and Gm load, inputs at their own vcm levels
* ----------------------------------------------------------------------------
.subckt stage vdd mode out_p out_n
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
erx_p  rx_p  0 vcm_rx  0 1
erx_n  rx_n  0 vcm_rx  0 1
etpl_p tpl_p 0 vcm_tpl 0 1
etpl_n tpl_n 0 vcm_tpl 0 1
xcore  vdd 0 rx_p rx_n tpl_p tpl_n out_p out_n vcm_ref ib_mult ib_cmfb 0 mode dhp_core

* Gm stage integrating, its capacitors held 0.3 V down the droop
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd 0 mode ib_gm dhp_gmint
.ends stage

xfr vdd fr fr_out_p fr_out_n stage
xlp vdd lp lp_out_p lp_out_n stage

.control
op
foreach mode fr lp
  let v_s     = v(x{$mode}.xcore.xmult.vs)
  let v_z     = v(x{$mode}.xcore.xmult.z1)
  let v_t     = v(x{$mode}.xcore.xmult.vt)
  let vcm_rx  = v(x{$mode}.vcm_rx)
  let vcm_tpl = v(x{$mode}.vcm_tpl)
  let vcm_ref = v(x{$mode}.vcm_ref)
  let vpre    = v(x{$mode}.vpre)
  let vgl     = v(x{$mode}.xcore.vgl)
  let out_cm  = 0.5*(v({$mode}_out_p) + v({$mode}_out_n))
  let ov_sub  = v_s - vcm_tpl - abs(@m.x{$mode}.xcore.xmult.xm1.msky130_fd_pr__pfet_01v8[vth])
  let ov_fol  = v_z - vcm_rx - abs(@m.x{$mode}.xcore.xmult.xm5.msky130_fd_pr__pfet_01v8[vth])
  let ov_sq   = v_z - v_t - @m.x{$mode}.xcore.xmult.xm9.msky130_fd_pr__nfet_01v8[vth]
  let ov_load = v(vdd) - vgl - abs(@m.x{$mode}.xcore.xmult.xml1a.msky130_fd_pr__pfet_01v8[vth])
  let sd_load = v(vdd) - out_cm
  let sd_tail = v(vdd) - v_s
  echo "{$mode}_v_s = $&v_s"
  echo "{$mode}_v_z = $&v_z"
  echo "{$mode}_v_t = $&v_t"
  echo "{$mode}_vcm_rx = $&vcm_rx"
  echo "{$mode}_vcm_tpl = $&vcm_tpl"
  echo "{$mode}_vcm_ref = $&vcm_ref"
  echo "{$mode}_vpre = $&vpre"
  echo "{$mode}_vgl = $&vgl"
  echo "{$mode}_out_cm = $&out_cm"
  echo "{$mode}_ov_subtractor = $&ov_sub"
  echo "{$mode}_ov_follower = $&ov_fol"
  echo "{$mode}_ov_squarer = $&ov_sq"
  echo "{$mode}_ov_load = $&ov_load"
  echo "{$mode}_vsd_load = $&sd_load"
  echo "{$mode}_vsd_tail = $&sd_tail"
end
.endc

.end
