Model agreement attempt 3: a second preset run with a measured gain
===================================================================

A second short preset run of the whole IP at a vctrl 20 mV away was meant to give the transistor oscillator's
own gain inside the IP, so that the start could be corrected to put it on frequency.

Result
------

vctrl did not stay near its start while the preset held it, so the measured gain read 25 MHz/V against about
180 MHz/V, and the correction was meaningless. The change was withdrawn and the bench keeps attempt 2. What is
left to try is a static phase offset term in the model's detector, fitted from the detector's up and down
pulse widths, and an oscillator settling term fitted inside the IP.
