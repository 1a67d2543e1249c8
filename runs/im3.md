# IM3 near the band edge: baseline, levers and three attempts

This record is history: its levers and attempts ran on the designs named below, before the output stage was damped. The im3 row of `signoff run` gives the figure on the design as it stands.

The im3 bench (benches/im3.sp) drives two equal tones at 18.6 and 19.8 MHz from the mixer, each levelled by its own small-signal run to 0.2 V peak differential at the output, starts from the operating point and records 2.2667 us, a whole number of periods of both tones. `python3 -m hatba.measure im3` takes the worse of the products at 2 f1 - f2 and 2 f2 - f1 against the smaller tone. Every figure here was made with

    signoff sim signoff/hatba.toml im3 [loop ...] --corner CORNER [--schematic]

on the revision named, in a copy of the project where sizes were changed. No copy is kept.

## Baseline

Commit 567c3cf: the design of 19665d6 with the im3 bench added and nothing else changed.

| Source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted core | -32.3 | -29.9 | -29.0 | -35.8 | -33.9 |
| schematic | -34.0 | -31.6 | -30.7 | -37.3 | -35.5 |

IM3 in dBc. The worst corner is ss_hot, where the loop gain at 15 MHz (loop.t15_mag) is 1.84 on the schematic.

## The plan's levers, each alone on the baseline schematic

Run at ss_hot (where IM3 binds) and ff_hot and ff_cold (where the phase margin binds), schematic with estimated wire loads.

| Lever | Change | IM3 ss_hot | IM3 ff_hot | dm PM ff_hot | T at 15 MHz, ss_hot |
|---|---|---|---|---|---|
| none | baseline | -30.7 | -35.5 | 71.0 deg | 1.84 |
| less capacitance on vx | pair W 160 to 80 um (nf 10), same current | -31.0 | -35.7 | 77.3 deg | 1.57 |
| loop gain to the 60 deg limit | Cc 2.77 to 2.07 pF a side (units 30 x 17 um) | -37.1 | -42.7 | 62.0 deg | 2.43 |
| wider linear range by current and degeneration | attempt 1 below | -44.6 | | 55 deg (cm) | |

Halving the pair lifts the divider pole and gives 6 deg of margin at ff_hot, but the smaller pair loses gm at the same current and with it the loop gain, so IM3 does not move. Spending the whole margin on loop gain buys 6 to 7 dB, as the design review's finding 23 predicts. Neither reaches -45 dBc alone: the pair's own linear range has to widen. Checks of the output stage on the baseline schematic (an ideal follower, a wider driver, a wider follower, vdd held at 1.8 V) each moved IM3 at ss_hot by 2 dB or less, so the output stage is not what sets it.

## Attempt 1: twice the pair current, split tails and a resistor between the sources

Pair W 320, two tails each carrying the former whole tail current, a res_high_po between the two sources, the CMFB shares and the DDA doubled with the DDA's degeneration halved (l 30). Schematic, Rs of l 2, 4 and 6 um:

| Rs | IM3 ss_hot | noise ss_hot (nV/rtHz) | worst dc_gain (dB) | worst cm PM |
|---|---|---|---|---|
| l 2 | -44.6 | 16.4 | 63.1 | 55 deg |
| l 4 | -44.3 | 20.6 | 61.7 | |
| l 6 | -44.2 | 25.3 | 60.6 | |

At a fixed Cc a larger Rs cuts gm and the loop gain as much as it widens the pair, so IM3 stays flat near -44.5 dBc, while the two tails add about a quarter of the input noise and the stretch noise row (15 nV/rtHz) is missed. Missed: IM3 row and noise row.

## Attempt 2: one tail, a degeneration resistor in each leg

One tail at twice the current, each source joined to it through its own res_high_po, so the tail's noise is common mode.

| Variant | Change | IM3 ss_hot | IM3 ff_hot | dm PM ff_hot | cm PM worst | worst dc_gain | noise ss_hot | headroom ss_cold |
|---|---|---|---|---|---|---|---|---|
| e4a | one leg resistor each | -45.2 | | | | | | |
| e4b | 2 x l 1.5 per leg, Cc 2 x 30 x 22.7 um | -45.3 | -50.5 | 69.4 | | 63.0 | 14.6 | |
| e4c | e4b with Cc units l 18 | -49.7 | | 61.6 | 46.7 | | | |
| e5a | pair L 0.5 | -45.5 | | 71.4 | | | 13.8 | |
| e5b | pair L 0.5, Cc units l 18 | -50.0 | | 63.9 | 46.5 | 62.95 | | |
| e5c | pair W 80 L 0.5 | -50.1 | | 69.2 | | 62.56 | | |
| f1 | e5b with the DDA's degeneration back at l 60 | | | | 57.9 to 61 | 62.95 | | 58 mV |
| h1 | pair L 1, sinks 300 uA, Cc units l 18 | -50.1 | | 68.9 | | 63.12 | | 54.6 mV |
| h4 | Cc units l 20, sinks 200 uA | -48.0 | | 65.4 | | | | |

Halving the DDA's degeneration (attempt 1 and e4c to e5b) took the common-mode margin to 46.5 deg, so it was put back at l 60 (f1). The worst dc_gain (62.95 dB) stayed under the 63 dB that the linearity work must keep, and the output common mode at ss_cold started 19 mV from vocm in the start-up bench (limit 20 mV): the fixed share was no longer balanced against the DDA's diode. Missed: the dc_gain to keep.

## Attempt 3: the fixed share balanced and long (kept)

The fixed share at L 2 and widened until the DDA's diode and the shares carry the same current density, which brought the start-up common-mode error at ss_cold from 19 to 7.8 mV.

| Variant | Change | IM3 ss_hot | IM3 ff_hot | dm PM ff_hot | cm PM worst | worst dc_gain | headroom ss_cold | HD3 ss_cold |
|---|---|---|---|---|---|---|---|---|
| k1 | fixed share L 2 | -50.1 | | 68.7 | | 63.68 | 54.8 mV | |
| k4 | 3 x l 1.5 per leg, Cc units l 17 | -51.1 | | 63.2 | | | | |
| k6 | 3 x l 1.5 per leg, Cc units l 19 | -49.4 | | 67.7 | | 64.28 | 66.1 mV | |
| k8 | 2 x l 1 per leg, Cc units l 19, fixed share W 72 | -48.6 | | 69.1 | | 63.68 | 64.6 mV | -52.7 |
| k10 | k8 with Cc units l 18 and drivers W 600 | -50.2 | | 66.0 | | | | |
| k11 | k8 with drivers W 600 (kept) | -49.3 | -56.6 | 68.1 | 61.4 | 63.84 | 65.7 mV | -54.7 |

k4 and k10 reach -50 dBc at ss_hot but leave 63.2 and 66.0 deg at ff_hot on the schematic, which the extraction lowers by about 4 deg (k11: 68.1 on the schematic, 63.9 extracted). k11 keeps 68 deg on the schematic and was kept: the pair at twice the current (375 uA tail) with about 125 Ohm in each leg, Cc 2.32 pF a side, drivers W 600 with 300 uA sinks, the CMFB shares and the DDA scaled to the pair.

## The design kept, extracted

After the three attempts the drivers got a supply switch (W 480, L 0.35, off while disabled), as their wider W 600 leaked 1.43 uA at ff_hot with en low, over the disabled_current row. `signoff run signoff/hatba.toml` on revision 1292b7c, every row on the extracted core:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IM3 (dBc) | -53.8 | -48.2 | -47.8 | -57.5 | -54.9 |
| baseline IM3 (dBc) | -32.3 | -29.9 | -29.0 | -35.8 | -33.9 |
| dm phase margin (deg) | 74.5 | 85.7 | 79.8 | 69.2 | 63.9 |
| cm phase margin (deg) | 70.6 | 82.3 | 75.9 | 65.4 | 59.5 |
| DC gain (dB) | 66.2 | 64.4 | 64.5 | 67.0 | 64.1 |
| 0.1% settling (ns) | 22.0 | 31.4 | 32.5 | 13.8 | 17.1 |
| HD3 at 5 MHz (dBc) | | -54.3 | -56.7 | | |
| noise at 1 MHz (nV/rtHz) | 12.1 | 10.7 | 14.2 | 9.7 | 13.0 |
| model settling error (%) | 5.8 | 0.3 | 8.9 | 3.0 | 11.5 |

Power at tt is 3.71 mW (4.2 mW or less kept) and the core is 174.4 by 149.9 um, 0.0261 mm2 (0.03 mm2 or less kept). The im3 row (-45 dBc or lower) is met at every corner, 18 to 21 dB better than the baseline. The aim of -50 dBc is missed at ss_cold (-48.2) and ss_hot (-47.8) after three recorded attempts: the remaining levers, a smaller Cc or more degeneration, take the differential margin at ff_hot under 60 deg once extracted (k4, k10) or the DC gain under 63 dB (attempt 1, e5c).
