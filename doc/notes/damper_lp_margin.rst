The o2 damper and the low-power mode
====================================

Failure
-------
An RC damper on o2 sized for the ring at ss_cold (1k and 1 pF on each side, or its differential form of 2k and 0.5 pF) lifted the full mode's gain margin to 11.9 dB at ss_cold and 12.4 dB at ff_hot, but took 6 deg of phase margin at ff_hot, and with lp high the closed loop at ff_hot peaked by 0.58 dB above its level at 1 kHz against the 0.5 dB of the closed_loop_rise row. A larger Cc bought the phase back but took IM3 at ss_hot to -43.4 dBc against the -45 dBc row. Extracted figures from the lever survey in runs/resonance.md.

Cause
-----
The damper's capacitor loads o2 near the crossover, which lowers the o2 pole. With lp high every current halves, the o2 pole and the follower's pole fall toward the damper's corner, and the zero that Rz sets moves up because Rz is nearer 1/gm2, so the mode has less phase to spend.

Fix
---
Cf across each Rf cancels the divider pole at vx and lends phase at the crossover in both modes without moving it, so IM3 stays where it was. With Cf of 0.5 pF the damper could be lighter (2 x 2k and 0.25 pF across o2, 0.5 pF and 2k to a virtual ground on each side), and every row was met in both modes, if thinly. The second attempt lowered Rz to about 610 Ohm and raised Cf to 0.8 pF with the same damper, which left 10.6 dB of gain margin at ss_cold and 0.39 dB of peaking with lp high at ff_hot (runs/resonance.md).
