Slow escape from the 0 V state
==============================

With the plan's fixed load share of 40 uA per side, the startup bench at ss_cold (``signoff sim signoff/hatba.toml startup --corner ss_cold``) gave 1886 ns for the case with both outputs starting at 0 V and 1828 ns for the case where the mixer's common mode arrives after enable, against the 1000 ns row. Both outputs sat near 0.04 V for about 1.8 us before they rose.

Cause
-----

With both outputs at 0 V the OTA inputs sit near 0.6 V, the tail is in triode, and the pair draws about 35 uA per side at ss_cold, not the 65 uA of the plan. The DDA turns the CMFB share off, but the 37 uA fixed share still exceeded the pair current, so o1 rose, the driver stayed off and the outputs held near 0 V until leakage and slow charge tipped the balance.

Fix
---

The fixed share is 20 uA per side and the CMFB share 80 uA. The same cases now settle in 64 and 136 ns at ss_cold, and the whole startup row lay between 311 and 371 ns over the corners in the schematic sign-off run of revision 75e3e59. `make signoff` on revision cb7b52b, on the extracted core, gives 384 to 547 ns. The startup bench also fails any case whose outputs end more than 20 mV from vocm, so a latched state can no longer pass as settled.
