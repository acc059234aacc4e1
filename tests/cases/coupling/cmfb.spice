* dhp_cmfb, extracted by Magic
.subckt dhp_cmfb vdd vss out_p out_n vcm_ref vgl ib_cmfb
Cw0 out_p vss 5e-16
Cw1 out_n vss 7e-16
Cw2 z1 vdd 9e-15
.ends dhp_cmfb
