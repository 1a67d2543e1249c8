Mirror ratios set by hand while exploring
=========================================

Failure
-------
In attempt 2 (f2 in runs/im3.md) the sinks' length was raised to L 2 to lift the stage-2 output resistance, and the sinks then carried 320 uA instead of 300 uA; in another copy the tail was given twice its intended fingers and drew about 600 uA. Both showed first as a phase margin or power figure that did not fit the change.

Cause
-----
Every NMOS current source mirrors the bias block's unit device (W 5, L 1, 10 uA). A change of length breaks the ratio, as the unit's L is 1, and a count of fingers typed by hand sets the current directly.

Fix
---
Every NMOS source stays at L 1 and its comment names its count of 10 uA units (the tail 40 units is 375 uA at tt, the sinks 30 units is 300 uA); each variant's currents were read from the operating-point bench before its figures were taken.
