# The o2 resonance: cause, levers and the damped stage

## Cause

The cause runs were made with the resonance bench, hatba/resonance.py (`signoff sim signoff/hatba.toml resonance --corner CORNER`, and again with `--schematic`), on the drawn core of revision 41c3eb4, the design before the damper. The bench sits the core in the test surroundings with its straps closed, as the ac bench does, drives a differential AC current into o2p and o2n, and reads the o2 impedance of one side. It fits Z(s) = R (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) over a factor of three either side of the impedance peak. A 0 V source in each follower's gate reads the follower's input admittance with its real load (1 pF, the feedback network, the sink and, on the extraction, the p-well to deep n-well capacitance of 247 fF on drvp). The extracted o2-to-drv coupling (54 fF) is moved onto the follower's side of that source, so it counts in the follower's admittance as the gate-source capacitance does. Two more runs hold o2 and then o1 at AC ground with a 1 F capacitor and read the Miller branch's Rz and Cc, C1 (everything on o1 but the branch), C2 (everything on o2 but the branch and the follower) and gm2. The C1 run is made first, so that the "C1 halved" case adds -C1/2 on each o1. "Loop open" holds vx at AC ground, which breaks the main loop at the pair's gates.

| Netlist, corner | f0 (MHz) | Q | Q, Rz halved | Q, C1 halved | f0, Q, loop open | Follower G at f0 (mS), closed / open | Rz (Ohm) | Cc (pF) | C1 (pF) | C2 (pF) | Follower C (fF) | gm2 (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted, ss_cold | 193 | 2.32 | 1.03 | 3.03 | 239, 1.32 | -0.46 / -0.63 | 850 | 2.71 | 2.47 | 0.57 | 507 | 4.43 |
| schematic, ss_cold | 243 | 2.95 | 1.23 | 4.29 | 285, 1.57 | -0.55 / -0.68 | 849 | 2.60 | 2.16 | 0.28 | 517 | 4.47 |
| extracted, ff_cold | 163 | 1.46 | 0.85 | 2.03 | 264, 0.95 | -0.32 / -0.68 | 645 | 2.15 | 2.55 | 0.51 | 492 | 4.16 |
| schematic, ff_cold | 214 | 1.65 | 0.77 | 2.40 | 311, 1.07 | -0.42 / -0.71 | 645 | 2.04 | 2.23 | 0.22 | 513 | 4.12 |

The Miller branch alone gives Q = sqrt(gm2 Rz C1 C2) / (C1 + C2) with C2 the whole o2 node less the branch (C2 plus the follower's capacitance). With the measured values this is 0.70 to 0.90 (hatba.resonance.miller_q). With the measured conductance on o2 (the follower's G at the open-loop f0 and the drivers' and sinks' own 0.08 to 0.12 mS), sqrt((gm2 + G) Rz C1 C2) / (C1 + C2 + G Rz C1) gives:

| Netlist, corner | Q of the branch alone | Q with the measured G | Q measured, loop open | Q measured, in the loop |
|---|---|---|---|---|
| extracted, ss_cold | 0.90 | 1.21 | 1.32 | 2.32 |
| schematic, ss_cold | 0.88 | 1.25 | 1.57 | 2.95 |
| extracted, ff_cold | 0.76 | 0.95 | 0.95 | 1.46 |
| schematic, ff_cold | 0.73 | 0.95 | 1.07 | 1.65 |

What the runs show:

- The follower's negative input conductance is larger than the plan's estimate at the frequency where o2 rings on its own: -0.63 to -0.71 mS at 240 to 310 MHz. With it, the branch formula accounts for the open-loop Q within 0 to 20%. The conductance measured at the closed-loop f0 (-0.32 to -0.55 mS) is smaller, because that peak sits lower.
- The rest of the Q comes from the main loop. Closing it multiplies the Q by 1.5 to 1.9, because the ring lies at the loop's phase crossing (f0 of 193 MHz against a -180 deg crossing at 207 MHz at ss_cold, extracted), where |T| is 0.32 to 0.40 (7.9 to 9.9 dB of gain margin). The o2 impedance in the loop is the open-loop one over 1 + T, and 1 + T is about 0.6 there.
- Rz is the strongest element. Halving it takes the in-loop Q at ss_cold from 2.32 to 1.03, and the Q is highest at ss_cold because Rz is highest there (850 Ohm against 645 at ff_cold, high resistance and cold). Halving C1 raises the Q (3.03), as the formula says.
- Neither extracted candidate raises the Q. The o2-to-drv coupling and the p-well capacitance are both in the extracted follower admittance, whose conductance is smaller than the schematic's (-0.46 against -0.55 mS at ss_cold), and the extraction rings at a lower Q than the schematic.

## Levers

Each lever was first tried on the extracted core of revision 41c3eb4 with the lever survey bench, hatba/levers.py (`LEVER_ELEMENTS="..." signoff sim signoff/hatba.toml levers --corner CORNER`, with `--at lp=1` for the low-power mode, and `LEVER_RZ` or `LEVER_GATE_OHM` where named). It appends ideal elements to the extracted hatba_core, scales the Rz units, or puts a resistor in each follower's gate, and runs the loop and ac decks on that netlist. The survey figures below were made with a first form of that bench that applied the same edits. The committed bench gave the same figures where it was run again (the chosen lever at ss_cold: 10.70 dB, 93.5 deg). The follower sizes were tried on drawn copies of the core with the new netlist sizes, through the same benches. Figures are extracted. "dm GM" and "cm GM" are the gain margins, "rise" the closed-loop climb above its running minimum. Cells left empty were not run.

| Lever | ss_cold dm GM, PM, rise | ff_hot dm GM, PM | ff_hot lp high dm PM, rise | Other |
|---|---|---|---|---|
| none (41c3eb4) | 7.93, 85.7, 2.17 | 9.50, 63.8 | 58.5, 0.53 | HD3 ss_cold -54.3, IM3 ss_hot -47.8, settling ss_hot 32.5 ns, HD3 fs_cold -48.8 |
| follower L 0.35 (drawn) | 8.59, 86.1, 1.39 | 9.99, 64.7 | 59.4, 0.35 | HD3 ss_cold -53.6 |
| follower L 0.25 (drawn) | 10.01, 87.1, 0.26 | 11.10, 67.1 | 62.2, 0.03 | HD3 ss_cold -44.9 |
| follower L 0.18 (drawn) | 10.56, 87.4, 0.06 | 11.70, 68.1 | 64.0, 0.00 | HD3 ss_cold -42.0 |
| 100 uA more in each follower (ideal sink) | 8.09, 86.1, 1.96 | 9.67, 64.4 | | |
| gate resistor 300 Ohm in each follower | 6.93, 83.7, 3.12 | | 56.7, 0.97 | 600 and 1000 Ohm worse still |
| RC damper 1k, 1 pF from each o2 to vss | 11.86, 79.9, 0.00 | 12.43, 57.6 | | |
| RC damper 500 Ohm, 1 pF | 11.67, 79.3, 0.00 | | | |
| RC damper 1k, 2 pF | 12.92, 77.5, 0.00 | | | |
| RC damper 1k, 0.5 pF | 10.13, 82.4, 0.14 | 10.72, 59.7 | | |
| Rz scaled to 2/3 (ideal 1.7k across each) | 12.12, 76.6, 0.00 | 9.91, 58.4 | | |
| 0.5 pF across each Rz | 7.37, 82.4, 2.29 | 7.67, 61.6 | | 1 pF worse still |
| 1 pF from each o1 to vss | 9.05, 81.2, 0.59 | 9.99, 58.5 | 53.2, 1.47 | 2.5 pF: PM 52.3 at ff_hot |
| Cc up 0.35 pF a side | 7.98, 89.3, 2.67 | 10.35, 69.7 | | |
| damper 1k, 1 pF and Cc up 0.35 pF | 12.00, 84.2, 0.00 | 13.37, 63.5 | 57.8, 0.58 (differential form) | |
| damper 1k, 1 pF and Cc up 0.6 pF | 12.07, 86.7, 0.00 | 13.90, 67.0 | 60.9, 0.20 | IM3 ss_hot -43.4, settling ss_hot 38.5 ns |
| differential damper 2k, 0.5 pF, Rz x 1.2 | 10.48, 83.3, 0.01 | 12.11, 59.9 | 54.3, 1.13 | |
| differential damper 4k, 0.125 pF (follower L 0.35) | 9.77, 84.4, 0.34 | | 57.4, 0.64 | |
| Cf 0.3 pF across each Rf | 8.95, 92.5, 1.63 | 10.95, 69.4 | 61.6, 0.11 | |
| Cf 0.3 pF and differential damper 2k, 0.5 pF | 13.92, 86.5, 0.00 | 14.93, 62.7 | 55.5, 0.95 | |
| Cf 0.5 pF (follower L 0.35) | 8.37, 97.2, 1.30 | 11.20, 73.6 | 64.5, 0.00 | |
| Cf 0.5 pF and differential damper 4k, 0.25 pF | 10.70, 93.5, 0.00 | 13.11, 69.0 | 60.2, 0.27 | IM3 ss_hot -47.7, settling ss_hot 36.3 ns, HD3 fs_cold -49.0 |
| the same with follower W 1200 (drawn) | 10.69, 92.9, 0.01 | | 59.1, 0.42 | HD3 fs_cold -50.3 |
| the same with follower W 1400 (drawn) | 10.69, 92.3, 0.06 | 12.78, 66.8 | 58.0, 0.59 | HD3 fs_cold -51.3 |
| the same with follower W 1800 (drawn) | | | | HD3 fs_cold -52.8 |
| Cf 0.7 pF, damper 4k, 0.35 pF, follower W 1400 (drawn) | 9.92, 95.3, 0.20 | | 59.1, 0.40 | |
| supply switch W 960 (drawn), with the chosen lever | | | | HD3 fs_cold -49.7, core 0.0351 mm2 |
| drivers W 720 (drawn), with the chosen lever | | | | HD3 fs_cold -49.8, core 0.0330 mm2 |

What the survey shows:

- The damper is the lever that the cause points to: a positive conductance on o2 at the ring. It lifts the gain margin at every corner, but its capacitance lowers the o2 pole near the crossover and costs 4 to 6 deg at ff_hot. With lp high the drivers' and followers' currents halve, the o2 pole falls toward the damper's corner, and even a light damper takes the peaking at ff_hot past 0.5 dB.
- A larger Cc buys the phase back but lowers the crossover, and the IM3 row at ss_hot fails (-43.4 dBc).
- Cf across each Rf cancels the divider pole at vx and lends 5 to 10 deg at the crossover in both modes without moving it, so IM3 stays where it was. It raises beta above the crossover, so alone it lowers the gain margin at ss_cold a little, but with the damper both modes meet their rows.
- A shorter follower damps the ring by its lower Cgs, but HD3 gets worse quickly below L 0.5 and the fs_cold figure too (-48.0 dBc at L 0.35 with the chosen lever). A gate resistor isolates the follower's Cgs and only adds lag. More follower current barely moves the figures.
- The freed margin went to the follower's width, which lowers its Vgs and gives the driver headroom at the 0.9 V peak. W 1400 and wider took the lp peaking past 0.5 dB. W 1200 is the widest that keeps it.

## The first damped stage

Cf of 0.5 pF across each Rf (two cap_mim_m3_1 units of 16 by 15.5 um), a differential damper of 2 x 2k res_high_po and 2 x 0.125 pF MIM across o2p and o2n (0.5 pF and 2k to a virtual ground on each side), and followers of W 1200 at L 0.5. With every device drawn (core 174.4 by 171.5 um, 0.0299 mm2), `make signoff` on revision 5321a3d gave these figures on the extracted whole IP and core:

| Corner | lp | dm GM (dB) | cm GM (dB) | dm PM (deg) | cm PM (deg) | rise (dB) | bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| tt | low | 12.36 | 20.26 | 80.0 | 69.7 | 0.00 | 54.0 |
| tt | high | 15.87 | 17.33 | 68.6 | 61.7 | 0.00 | 50.0 |
| ss_cold | low | 10.16 | 21.45 | 94.3 | 81.4 | 0.10 | 37.8 |
| ss_cold | high | 16.68 | 21.95 | 80.6 | 73.3 | 0.00 | 33.7 |
| ss_hot | low | 12.03 | 21.13 | 86.0 | 75.0 | 0.00 | 36.7 |
| ss_hot | high | 16.87 | 19.02 | 73.5 | 66.3 | 0.00 | 34.3 |
| ff_cold | low | 12.33 | 19.13 | 74.2 | 64.5 | 0.00 | 86.3 |
| ff_cold | high | 14.76 | 15.99 | 64.5 | 57.6 | 0.00 | 70.7 |
| ff_hot | low | 12.93 | 16.90 | 67.3 | 58.6 | 0.00 | 86.4 |
| ff_hot | high | 13.15 | 13.53 | 58.8 | 51.4 | 0.46 | 59.8 |

In the same run: HD3 at ss_cold -55.9 dBc (it was -54.3), IM3 at ss_hot -47.9 dBc (it was -47.8), the worst settling 36.3 ns at ss_hot (it was 32.5 ns) and 59.3 ns at ff_hot with lp high (limit 120 ns), power 3.70 mW at tt, and every row of the specification and of the project's own met but model_settling, which the model then met once its divider carried Cf's zero (runs/model.md).

The binding rows were thin: the gain margin at ss_cold with lp low (10.16 dB against 10) and the rise at ff_hot with lp high (0.46 dB against 0.5). At the crossings (`make crossings` on revision 546f404, the same design) the gain margin was 9.98 dB at ss_high_supply_cold, a miss, and the rise with lp high 0.501 dB at ff_low_supply_hot (a row set at a parameter, which the crossings record does not judge). The survey shows that the two pull against each other through the damper and Cf: more damping lifts the first and raises the second, more Cf the reverse.

## The second attempt

The lever left was Rz itself, which the cause runs name as the strongest element of the ring but which also sets the zero that lends phase at the crossover. Lowering Rz lifts the gain margin at ss_cold and costs phase, most with lp high; a larger Cf gives that phase back. The lever survey bench ran each pair on the drawn first damped stage (revision 546f404), at ss_cold with vdd at 1.98 V (the ss_high_supply_cold crossing, `--at vdd=1.98`) and at ff_hot with lp high and vdd at 1.62 V (the ff_low_supply_hot crossing, `--at lp=1 --at vdd=1.62`). Rz is scaled by LEVER_RZ and Cf grown by an ideal capacitor across each drawn one.

| Rz scaled by | Cf added (pF) | Damper C added (pF) | dm GM at ss_high_supply_cold (dB) | rise at ff_low_supply_hot, lp high (dB) | PM at ff_low_supply_hot, lp high (deg) |
|---|---|---|---|---|---|
| 1 | 0 | 0 | 9.98 | 0.501 | 58.6 |
| 1 | 0 | 0.05 | 10.03 | 0.525 (at 1.98 V) | 58.4 (at 1.98 V) |
| 0.85 | 0 | 0 | 11.18 | 0.678 (at 1.98 V) | 57.3 (at 1.98 V) |
| 0.85 | 0.2 | 0 | 10.16 | 0.405 | 58.9 |
| 0.8 | 0.3 | 0 | 10.15 | 0.325 | 59.2 |
| 1 | 0.2 | 0.05 | 9.03 | 0.286 | 59.9 |
| 0.85 | 0.3 | 0.05 | 9.76 | 0.325 | 59.3 |
| 0.8 | 0.2 | 0 | 10.59 | 0.471 | 58.4 |
| 0.8 | 0.2 | 0.05 | 10.63 | 0.531 | 57.9 |
| 0.75 | 0.3 | 0 | 10.60 | 0.388 | 58.7 |
| 0.7 | 0.3 | 0 | 11.07 | 0.456 | 58.2 |

Rz scaled by 0.75 with 0.3 pF more Cf gave the best pair of margins. At the CI corners it gave 10.76 dB of gain margin at ss_cold (lowest of both modes), 0.35 dB of rise at ff_hot with lp high (largest), a common-mode phase margin of 49.8 deg at ff_hot with lp high, HD3 at ss_cold -56.0 dBc, IM3 at ss_hot -47.9 dBc and settling at ss_hot 37.4 ns. The Rz units went from l 5.5 to 4.1 um (about 610 Ohm at tt, 1.8/gm2) and Cf to 25.5 by 15.5 um (about 0.8 pF), which the layout placed in the same outline.

## The final design on sign-off

`.ci/run` on a clean clone of revision 7a9c302 (the final cells, with an empty HOME) gave SIGNOFF PASS for hatba and hatba_core. Its loop and ac benches, on the extracted core:

| Corner | lp | dm GM (dB) | cm GM (dB) | dm PM (deg) | cm PM (deg) | rise (dB) | bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| tt | low | 12.51 | 19.19 | 80.1 | 67.1 | 0.00 | 47.1 |
| tt | high | 15.16 | 15.90 | 68.5 | 59.7 | 0.00 | 47.6 |
| ss_cold | low | 10.58 | 22.24 | 94.3 | 78.5 | 0.00 | 33.8 |
| ss_cold | high | 16.61 | 20.64 | 80.4 | 71.0 | 0.00 | 31.5 |
| ss_hot | low | 12.23 | 20.42 | 85.9 | 72.4 | 0.00 | 32.9 |
| ss_hot | high | 16.07 | 17.45 | 73.3 | 64.2 | 0.00 | 32.5 |
| ff_cold | low | 12.51 | 17.87 | 74.4 | 62.0 | 0.00 | 72.0 |
| ff_cold | high | 14.32 | 14.72 | 64.5 | 55.7 | 0.00 | 67.8 |
| ff_hot | low | 12.80 | 15.56 | 67.4 | 56.5 | 0.00 | 75.7 |
| ff_hot | high | 12.83 | 12.58 | 58.7 | 49.7 | 0.39 | 58.8 |

In the same run: HD3 at ss_cold -56.0 dBc (-54.3 before the damped stage), IM3 at ss_hot -47.9 dBc (-47.8), settling at ss_hot 38.1 ns (32.5 ns; limit 60 ns) and 59.9 ns at ff_hot with lp high (limit 120 ns), bandwidth at ss_hot 32.9 MHz (51.4 MHz; limit 25 MHz), power at tt 3.70 mW, the stretch noise row 14.2 nV/rtHz at ss_hot, the core 0.0299 mm2, and every planted fault caught. The crossings (`make crossings` on revision 159a747, runs/crossings.md) give 10.4 dB of differential gain margin at ss_high_supply_cold, 0.43 dB of rise with lp high at ff_low_supply_hot and HD3 at fs_cold of -50.4 dBc.

Against the aims that a later gain of 1 would need (finding 36 of the design review): at ff_hot the differential gain margin is 12.8 dB in both modes, short of 13.5 dB, and the phase margin is 67.4 deg with lp low but 58.7 deg with lp high, short of 64 deg. HD3 at fs_cold meets -50 dBc but misses the aim of -53 dBc. The survey shows why more is hard to reach with these levers: the gain margin at ss_cold and the phase with lp high at ff_hot pull against each other through the damper, Rz and Cf, and the crossover cannot fall because IM3 at ss_hot has only 2.9 dB to spare. Gain 1 is not built; with these margins it would need the third Cc unit that the plan names as the fallback.

## The ring on the final design

`make resonance` on revision 64744ac (the final cells; the ff_cold run on the extraction was made again on fd648bd, whose resonance bench reports "no ring" where the impedance only falls above 20 MHz rather than fitting noise) gives, with the damper's and Cf's loads now part of the node:

| Netlist, corner | f0 (MHz) | Q in the loop | Peak of the o2 impedance (Ohm) | Q, Rz halved | Q, C1 halved | Q, loop open | Before the damper: Q in the loop, peak (Ohm) |
|---|---|---|---|---|---|---|---|
| extracted, ss_cold | 229 | 1.87 | 734 | 1.14 | 2.50 | 0.99 | 2.32, 1260 |
| schematic, ss_cold | 281 | 2.19 | 853 | 1.25 | 3.07 | 1.12 | 2.95 |
| extracted, ff_cold | 160 | 1.10 | 631 | 0.78 | 1.59 | no ring | 1.46 |
| schematic, ff_cold | 212 | 1.21 | 655 | 0.74 | 1.70 | 0.74 | 1.65 |

The damper and the lower Rz take the open-loop Q to 1 or below, and the peak of the o2 impedance falls by 40% at ss_cold. The in-loop Q stays near 1.9 at ss_cold, because the ring still sits near the loop's phase crossing; what the rows hold is the loop's gain there, which Cf and the damper together keep 10 dB or more below unity at every corner.
