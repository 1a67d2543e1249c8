The model's settling with lp high
=================================

Failure
-------
The row lp_model_settling holds the model's 0.1% settling within 15% of the extracted core's with lp high. ``make model`` on revision 4601bab met it at ss_cold only (12.6%) and missed it by up to 44.9% at ff_cold, where the model settles in 29.3 ns and the extracted core in 53.3 ns.

Cause
-----
With lp high the extracted step overshoots after it slews (2.7% at tt, none with lp low) and then settles slowly, while a 1 mV step on the same core settles in 20 ns with no overshoot (extracted, a check kept outside the project, runs/lp_model_settling.md). The settle case of ``make hd3-mechanism`` on revision 4601bab (schematic, runs/hd3_mechanism.md) takes the overshoot away when only the drivers' gate side is made linear: during the edge the Miller capacitor and o2 draw about 120 uA from drivers that carry about 155 uA with lp high, so the falling driver is starved and its gate voltage departs from the linear value, which o1 gives back slowly after the edge. The model's fitted poles and its instantaneous output error hold no such memory.

Fix
---
None yet. Two more attempts, a gate error of the drivers that grows with the edge's rate and the resonant pole pair kept at every corner, left the worst corner at 33.4% and 45.5% (runs/lp_model_settling.md). The row stays in signoff/pending with its figure; meeting it would need the second stage in the model as two nodes with drivers whose current follows their gate voltage in large signal.
