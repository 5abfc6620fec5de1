.subckt follower vdd vss in out bias
XM1 vdd in out vss sky130_fd_pr__nfet_01v8 L=0.5 W=4
XM2 out bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
.ends
