Start-up common-mode error from an unbalanced fixed share
=========================================================

Failure
-------
In attempt 2 (f1 and h1 in runs/im3.md) the start-up bench gave a common-mode error of 19 mV at ss_cold on the schematic, against the row's 20 mV, and the worst dc_gain fell to 62.95 dB, under the 63 dB that the linearity work must keep.

Cause
-----
The stage-1 load is a fixed share (gate on vbp) beside the CMFB share (gate on vcmfb). The CM loop sets vcmfb so that the CMFB share carries what the pair draws less the fixed share. The CMFB share is twice the DDA diode's width, so the DDA is balanced only where the share carries twice the diode's current. With the pair at twice the current the fixed share, still the old size, left the CMFB shares a current other than twice the diode's, so the DDA settled off balance, which offsets the output common mode. The short fixed share also lowered the stage-1 output resistance.

Fix
---
The fixed share is L 2 and W 72 (about 35 uA per side), its width chosen so that at balance each CMFB share carries close to twice the DDA diode's current that the ratio of their widths asks for (150 uA against 80 uA). The start-up error at ss_cold fell to 7.8 mV on the schematic (k1) and is 14.7 mV extracted, with the worst dc_gain at 63.8 dB.
