The model's divider without Cf
==============================

Failure
-------
On the first damped stage, `make signoff` on revision 5321a3d failed the model_settling row at ff_cold (17.9% against 15%), and the model missed the transistors' settling by 15.1 to 17.9% at four of the five corners. Its fit of A(s) missed the extracted closed loop by 16 to 23% of the DC gain even with the resonant pole pair.

Cause
-----
The model's divider at the OTA's inputs had only a pole, from the pair's gate capacitance against the resistors. Cf across each feedback resistor adds a zero at 1 / (2 pi Rf Cf), which the divider could not show, so the fit of A(s) bent its own poles and zero to make up the lead that Cf gives near the crossover.

Fix
---
The model's Feedback carries Cf's zero beside the vx pole, beta(s) = beta0 (1 + s/zf) / (1 + s/pf), with the source's share seeing the pole alone, and the transient leads vx by Cf's share of the output's slope. The model bench fits the pole and the zero to vx over the output in its own loop run before it fits A(s). The misfit fell to 7 to 17%, A(s) went back to two poles and a zero at tt and ss_hot, and the row was met at every corner (1.3 to 12.9% on revision 546f404, runs/model.md of that revision).
