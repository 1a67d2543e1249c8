Model settling against the transistors, with the degenerated pair
=================================================================

Failure
-------
On the design with the degenerated pair, the faster loop and the supply switch, the sign-off run gave the model_settling row 13.2% at tt, 15.0% at ss_cold, 17.1% at ss_hot, 19.0% at ff_cold and 3.8% at ff_hot (model against extracted, ``signoff run signoff/hatba.toml``), against 15% or less. At ff_cold the model settled in 11.2 ns and the transistors in 13.9 ns.

Cause
-----
The transistors' step no longer approaches its final value monotonically: at ff_cold it comes within 0.23% at 9 ns after the edge, falls back to 0.88% at 11 ns and enters the 0.1% band at 14 ns. A step of a tenth of the size shows the same dip, so it is linear, not slewing. The extracted in-loop A (drv over vx) shows why: above about 150 MHz its magnitude rises again (1.3 at 180 MHz, 3.9 at 400 MHz at ff_cold) while its phase runs through -180 deg, a resonant pole pair that the closed loop from the mixer shows as a bump near 150 MHz. The model's A(s), two poles and one zero fitted to three crossovers, could not hold it, and its phase margin came out 2.6 to 4.4 deg below the transistors'. The faster loop (Cc 2.32 pF) brings the crossover closer to the pair than before, and the 0.1% band now sees it.

Fix
---
The model's A(s) gains a resonant pole pair, 1 / (1 + s/(w0 Q) + s^2/w0^2), after the zero, with two more states in the transient; the loop is fitted to five crossovers, past the pair, which a fit to three sees only begin. On the same sign-off run's records the refit gives 6.0, 1.7, 9.7, 3.3 and 11.8% over tt, ss_cold, ss_hot, ff_cold and ff_hot, with the pair at 170 to 300 MHz and Q 1.3 to 1.8. Where LSODA fails on the pair, the transient is integrated again with Radau.

The fit is still sensitive to its span: spans of 3, 4 and 6 crossovers on the same records give worst errors of 29.5, 22.6 and 24.8%, each at a different corner, so the model_settling row at every corner in CI is what watches it. The circuit's own resonance was not traced to a device; a damped pole pair would make the step monotonic and the fit less sensitive.
