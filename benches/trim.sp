dhowpulse trim: flip amplitude before and after a one-code trim, both modes

.include $ROOT/build/stim/trim.inc
.include $ROOT/benches/trim_search.spice
.include $ROOT/cells/dhp_core.spice
.include $ROOT/cells/dhp_channel.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sequencer and search controller in d_cosim
* ----------------------------------------------------------------------------
* The controller prints raw_flip_mv, the one code of both modes, and flip_mv
* in each mode at that code. A search that ends at the edge of its range
* prints "NAME: out of range" and no figure.
.model trim_search_ctl d_cosim simulation="$ROOT/build/cosim/dhp_trim_search_cosim.so"
+ delay=10p
xsearch clk rst_n dec rst_int integ strobe_seq mode_seq amp t4 t3 t2 t1 t0 done trim_search

* ----------------------------------------------------------------------------
* Offset loop held at its own correction
* ----------------------------------------------------------------------------
* A part is trimmed with its offset loop settled, which takes longer than
* this run. The operating points in .control therefore hold strobe high in
* each mode (vfind), which closes the loop, and each hold is then set to
* the correction found, relative to hold_ref, through 10 Mohm. The loop's
* sense nodes are tied to the outputs through 100 Mohm.
vfind    find    0 dc 0
vfind_fr find_fr 0 dc 0
bstrobe  strobe  0 v = v(find) > 0.5 ? {vdd} : v(strobe_seq)
bmode    mode_q  0 v = v(find) > 0.5 ? {vdd}*v(find_fr) : v(mode_seq)
vcorr_fr corr_fr 0 dc 0
vcorr_lp corr_lp 0 dc 0
bset_fr  set_fr  0 v = v(xdut.xcore.hold_ref) + v(corr_fr)
bset_lp  set_lp  0 v = v(xdut.xcore.hold_ref) + v(corr_lp)
rset_fr  set_fr  xdut.xcore.hold_fr 10meg
rset_lp  set_lp  xdut.xcore.hold_lp 10meg
rsense_p xdut.out_p xdut.xcore.xoffset.sense_p 100meg
rsense_n xdut.out_n xdut.xcore.xoffset.sense_n 100meg

* ----------------------------------------------------------------------------
* Template and received pulse through 50 ohm
* ----------------------------------------------------------------------------
rtpl_p tpl_src_p tpl_p 50
rtpl_n tpl_src_n tpl_n 50
rrx_p  rx_src_p  rx_p  50
rrx_n  rx_src_n  rx_n  50

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xdut vdd 0 rx_p rx_n tpl_p tpl_n rst_int integ strobe mode_q t4 t3 t2 t1 t0 dec
+ dhp_channel

* A 50 ps step limit: the levels at the strobe agree with a 10 ps limit to
* 0.05 mV, in a third of the time.
.tran 50p {tstop} 0 50p

.control
save v(dec) v(done) v(xdut.xcore.hold_fr) v(xdut.xcore.hold_lp) v(xdut.xcore.hold_ref)

* Loop correction of each mode, template at zero
alter vfind dc=1
alter vfind_fr dc=1
op
let corr_fr = v(xdut.xcore.hold_fr) - v(xdut.xcore.hold_ref)
alter vfind_fr dc=0
op
let corr_lp = v(xdut.xcore.hold_lp) - v(xdut.xcore.hold_ref)
alter vfind dc=0
alter vcorr_fr dc=$&corr_fr
alter vcorr_lp dc=$&corr_lp
let corr_fr_mv = corr_fr * 1e3
let corr_lp_mv = corr_lp * 1e3
echo "hold_fr_mv = $&corr_fr_mv"
echo "hold_lp_mv = $&corr_lp_mv"

* The run ends once the controller has printed its last figure, which is
* early where the low-power search keeps the full-rate code.
stop when v(done) > 0.5
run
rusage
.endc

.end
