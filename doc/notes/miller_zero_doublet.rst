Miller zero and slow settling
=============================

Raising Rz from 600 Ohm to 1 kOhm lifted the differential phase margin by about 8 degrees at every corner, but the settle bench at ss_hot went from 41 ns to 49.4 ns on the schematic. During this sizing run the bias lines and the CMFB amplifier were behavioural stand-ins kept outside the project, because their blocks were still being designed.

Cause
-----

With Rz well above 1/gm2 the left-half-plane zero falls to about 110 MHz, close to the pole that Rz makes with the o1 capacitance. The pair is a doublet that the loop does not cancel exactly, and it leaves a slow tail in the last 0.1% of the step.

Fix
---

Rz is 770 Ohm (about 2.3/gm2), with the zero near 150 MHz. The differential margin was 74.5 to 90.7 degrees and the 0.8 V step settled in 26 to 46 ns in the schematic sign-off run of revision b3e17f0 (68.0 to 84.7 degrees and 22.6 to 44.2 ns in `make signoff` on revision cb7b52b, on the extracted core), and the run Settling against the Miller capacitor shows the settling time moving smoothly with Cc.
