Probe names in the whole IP's extraction
========================================

Failure
-------
Once hatba had its own layout, the noise bench at tt failed on the whole IP's extraction: its resistor finder found a feedback resistor between outn and a net named net_101_165_134_675 (``signoff sim signoff/hatba.toml noise --corner tt``).

Cause
-----
The whole IP is extracted flat, and the core's inner nets come out as xcore_vxp and the like. The mid nodes of the feedback strings, xfb_fbp and xfb_fbn, are labelled only inside hatba_core, and in the flat extraction of hatba they lost their names, while the other probed nets kept theirs.

Fix
---
The layout script repeats every probe label of the core at the top level of hatba as xcore_NAME, on the same metal, and the finder strips the xcore\_ prefix when it reads a flat hatba. The noise bench then gives 12.07 nV/rtHz at tt, as on the core's extraction.
