DRC and LVS faults met while drawing the core
=============================================

Failure
-------
The first drawings of hatba_core by hatba/layout.py were not clean. Magic's full rules and the kit's KLayout deck found implant and well edges of neighbouring devices closer than their spacing (the p+ implant spacing of 0.38 um among them), metal3 of other nets within 1.34 um of a MIM capacitor (capm.11, spacing of a MiM cap to unrelated metal3), and short metal3 stubs under the metal3 minimum area of 0.24 um2 (met3.6). LVS then found two nets joined where a metal3 riser of another net crossed the margin around a Miller capacitor's bottom plate, and the noise and loop benches lost the inner nets vxp, vxn, o1p to o2n and the feedback mid-points, because the extraction names unlabelled nets by position.

Cause
-----
Each device comes from the kit's generator with its own well and implant edges, which are legal alone but not at the pitch of a packed row. The MIM rule reaches much further than the metal3 spacing that the script's track plan assumed. Stubs that join a strap to a track only a few hundred nanometres away are shorter than the area rule allows. Nets that carry no label keep no name in the extracted netlist, whatever the schematic calls them.

Fix
---
The script draws one n-well over each run of PMOS units and one thick-oxide marker over each run of native units, so edges meet only at the ends of a run. A margin of 1.4 um around every MIM is closed to metal3 of every net but the MIM's own stub, which rises from the middle of its plate on its own slot. Every metal3 stub is at least 0.7 um long. The probed inner nets carry labels on metal in the top cell. signoff/hatba_core.toml now finds nothing in either DRC deck and matches in LVS.
