.subckt sensor vdd vss i ib q qb clk62 mode1 mode0 sense

* the chop toggles on falling edges of clk62, so every decision falls mid-state
xchop vdd vss clk62b vdd chop chopb tspc
xcontrol vdd vss clk62 ckr chop mode1 mode0 clk62b sa sab s1 s1b s2 s2b r0 r0b r1 r1b r2 r2b r3 r3b bl chopclk

xdetector vdd vss i q ib qb sa sab s1 s1b s2 s2b r0 r0b r1 r1b r2 r2b r3 r3b bl ckr rp rn avp avn xorpd

* sense is 1 when the compared interval exceeds its partner (i to q longer than 90 degrees in quadrature mode)
xcomparator vdd vss avp avn clk62 sense comp

.ends sensor
