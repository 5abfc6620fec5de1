.subckt sensor vdd vss i ib q qb clk62 mode1 mode0 sense

* the chop toggles on falling edges of clk62, so every decision falls mid-state
xchop vdd vss clk62b vdd chop chopb tspc
xcontrol vdd vss clk62 ckr chop mode1 mode0 clk62b sa sab s1 s1b s2 s2b c1b c2 c2b c3b e1 e1b e2 e2b q1 q3 q4
+ chopclk

xdetector vdd vss i q ib qb sa sab s1 s1b s2 s2b mode1 c1b c2 c2b mode0 c3b e1 e1b e2 e2b ckr x y sp sn avp avn
+ xorpd

* sense is 1 when the compared interval exceeds its partner (i to q longer than 90 degrees in quadrature mode)
xcomparator vdd vss avp avn clk62 sense comp

.ends sensor
