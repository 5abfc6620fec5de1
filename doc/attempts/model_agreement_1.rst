Model agreement attempt 1: transistor run started from the preset tap value
===========================================================================

The ten-cycle transistor run started with vctrl set by ``.ic`` where the fitted oscillator equation puts the
transistor oscillator on 4.0 GHz, and the settling run and the model's step run started the same 200 ps step
from the tap in the band the search picks.

Result
------

``step_error_pct`` read 37.1 % at tt and 44.3 % at ss (``loop`` bench, schematic and model, first run of the
split bench). The preset switch pulls vctrl toward the tap within a few nanoseconds, so the transistor run did
not start where its ``.ic`` put it, and the ten-cycle comparison carried a frequency offset.
