Driver headroom at the output peak
==================================

The first sizing followed the plan: followers of 400 um by 0.5 um at 500 uA, and a stage-2 driver of 200 um by 1 um at 290 uA. The hd3 bench on that schematic (``signoff sim signoff/hatba.toml hd3``) gave -72.7 dBc at tt but -41.4 dBc at ss_cold and -42.3 dBc at ss_hot, against the -50 dBc row. During this sizing run the bias lines and the CMFB amplifier were behavioural stand-ins kept outside the project, because their blocks were still being designed.

Cause
-----

The plan expected a follower Vgs of 0.52 V or less at ss_cold. The kit's nfet_01v8_lvt has a threshold near 0.6 V there, and the operating point gave 0.60 V at 440 uA. At the 0.9 V output peak the follower gate sat at 1.50 V, which left the driver 0.12 V of Vsd against a Vdsat of 0.18 V, so the driver left saturation at every positive peak.

Fix
---

The followers are 1000 um wide, deep in weak inversion (gm/ID 25), which brings their Vgs down to 0.57 V at ss_cold. The drivers are 400 um by 1 um at 210 uA, with a Vdsat of 0.11 V. The schematic sign-off run of revision b3e17f0 gave -56.3 dBc at ss_cold and -60.0 dBc at ss_hot, and `make signoff` on revision cb7b52b, on the extracted core, gives -57.1 dBc at ss_cold, the worst corner. The wider follower adds about 0.15 pF to the output and 0.3 pF to o2, which the phase margin absorbs.
