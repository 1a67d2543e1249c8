Common-mode loop margin with long load shares
=============================================

With 2 um CMFB load shares, the loop bench gave a common-mode phase margin of 41.4 degrees at ff_cold and 44.4 degrees at tt on the schematic, against the 45 degree row. During this sizing run the bias lines and the CMFB amplifier were behavioural stand-ins kept outside the project, because their blocks were still being designed.

Cause
-----

Two long shares hang on vcmfb, about 1.1 pF of gate, and the DDA's diode drives them with about 0.4 mS. The pole at vcmfb fell to about 25 MHz, close to the common-mode crossover near 20 MHz.

Fix
---

The CMFB shares are 1 um long and wide (80 um each), which puts the vcmfb pole at 70 to 115 MHz (DDA sweep results), and the DDA's degeneration keeps the common-mode crossover at 10 to 18 MHz. The schematic sign-off run of revision 75e3e59 gave 69.4 to 84.5 degrees, and `make signoff` on revision cb7b52b, on the extracted core, gives 71.1 to 85.2 degrees. The fixed share may stay short as well, because vbp is a static line.
