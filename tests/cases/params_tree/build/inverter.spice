.subckt inverter vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends
