Comparator attempt 2: shorter fold mirrors
==========================================

Below about 0.6 V common mode only the PMOS pair works, and its current reaches the loads through the fold
mirrors. This path is the slowest in the preamp, so shorter mirrors were tried on the resized cell (PMOS pair
120/1 um, NMOS pair 30/2 um, second stage 8/1 um) in schematic block decks at tt, ss and ff. Neither version was
committed.

Design
------

The four fold mirror devices were 1/4 um in the first version and 2/4 um in the second, against 2/8 um in both the
earlier and the committed cell. The block decks are those of attempt 1.

Results
-------

Offset sigma in mV at 0.4 and 0.5 V common mode, preamp at the operating point, 20 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Mirrors
     - tt
     - ss
     - ff
   * - 2/8 um
     - 0.84, 0.68
     - 0.74, 0.60
     - 0.83, 0.77
   * - 1/4 um
     - 1.11, 0.91
     - 0.99, 0.79
     - 1.05, 0.98
   * - 2/4 um
     - 1.08, 0.88
     - 0.96, 0.77
     - 1.02, 0.95

At 0.5 V common mode and ff, the second-stage difference reached half its final value 11.3 ns after a 2 mV step
with 1/4 um mirrors, against 15.5 ns with 2/8 um mirrors and 11.8 ns for the earlier cell. With the input
changing sign every clock period (plus and minus 0.5 mV), 9 of 10 decisions still followed the previous input at ss
and ff, as for the earlier cell at ff.

Why it misses
-------------

The mirrors' own mismatch is small against the pair's only while their overdrive is high. At 1/4 um and 5 uA the
overdrive is the same as at 2/8 um, but the area is a quarter, and the offset sigma at 0.4 V rose above 1 mV at
tt and ff. The lag at low common mode falls by only a quarter, because the drain capacitance of the 120 um PMOS
pair on the fold nodes remains.
