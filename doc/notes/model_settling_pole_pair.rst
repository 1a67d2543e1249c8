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
The model's A(s) may carry a resonant pole pair, 1 / (1 + s/(w0 Q) + s^2/w0^2), after the zero, with two more states in the transient; the loop is fitted to five crossovers, past the pair, which a fit to three sees only begin. On the same sign-off run's records the refit gives 6.0, 1.7, 9.7, 3.3 and 11.8% over tt, ss_cold, ss_hot, ff_cold and ff_hot, with the pair at 170 to 300 MHz and Q 1.3 to 1.8. Where LSODA fails on the pair, the transient is integrated again with Radau.

The pair is kept only where it is needed, by one rule (PAIR_TOLERANCE in hatba/model_bench.py): the model bench fits both forms up to five crossovers and keeps the specification's two poles and a zero unless that form misses the extracted closed loop from the mixer by more than 10% of its DC gain somewhere up to the span (0.8 dB or 5.7 deg where the response is flat) and the form with the pair fits it closer. It prints the form kept as pole_pair, with the misfits of both forms. On the extracted core of 41c3eb4 the two-pole form misses by 21.6, 26.2 and 47.9% at ff_hot, ff_cold and ss_cold, against 9.7, 11.4 and 11.8% with the pair, so the pair is kept at all three (``signoff sim signoff/hatba.toml model --corner CORNER`` on revision 92588e4, model against extracted).

The fit is still sensitive to its span: spans of 3, 4 and 6 crossovers on the same records give worst errors of 29.5, 22.6 and 24.8%, each at a different corner. The bench therefore gives the error at fits up to 3, 4, 5 and 6 crossovers (settle_error_span3_pct to settle_error_span6_pct), each in the form chosen at five against the same transistor step, and runs/model.md tables them at every corner with the form, so that no row rests on one chosen span; the model_settling row holds the error at five. The circuit's own resonance was not traced to a device; a damped pole pair would make the step monotonic and the fit less sensitive.
