* ============================================================================
* hold_preset.spice   DC levels of the offset loop's hold nodes
* ============================================================================

* With strobe low only open switches touch the hold nodes, so an operating
* point leaves them at an arbitrary level. Here both levels are set through
* low-passes of 1e9 ohm and 1 F, which act in the operating point and not in
* AC, where each hold then follows hold_ref through its own capacitor as on
* the chip. With enable high, the hold of the present mode is driven until the
* output offset equals target, as an ideal loop would leave it, and the other
* hold sits at its set level above hold_ref. With enable low, both holds sit at
* their set levels. The nulled hold keeps a weak tie to its set level, so
* that the operating point converges, which leaves 1/500 of the offset. The
* comparator's sense nodes, also touched only by open switches, are set to
* the outputs.
.subckt hold_preset out_p out_n hold_fr hold_lp hold_ref sense_p sense_n mode enable target set_fr set_lp

* Errors
bdiff  diff   0 v = v(out_p) - v(out_n) - v(target)
bfre   fre    0 v = v(hold_fr) - v(hold_ref) - v(set_fr)
blpe   lpe    0 v = v(hold_lp) - v(hold_ref) - v(set_lp)
bspe   spe    0 v = v(sense_p) - v(out_p)
bsne   sne    0 v = v(sense_n) - v(out_n)

* DC only
rdiff  diff   diffd 1e9
cdiff  diffd  0     1
rfre   fre    fred  1e9
cfre   fred   0     1
rlpe   lpe    lped  1e9
clpe   lped   0     1
rspe   spe    sped  1e9
cspe   sped   0     1
rsne   sne    sned  1e9
csne   sned   0     1

* Drives
bfr    hold_fr 0 i = (v(enable) > 0.5 && v(mode) > 0.5) ? 2e-6*v(fred) - 1e-3*v(diffd) : 1e-3*v(fred)
blp    hold_lp 0 i = (v(enable) > 0.5 && v(mode) < 0.5) ? 2e-6*v(lped) - 1e-3*v(diffd) : 1e-3*v(lped)
bsp    sense_p 0 i = 1e-3*v(sped)
bsn    sense_n 0 i = 1e-3*v(sned)
.ends hold_preset
