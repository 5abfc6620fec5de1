Design notes
============

Each entry records a design failure met while building Twiq, its cause and the fix. Figures name the run that
showed them, and every run here is a schematic simulation.

Quadrature generator
--------------------

Divider clock pair in triode
   With the clock pair's gates on the tank common mode near vdd/2 and an nfet threshold near 0.75 V, the tails
   of the CML divide-by-2 sat in triode and both latches collapsed to a symmetric state. The clocks are now
   coupled through 150 fF MIM capacitors onto gates biased at 0.7 vdd.

Divider latches did not regenerate
   Data and latch pairs of W = 6 um had too little gain at 800 uA a latch. They were widened to W = 10 um.

CML-to-CMOS duty cycle and skew
   A mirror-load converter left its swing node near the inverter trip point and gave 78 % duty cycle. A
   symmetric OTA replacement delayed 250 to 330 ps and passed its mirror offsets through as 6 to 7 degrees rms of
   i/ib skew. The converter is now an AC-coupled preamp into a self-biased inverter (48 to 49 % duty cycle).

Slow settling of the AC-coupled buffers
   With res_xhigh_po feedback resistors the buffers needed more than 25 ns to settle from power-up. A 23 kOhm
   res_high_po settles in about 10 ns, so every quadrature measurement starts after 10 ns.

Phase step at code zero
   Alpha pairs whose tails floated at code 0 changed the load on I as soon as a code turned on, which gave a
   first step of 0.13 degree on one side and 0.57 degree on the other. Both alpha pairs now carry an equal idle
   current.

Phase per code moved with corner
   Square-ish CML edges into the zero-crossing buffers made the phase per code range from 0.21 to 0.35 degree
   over corners. A 50 fF capacitor across the vsum outputs rounds the edges and gives 0.32 to 0.42 degree a code.

