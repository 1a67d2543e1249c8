A run file named all.spice
==========================

Failure
-------
A DC sweep of the input-pair block, from a deck that included the header and the netlist of a finished run of the HD3 mechanism bench, gave a differential current that rose in a straight line to 1.35 mA at 0.6 V across a pair whose tail carries 385 uA, and ngspice warned that every leaf subcircuit was defined twice.

Cause
-----
The kit's corner file (corners/ss.spice and its kin) includes all.spice by a relative path, and ngspice looks for it in the folder of the file that signoff's header sits in, which is the run folder, before the kit's own folder. The bench had written the netlist of its all-linear case as all.spice there, so a deck that included that header afterwards loaded the linear leaves first, and the kit's corner models not at all. Within the bench only the all-linear case itself, the last one, read the file, and it needs none of the kit's transistor models.

Fix
---
Every file that the mechanism bench writes for a case takes the prefix ideal_, so no run file shares a name with a file that the kit includes by a relative path. The same sweep, made by hand outside the project on the schematic at ss_cold, then gave 385 uA at most and a transconductance of 2.24 mS, and the model bench's own pair sweep runs in a folder that holds no such file.
