Spacing attempt 1: a single-ended buffer for each clock
=======================================================

Each of I, Ib, Q and Qb had its own single-ended CML-to-CMOS converter, an AC-coupled preamp into a self-biased
inverter and a driver, and the divider feed and its dummy had two more. The trim moves I to Q and Ib to Qb
together, so it can't correct skew between I and Ib or between Q and Qb.

Result
------

Spacing after trim read 1.00 to 2.16 degrees over the five mismatch samples at tt (quadrature bench of the first
loop, schematic), so two samples missed the 1.5 degree row. Schematic block runs of the converters over 12 seeds gave 1.6 to 1.9 degrees rms of I/Ib skew, which alone
exceeds the 0.4 degree share of the spacing budget.
