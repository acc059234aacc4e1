* ============================================================================
* hold_preset.spice   DC levels of the offset loop's floating nodes
* ============================================================================

* With strobe low only open switches touch the hold and sense nodes, so an
* operating point leaves them at an arbitrary level. Each is set here through
* a low-pass of 1e9 ohm and 1 F, which acts in the operating point and not in
* AC, so in AC each hold follows hold_ref through its own capacitor as on the
* chip. With enable high (strobe high in the operating point) the present
* mode's hold is left to the loop and the other one sits at its set level
* above hold_ref. With enable low both sit at their set levels. The sense
* nodes are set to the outputs.
.subckt hold_preset out_p out_n hold_fr hold_lp hold_ref sense_p sense_n mode enable set_fr set_lp

* Errors
bfre   fre    0 v = v(hold_fr) - v(hold_ref) - v(set_fr)
blpe   lpe    0 v = v(hold_lp) - v(hold_ref) - v(set_lp)
bspe   spe    0 v = v(sense_p) - v(out_p)
bsne   sne    0 v = v(sense_n) - v(out_n)

* DC only
rfre   fre    fred  1e9
cfre   fred   0     1
rlpe   lpe    lped  1e9
clpe   lped   0     1
rspe   spe    sped  1e9
cspe   sped   0     1
rsne   sne    sned  1e9
csne   sned   0     1

* Drives
bfr    hold_fr 0 i = (v(enable) > 0.5 && v(mode) > 0.5) ? 0 : 1e-3*v(fred)
blp    hold_lp 0 i = (v(enable) > 0.5 && v(mode) < 0.5) ? 0 : 1e-3*v(lped)
bsp    sense_p 0 i = 1e-3*v(sped)
bsn    sense_n 0 i = 1e-3*v(sned)
.ends hold_preset
