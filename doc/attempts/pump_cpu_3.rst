Pump CPU attempt 3: KLU withdrawn from the offset and preset decks
===================================================================

KLU was adopted in every pump deck by attempt 1. After C2 of the loop filter was cut from 0.53 to 0.22 pF the
bench stopped at two corner crossings, although it still ran at tt, ss and ff. Both stops came from
KLU, and the same decks run to the end with the sparse solver. Every deck was rerun by hand with the start-up
file that ``signoff`` writes, because ngspice's default compatibility mode let both decks pass.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Deck
     - Stop with KLU
     - Sparse solver
   * - ff, 1.71 V, 125 C
     - offset gain, fb 0.5 ns early
     - "timestep too small" on vhold at the last time point (45 ns)
     - all three runs to the end
   * - ss, 1.8 V, 27 C, low R and C
     - preset
     - "out of range for cosh" in a varactor at the first step (5 ps)
     - runs to the end

Neither stop follows a physical cause. The offset run passed with KLU when it ran for six cycles (53 ns) and
stopped again with the stop time moved by one step (45.01 ns). The preset run passed with KLU when the old C2
was put back, and also when R1 alone was made a sixth shorter, so the filter change only moved the first step onto
a failing Newton path.
The preset deck had already shown the same overflow with KLU when the divider was removed (attempt 1).

Adopted
-------

The offset and preset decks use the sparse solver again, and the ripple decks keep KLU. Against the last KLU runs
(before the filter change) the offset runs moved by -5 to +9 s a corner and the preset run by -3 to +19 s, while
two whole KLU runs at ff took 205 and 275 s. The whole bench took 252 s at tt, 196 s at ss and 278 s at ff with the sparse decks.

.. list-table::
   :header-rows: 1

   * - Run (``signoff sim``, schematic)
     - Offset runs, KLU
     - Offset runs, sparse
     - Preset, KLU
     - Preset, sparse
   * - tt
     - 43.1 s
     - 51.6 s
     - 111.2 s
     - 108.5 s
   * - ss
     - 35.9 s
     - 37.4 s
     - 67.4 s
     - 83.4 s
   * - ff
     - 51.5 s
     - 46.2 s
     - 120.9 s
     - 140.0 s

The offset figures agree with the KLU runs within the search tolerance: the static offset is 29.77 ps at tt, 28.99 ps at
ss and 26.70 ps at ff as before, and icp_ua agrees within 0.01 %.
