Input noise of split tails
==========================

Failure
-------
The first attempt at a wider linear range of the input pair (twice the pair current, two tails and one res_high_po between the pair's sources) raised the input noise at ss_hot from 14.2 to 16.4 nV/rtHz with the shortest resistor (l 2 um) and to 25.3 nV/rtHz with l 6 um, on the schematic with ``signoff sim signoff/hatba.toml noise --corner ss_hot --schematic``. The stretch noise row allows 15 nV/rtHz. IM3 at ss_hot stayed near -44.5 dBc for every length.

Cause
-----
With two tails, each tail's current noise enters one side of the pair alone, so it is differential, and at twice the current the tails' share came to about a quarter of the input noise. The resistor between the sources carries only the differential signal, so its own noise adds in full, and at a fixed Cc its loss of gm took as much loop gain as it gave linear range.

Fix
---
One tail at twice the current, with a res_high_po in each leg between a pair device's source and the shared tail node (about 125 Ohm a side, two l 1 um units in parallel). The tail's noise is then common mode and the loop rejects it. The kept design gives 14.2 nV/rtHz at ss_hot extracted (attempt 3 in runs/im3.md).
