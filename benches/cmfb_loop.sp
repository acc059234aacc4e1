dhowpulse output common-mode loop gain and phase margin, both modes

* ----------------------------------------------------------------------------
* Supply and mode levels
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vfr  fr   0 {vdd}
vlp  lp   0 0

* ----------------------------------------------------------------------------
* Multiplier and CMFB wired as in dhp_core, loop broken on the load gates
* ----------------------------------------------------------------------------
* The break needs the vgl net, which dhp_core hides, so the two cells are
* placed here as dhp_core places them. The inductor closes the loop at DC and
* opens it for AC, and the source drives the load gates through a large
* capacitor. The loop gain is -v(amp)/v(gate).
.subckt loop vdd mode strobe amp gate
xbias  vdd 0 mode ib_mult ib_cmfb ib_gm ib_trim vcm_rx vcm_tpl vcm_ref vpre dhp_bias
xtrim  ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

erx_p  rx_p   0      vcm_rx  0 1
erx_n  rx_n   0      vcm_rx  0 1
etpl_p tpls_p 0      vcm_tpl 0 1
etpl_n tpls_n 0      vcm_tpl 0 1
vtpl_p tpl_p  tpls_p dc 0.05
vtpl_n tpl_n  tpls_n dc -0.05

xmult  vdd 0 rx_p rx_n tpl_p tpl_n out_p out_n gate ib_mult nb mode dhp_mult
xcmfb  vdd 0 out_p out_n vcm_ref amp ib_cmfb mode dhp_cmfb
lbreak amp  gate 1e9
cbreak gate inj  1
vinj   inj  0    dc 0 ac 1

* Gm stage in its integrate state, with its capacitors held 0.3 V down the
* droop. Its equaliser switch is open with strobe at 0 and closed at vdd.
eint   int   0   vpre 0 1
vint   int_d int dc -0.3
xgm    vdd 0 out_p out_n int_d int_d vpre 0 vdd strobe mode ib_gm dhp_gmint
.ends loop

xfr  vdd fr 0   fr_amp  fr_gate  loop
xlp  vdd lp 0   lp_amp  lp_gate  loop
xfrs vdd fr vdd frs_amp frs_gate loop
xlps vdd lp vdd lps_amp lps_gate loop

.ac dec 40 1k 10g

.control
save fr_amp fr_gate lp_amp lp_gate frs_amp frs_gate lps_amp lps_gate
run

* ----------------------------------------------------------------------------
* Unity-gain frequency and phase margin of each mode and strobe state
* ----------------------------------------------------------------------------
* A measure that fails leaves its figure out, so no stale value is printed.
* The names ending in s have the equaliser closed.
let lg_fr = -v(fr_amp) / v(fr_gate)
let db_fr = db(lg_fr)
let ph_fr = 180 + cph(lg_fr) * 180 / pi
meas ac fr_dc_gain_db find db_fr at=1e3
meas ac fr_ugf_hz when db_fr=0 fall=1
let fr_ok = 0
if length(fr_ugf_hz) > 0
  meas ac fr_pm_deg find ph_fr at=$&fr_ugf_hz
  if length(fr_pm_deg) > 0
    let fr_ok = 1
  end
end

let lg_lp = -v(lp_amp) / v(lp_gate)
let db_lp = db(lg_lp)
let ph_lp = 180 + cph(lg_lp) * 180 / pi
meas ac lp_dc_gain_db find db_lp at=1e3
meas ac lp_ugf_hz when db_lp=0 fall=1
let lp_ok = 0
if length(lp_ugf_hz) > 0
  meas ac lp_pm_deg find ph_lp at=$&lp_ugf_hz
  if length(lp_pm_deg) > 0
    let lp_ok = 1
  end
end

let lg_frs = -v(frs_amp) / v(frs_gate)
let db_frs = db(lg_frs)
let ph_frs = 180 + cph(lg_frs) * 180 / pi
meas ac frs_dc_gain_db find db_frs at=1e3
meas ac frs_ugf_hz when db_frs=0 fall=1
let frs_ok = 0
if length(frs_ugf_hz) > 0
  meas ac frs_pm_deg find ph_frs at=$&frs_ugf_hz
  if length(frs_pm_deg) > 0
    let frs_ok = 1
  end
end

let lg_lps = -v(lps_amp) / v(lps_gate)
let db_lps = db(lg_lps)
let ph_lps = 180 + cph(lg_lps) * 180 / pi
meas ac lps_dc_gain_db find db_lps at=1e3
meas ac lps_ugf_hz when db_lps=0 fall=1
let lps_ok = 0
if length(lps_ugf_hz) > 0
  meas ac lps_pm_deg find ph_lps at=$&lps_ugf_hz
  if length(lps_pm_deg) > 0
    let lps_ok = 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if fr_ok > 0
  let fr_ugf_mhz = fr_ugf_hz / 1e6
  echo "fr_ugf_mhz = $&fr_ugf_mhz"
end
if lp_ok > 0
  let lp_ugf_mhz = lp_ugf_hz / 1e6
  echo "lp_ugf_mhz = $&lp_ugf_mhz"
end
if frs_ok > 0
  let frs_ugf_mhz = frs_ugf_hz / 1e6
  echo "frs_ugf_mhz = $&frs_ugf_mhz"
end
if lps_ok > 0
  let lps_ugf_mhz = lps_ugf_hz / 1e6
  echo "lps_ugf_mhz = $&lps_ugf_mhz"
end
if fr_ok > 0 and lp_ok > 0 and frs_ok > 0 and lps_ok > 0
  let phase_margin_deg = min(min(fr_pm_deg, lp_pm_deg), min(frs_pm_deg, lps_pm_deg))
  echo "phase_margin_deg = $&phase_margin_deg"
end
rusage
.endc

.end
