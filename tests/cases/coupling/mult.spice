* dhp_mult, extracted by Magic
.subckt dhp_mult vdd vss rx_p rx_n tpl_p tpl_n out_p out_n vgl ib_mult nb
Rfloat0 net_1_2_3 0 1e15
X0 out_p z1 vt vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
Cw0 vdd z1 0.5f
Cw1 vdd z2 6.0e-16
Cw2 z3 vdd 3.1e-15
Cw3 vdd z4 4.0e-16
Cw4 vdd out_p 1.2e-15
Cw5 out_n vdd 1.5e-15
Cw6 vdd out_n 1e-16
Cw7 net_1_2_3 vdd 1e-15
Cw8 net_1_2_3 z4 1e-15
Cw9 vss z1 2e-15
Cw10 vss z2 2e-15
Cw11 vss z3 2e-15
Cw12 vss z4 2e-15
Cw13 vss out_p 1e-15
Cw14 vss out_n 1e-15
Cw15 vt out_p 3e-15
Cw16 vt out_n 2e-15
Cw17 vs z1 1e-15
Cw18 nb z1 1e-16
Cw19 ib_mult z2 1e-16
Cw20 vgl out_p 4e-17
Cw21 rx_p z1 1e-15
Cw22 rx_n z2 1e-15
Cw23 tpl_p z1 2e-16
Cw24 tpl_n z2 2e-16
.ends
