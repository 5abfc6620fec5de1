.subckt sensor vdd vss i ib q qb clk62 mode1 mode0 sense

* mode1 and mode0 are not read yet: the detector compares i to q in every mode

* the chop toggles on falling edges of clk62, so every decision falls mid-state
xclock vdd vss clk62 clk62b chopclk
xchop vdd vss clk62b vdd chop chopb tspc

xdetector vdd vss i ib q qb chop avp avn xorpd

* sense is 1 when the i to q spacing exceeds 90 degrees
xcomparator vdd vss avp avn clk62 sense comp

.ends sensor
