Common-mode margin with a halved DDA degeneration
=================================================

Failure
-------
With the CMFB shares and the DDA doubled for twice the pair current, the DDA's degeneration resistor was halved (l 60 to 30 um) to keep its gain per unit current. The common-mode phase margin then fell to 55 deg in attempt 1 and to 46.5 deg at ff_hot in attempt 2 (e4c, e5b, with Cc cut to 2.1 pF a side), on the schematic with the loop bench; the row allows 45 deg and the linearity work keeps 60.

Cause
-----
The common-mode loop's gain is the DDA's transconductance times the shares' mirror ratio. Doubling the DDA's current and halving its degeneration together doubled its gm, while doubling the shares kept their ratio, so the common-mode crossover rose about twice, into the poles at vcmfb and o1, which the smaller Cc had also moved.

Fix
---
The DDA's degeneration stays at l 60 um (f1 in runs/im3.md), so its gm is set by the resistor and does not follow its current. The kept design gives a common-mode margin of 60.0 deg at ff_hot extracted.
