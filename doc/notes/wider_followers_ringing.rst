Wider followers and the loop's resonance
========================================

Failure
-------
Widening the followers from W 1000 to W 1400 to lift the driver out of triode at the 0.9 V peak at fs_cold gave HD3 there of -51.3 dBc on the schematic, but on the extracted core (``signoff run signoff/hatba.toml`` on revision ade7af3) the step at ff_cold and ff_hot settled in 17.0 and 22.9 ns against 13.8 and 17.1 ns before, and the model_settling row failed at both corners (23.6% and 23.0%).

Cause
-----
The followers' larger capacitance on o2 lowers the resonant pole pair that the extracted loop shows above the crossover, so the step rings longer, and the model's fit of that pair misses the slower tail.

Fix
---
The change was reverted; the followers stay at W 1000 and HD3 at fs_cold stays listed in signoff/pending (runs/hd3_fs_cold.md).
