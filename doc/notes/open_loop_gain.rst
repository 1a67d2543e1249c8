Open-loop gain of the first cut
===============================

With the plan's stage-2 driver (pfet_01v8_lvt, L 0.35 um) the loop bench at tt gave T of 44.3 dB at 1 kHz, an open-loop gain of about 53 dB, against the 60 dB row. During this sizing run the bias lines and the CMFB amplifier were behavioural stand-ins kept outside the project, because their blocks were still being designed.

Cause
-----

The operating point showed the driver with gm/gds near 11, so the second stage gave a gain of 10 instead of the 45 the plan budgeted. The short pfet_01v8_lvt loses its output resistance to drain-induced barrier lowering, and a 0.5 um driver in weak inversion still reached only about 20.

Fix
---

The driver length is 1 um (gm/gds near 45) and the pair length 1 um (gm/gds near 100). The larger driver gate sits on o1, so the second pole falls to about 200 MHz, which still left 74.5 degrees of phase margin at ff_hot on the schematic. The ac bench gave 65.2 to 68.1 dB over the corners in the schematic sign-off run of revision b3e17f0, and gives 65.9 to 68.4 dB in `make signoff` on revision cb7b52b (the DC gain row reads the schematic).
