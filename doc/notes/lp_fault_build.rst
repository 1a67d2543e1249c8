The first planted fault of the low-power mode
=============================================

Failure
-------
The first patch for the mode's fault tied the gate of the lp switch to vdd. Its build failed in signoff's fault check (``layout: error: port lp has no metal to carry its label``), which counts as no catch.

Cause
-----
With no device on lp, the net has no metal in the core, so the layout script cannot place its pin.

Fix
---
The fault now wires the second ibias diode's drain straight to the ibias node, past its switches, which keeps the lp switch and its pin. The diode then halves every current in the full mode too, and the modes bench gives a power ratio of 100% at tt in a copy of the project, against the lp_power_ratio row's 55%.
