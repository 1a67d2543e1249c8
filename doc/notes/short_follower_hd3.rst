Shorter followers and HD3
=========================

Failure
-------
Shortening the followers from L 0.5 to take Cgs off o2 damped the ring near 200 MHz as expected (gain margin at ss_cold 8.6, 10.0, 10.6 and 10.9 dB at L 0.35, 0.25, 0.18 and 0.15 against 7.9 dB), but HD3 at ss_cold went from -54.3 dBc to -53.6, -44.9 and -42.0 dBc at L 0.35, 0.25 and 0.18, and at fs_cold from -49.0 to -48.0 dBc at L 0.35 with the chosen damper. These are extracted figures from `signoff sim` on drawn copies of the core, recorded in runs/resonance.md.

Cause
-----
Not traced to one device. The lower threshold of the shorter device should have given the driver more room at the 0.9 V peak, so the loss comes from the short follower itself, most likely its drain-induced barrier lowering with vdd on its drain and a swinging source.

Fix
---
The followers stay at L 0.5. The ring is damped by an RC damper across o2 and by Cf across each Rf, and the followers were widened to W 1200 instead, which lowers their Vgs at the same length.
