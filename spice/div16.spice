.subckt div16 vdd vss ck rstb fb
x1 vdd vss ck rstb d2 d2b tspc
x2 vdd vss d2 rstb d4 d4b tspc
x3 vdd vss d4 rstb d8 d8b tspc
x4 vdd vss d8 rstb fb fbb tspc
.ends div16
