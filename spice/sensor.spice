.subckt sensor vdd vss i ib q qb clk62 sense

* the chop clock toggles on falling edges of clk62, so every decision falls mid-state
xclock_n clk62b clk62 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xclock_p clk62b clk62 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xchop vdd vss clk62b vdd chop chopb tspc

xdetector vdd vss i ib q qb chop avp avn xorpd

* sense is 1 when the i to q spacing exceeds 90 degrees
xcomparator vdd vss avp avn clk62 sense comp

.ends sensor
