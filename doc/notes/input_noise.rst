Input noise at ss_hot
=====================

Failure
-------
The stretch row, 15 nV/rtHz or less at 1 MHz, gave 15.45 nV/rtHz at ss_hot on the schematic with an 80 um input pair.

Cause
-----
The six feedback resistors alone give 8.55 nV/rtHz at ss_hot and are fixed by the gain and the 1 kOhm input, which left 12.9 nV/rtHz to the OTA: the pair's channel noise against its gm, about 1.6 times the long-channel estimate in the kit's models, with the loads' noise divided by the same gm.

Fix
---
The pair is 160 um wide in 20 fingers at the same current (gm/ID 22.3 at ss_cold against 19.5), three attempts in the record Input noise at ss_hot in runs/. The wider pair raised the loop's crossover and cost 7.7 degrees of differential phase margin at ff_cold, so each Miller capacitor unit was lengthened from 20.3 to 22.7 um (2.47 to 2.77 pF a side), which brought the margin back to 74.2 degrees on the schematic. No current and no power changed. On the extracted core the row lies between 9.67 and 14.21 nV/rtHz in `make signoff` on revision cb7b52b, the largest at ss_hot.
