The second state of linear devices
==================================

Failure
-------
In the first runs of the HD3 mechanism bench at ss_cold (schematic, on the uncommitted first form of the bench) the cases with the followers or their sinks made linear gave a fundamental of 6 and 38 mV in place of 0.4 V, with HD3 of -8 and -37 dBc.

Cause
-----
A linear device never cuts off, so the edited core has a second operating point with both outputs below vss (-0.18 and -0.46 V), where the linear follower sources current that no transistor could. The solver found that state from its own start.

Fix
---
Each edited circuit starts from the operating point of the unedited leaves, given as a .nodeset of every node. Every case then has the drawn circuit's output level within 0.3% (``make hd3-mechanism`` on revision 4601bab, schematic, runs/hd3_mechanism.md).
