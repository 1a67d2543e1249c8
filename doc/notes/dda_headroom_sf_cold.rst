DDA headroom at the sf_cold crossing
====================================

Failure
-------
`make crossings` on the schematic gave -34.9 mV for the project's dda_headroom row at sf_cold (sf, 1.62 V, -40 C), against 50 mV or more. With outp at 0.9 V, the DDA's native sense device on that side had its drain (vcmfb) at 0.747 V and its source at 0.664 V, so it sat in triode. No corner of the specification reaches this crossing, and every row of the specification was still met on the same run.

Cause
-----
vcmfb settles one CMFB-share Vsg below vdd, because the CM loop forces each share to carry the stage-1 current less the fixed share. At the slow PMOS and fast NMOS crossing, cold, that Vsg is at its largest while the native's Vgs is at its smallest, so the native's drain falls below its source plus vdsat at the top of the swing. The DDA's own current, its diode alone and its degeneration do not move vcmfb; only the shares' current density and length do.

Fix
---
None was taken. Shares five times wider with the DDA current doubled (attempt 3b of the record DDA headroom at sf_cold in runs/) gave 77.6 mV there and kept every row, but at 1,600 um of extra PMOS gate, which the drawn core has no room for, half the vcmfb pole, 1.5 dB of DC gain and 4.3 degrees of common-mode phase margin at the corners that bind. The miss stays listed in signoff/pending with its figure; the triode sense device costs about 4 mV of common-mode error at a 0.9 V output at that crossing.
