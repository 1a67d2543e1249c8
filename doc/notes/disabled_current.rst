Supply current while disabled
=============================

Failure
-------
With en low the first cut still drew 130 to 490 uA from vdd and drove its outputs to 1.12 to 1.57 V, seen in a transient with en tied low at tt, ss_cold and ff_hot. The bias lines were off, but o2 floated up to vdd through the drivers' leakage, so the followers stayed on with their sinks off, and up to 0.25 mA per side flowed from vdd through the followers and back through the feedback resistors into the mixer.

Cause
-----
en low turned off every current source but left the nodes that those sources held without a level. A follower's gate is a high-impedance node, and a driver that is off still leaks more than its sink, which is off too.

Fix
---
The gain stage now holds itself off: a minimum pfet_01v8 from vdd to each o1 (gate en) turns the driver fully off, and a minimum nfet_01v8 from each o2 to vss (gate enb, the bias block's inverted enable, now a port of hatba_bias) holds the follower gates at 0 V. Each adds under 1 fF to its node, so the differential phase margin at ff_cold moved by 0.01 deg. The bench benches/disabled.sp measures the current into the IP's own vdd pin with en low, the bench's reference mirror outside it, and prints both outputs' level; the project's row disabled_current holds it to 1.2 uA at every corner, 25% over the devices' leakage of 0.96 uA at ff_hot. On the schematic the outputs sit at the mixer's 0.9 V common mode through the feedback resistors while disabled.
