* cells for the supply split
.subckt dhp_mult vdd vss out_p out_n vgl ib_mult
xml1 out_p vgl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xmt vs ibq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
+ m=16
xrf ib_mult ibq vdd sky130_fd_pr__res_high_po w=0.35 l=200
c12 out_n vdd 0.4f
c13 out_n vss 0.9f
xm9 out_p z1 vt vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
.ends
.subckt dhp_cmfb vdd vss out_p out_n vgl
xcc vdd vgl sky130_fd_pr__cap_mim_m3_1 w=13 l=13
c1 vdd vgl 0.2f
.ends
.subckt dhp_bias vdd vss ng
xm3a ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
.ends
.subckt dhp_latch vdd vss out_p
xsl out_p hs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
.ends
.subckt chain vdd mode
xtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xbias vdd 0 ng dhp_bias
.ends
