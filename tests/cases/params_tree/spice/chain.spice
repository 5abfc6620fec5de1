.subckt chain vdd vss in out bias
xfirst vdd vss in middle inverter
xsecond vdd vss middle out bias follower
.ends
