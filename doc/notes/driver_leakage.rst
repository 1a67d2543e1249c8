Supply current while disabled, with the wider drivers
=====================================================

Failure
-------
With the drivers widened from W 400 to W 600 for the linearity work, the disabled bench gave 1.44 uA at ff_hot on the extracted core and 1.43 uA on the schematic (``signoff sim signoff/hatba.toml disabled --corner ff_hot --schematic``), over the disabled_current row's 1.2 uA.

Cause
-----
While disabled each lvt driver has its gate pulled to vdd and its drain held at 0 V by the o2 clamp, so it carries its full subthreshold leakage at 1.98 V, 0.72 uA each at ff_hot by the operating point; the leakage grows with the drivers' width. No other device leaked more than 1 nA.

Fix
---
A standard-Vt pfet (L 0.35) now sits between vdd and both drivers' sources, on while enabled and off while disabled (gate on enb). The drivers' leakage then has a standard-Vt device in series, and the current while disabled at ff_hot is 1.3 nA on the schematic. The switch (W 480 after a first W 240, whose 23 mV drop cost 3.4 dB of HD3 at ss_cold) drops 11 mV at ss_cold and 7 mV at ff_hot with 630 uA through it; the operating-point bench lists it as a supply switch in triode with its drop, apart from the devices whose saturation it judges.
