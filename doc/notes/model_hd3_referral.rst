The model's HD3 above the dominant pole
=======================================

Failure
-------
The model's HD3 at 5 MHz was 6 to 19 dB better than the extracted core's: -75.4 against -56.0 dBc at ss_cold and -76.6 against -58.6 dBc at ss_hot, and up to 19 dB better with lp high (runs/model.md on revision 21271d9, model against extracted). Its IM3 near 19 MHz was 3.5 to 6 dB worse than the transistors'.

Cause
-----
The model took the output stages' static curve (the o1 that an output needs) as a leak of the dominant pole, and its closed form referred the stages' HD3 through A(15 MHz)/A0, as if the OTA's gain hid the stages' bend above p1. Above the dominant pole the Miller capacitor holds o1 against o1's own capacitance C1 instead, so the extra gate voltage that the drivers need near the output peak moves o2 directly, by (1 + C1/Cc) times as much, and only the loop's 1 + T at 15 MHz reduces it. The mechanism bench (``make hd3-mechanism`` on revision 4601bab, runs/hd3_mechanism.md) found the drivers to be the whole of HD3 at ss_cold and ss_hot with lp low (-87.4 dBc with them linear, -55.7 dBc as drawn at ss_cold, schematic), their drain side and not their gate side, and the followers with lp high, whose error the model's o1 curve had divided by the second stage's gain. The IM3 was pessimistic because the model's pair was a bare tanh with the slew rate's limit, whose cubic is about twice the degenerated pair's.

Fix
---
The model carries an output error e(y) = ((1 + C1/Cc) c3 - d3) y^3 / (d1 - (1 + C1/Cc) c1), with c1 and c3 from the o1 curve, d1 and d3 from the o2 curve (both Chebyshev-weighted fits of the static sweep at the full-scale swing) and C1 and Cc from an admittance run of the extracted core with o2 held. The pair follows v = vL ((1 - rho) atanh(i/IT) + rho i/IT), held to the cubic of a DC sweep of the input-pair block. Against the model bench's own runs of the extracted core, the model's HD3 then agreed within 1.6 dB at every corner in both modes, and its IM3 within 1.6 dB with lp low (``make model`` on revision 4601bab, model against extracted, runs/model.md).
