* ============================================================================
* hold_preset.spice   DC levels of the offset loop's hold nodes
* ============================================================================

* With strobe low only open switches touch the hold nodes, so an operating
* point leaves them at an arbitrary level. Here both levels are set through
* low-passes of 1e9 ohm and 1 F, which act in the operating point and not in
* AC, where each hold then follows hold_ref through its own capacitor as on
* the chip. With null high, the hold of the present mode is driven until the
* output offset equals target, as an ideal loop would leave it, and the other
* hold sits at its set level above hold_ref. With null low, both holds sit at
* their set levels.
.subckt hold_preset out_p out_n hold_fr hold_lp hold_ref mode null target set_fr set_lp

* Errors
bdiff  diff   0 v = v(out_p) - v(out_n) - v(target)
bfre   fre    0 v = v(hold_fr) - v(hold_ref) - v(set_fr)
blpe   lpe    0 v = v(hold_lp) - v(hold_ref) - v(set_lp)

* DC only
rdiff  diff   diffd 1e9
cdiff  diffd  0     1
rfre   fre    fred  1e9
cfre   fred   0     1
rlpe   lpe    lped  1e9
clpe   lped   0     1

* Drives
bfr    hold_fr 0 i = (v(null) > 0.5 && v(mode) > 0.5) ? -1e-3*v(diffd) : 1e-3*v(fred)
blp    hold_lp 0 i = (v(null) > 0.5 && v(mode) < 0.5) ? -1e-3*v(diffd) : 1e-3*v(lped)
.ends hold_preset
