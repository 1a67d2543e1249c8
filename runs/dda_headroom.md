# DDA headroom at sf_cold

This record is history: its runs were made on revision 268aadf and were not made again on the damped stage, whose DDA and bias blocks are unchanged; `make crossings` gives the figure at sf_cold on the design as it stands (runs/crossings.md).

At sf_cold (sf, 1.62 V, -40 C, typical passives) the crossings run on commit 268aadf gave -34.9 mV for dda_headroom, against 50 mV or more. With outp at 0.9 V, the DDA's xsensep had its drain (vcmfb) at 0.747 V and its source at 0.664 V, so it sat in triode. A trial revision (attempt 3b below) widened the CMFB shares and the DDA diodes fivefold at L 1 um and doubles the DDA current, which gave 77.6 mV there and kept every row that has a bench met at the five corners and at the six crossings. The price was 1.5 dB of the worst dc_gain, 4.3 degrees of the worst cm_phase_margin, 0.14 mW at tt and a larger layout. Every figure below comes from the schematic with its estimated wire loads.

## Cause

In the closed loop each CMFB share must carry the stage-1 current less the 20 uA fixed share, about 80 uA. vcmfb is the shares' gate, so it settles one share Vsg below vdd, and the DDA diode only follows it through its width ratio to the shares. Two things therefore move vcmfb: the shares' current density and their length. The DDA's own current, its diode alone and its degeneration do not, because the CM loop restores the share current whatever the DDA delivers.

On the native side the margin is about vcmfb - (0.9 V - Vgs) - vdsat. A denser native raises Vgs and vdsat together, and halving its width (nf 1, the same 8 um finger) gained only 7 mV at sf_cold in the sweep below. The native is already at the longest L of its model bin (0.908 um).

## Sweep of the load sizes

Each variant was run with the sweep bench at eight corners and crossings:

    signoff sim build/base/crossings/crossings.toml dda_sweep --corner ss_cold,sf_cold,fs_cold,ss_cold_low_passives,tt,ff_hot,ff_cold,ss_hot -j 3

where build/base/crossings/crossings.toml is the configuration that `python3 -m hatba.crossings --out build/base/crossings` wrote, the same as that of `make crossings`. Every variant before attempt 3b was run on the working tree of commit 268aadf with only the sizes named here changed. The sweep bench's copy of the CMFB share followed the share each time, and the DDA diode and xrefload kept one size. Shares are 10 um fingers and diodes 10.2 um fingers unless stated. The margin is dda_sweep.min_margin_mv and the pole is dda_sweep.cm_pole_hz.

| Variant | CMFB share (each) | DDA diode | DDA | Margin at sf_cold (mV) | vcmfb at sf_cold, 0.9 V out (V) | Pole at sf_cold, ff_hot (MHz) |
|---|---|---|---|---|---|---|
| 268aadf | 80 / 1 | 40.8 / 1 | 80 uA | -34.9 | 0.747 | 118, 69 |
| native nf 1 | 80 / 1 | 40.8 / 1 | 80 uA, natives 8 / 0.9 | -27.4 | 0.748 | 119, 69 |
| share 1.5x | 120 / 1 | 61.2 / 1 | 80 uA | -6.0 | 0.778 | 99, 57 |
| share 2x | 160 / 1 | 81.6 / 1 | 80 uA | 13.1 | 0.797 | 86, 49 |
| share 3x | 240 / 1 | 122.4 / 1 | 80 uA | 38.1 | 0.823 | 67, 39 |
| share 4x | 320 / 1 | 163.2 / 1 | 80 uA | 54.7 | 0.840 | 56, 33 |
| share 6x | 480 / 1 | 244.8 / 1 | 80 uA | 77.0 | 0.863 | 41, 25 |
| L 0.75 | 80 / 0.75 | 40.8 / 0.75 | 80 uA | -2.3 | 0.782 | 195, 107 |
| 1.5x, L 0.75 | 120 / 0.75 | 61.2 / 0.75 | 80 uA | 25.2 | 0.810 | 159, 88 |
| 2x, L 0.8 | 160 / 0.8 | 81.6 / 0.8 | 80 uA | 35.8 | 0.821 | 122, 68 |
| L 0.5 | 80 / 0.5 | 40.8 / 0.5 | 80 uA | 62.1 | 0.848 | 402, 195 |
| 4x, DDA 2x | 320 / 1 | 326.4 / 1 | 160 uA, natives 32 / 0.9, degeneration l 30 | 55.3 | 0.841 | 97, 59 |
| 3x, L 0.8, DDA 2x | 240 / 0.8 | 244.8 / 0.8 | 160 uA, natives 32 / 0.9 | 60.6 | 0.846 | 160, 95 |
| 4x, L 0.8, DDA 2x | 320 / 0.8 | 326.4 / 0.8 | 160 uA, natives 32 / 0.9 | 76.8 | 0.862 | 129, 79 |
| 6x, DDA 2x | 480 / 1 | 489.6 / 1 | 160 uA, natives 32 / 0.9 | 77.5 | 0.863 | 72, 45 |
| 4x, DDA 2x, dense natives | 320 / 1 | 326.4 / 1 | 160 uA, natives 16 / 0.9, degeneration l 24 | 64.0 | 0.841 | 98, 59 |
| 6x, DDA 2x, dense natives | 480 / 1 | 489.6 / 1 | 160 uA, natives 16 / 0.9, degeneration l 24 | 86.3 | 0.863 | 72, 45 |
| 5x, DDA 2x, dense natives | 400 / 1 | 428.4 / 1 | 160 uA, natives 16 / 0.9, degeneration l 26 | 78.9 | 0.856 | 83, 51 |

Widening alone approaches the share's threshold slowly and divides the vcmfb pole by about the width. A shorter share also lowers its threshold and raises the pole, but loses output resistance on o1. Doubling the DDA current, with the diode one to one with the share, raises the diode's gm and wins back most of the pole.

## Attempts

Each attempt below was judged on every bench but offset at the five corners, three corners at a time:

    signoff sim signoff/hatba.toml loop ac settle hd3 power disabled function startup noise oppoint dda_sweep --corner CORNER -j 1

The table gives the worst value over the five corners, and hd3 at ss_cold. Two earlier checks ran loop, ac and noise with one more bench at three corners only: the L 0.5 share with the DDA unchanged gave dc_gain of 61.05 to 61.27 dB at ff_hot, ss_hot and ss_cold, and the 4x share at L 1 with the DDA unchanged gave a cm_phase_margin of 58.35 degrees at ff_hot.

| Figure | 268aadf | 1a: 4x, DDA 2x | 1b: 6x, DDA 2x | 2: 4x, L 0.8, DDA 2x | 3a: 5x, DDA 2x, diode 42 x 10.2 | 3b: 5x, DDA 2x, diode 40 x 10.45 |
|---|---|---|---|---|---|---|
| dda_headroom at sf_cold, sweep (mV) | -34.9 | 55.3 | 77.5 | 76.8 | 78.9 | 77.6 |
| dm_phase_margin (deg) | 70.40 | 69.91 | 69.63 | 70.08 | 69.82 | 69.81 |
| cm_phase_margin (deg) | 71.51 | 67.68 | 62.90 | 71.84 | 67.83 | 67.22 |
| dc_gain (dB) | 65.84 | 64.71 | 64.31 | 62.91 | 64.18 | 64.33 |
| settling (ns) | 43.16 | 42.87 | 42.75 | 42.90 | 43.34 | 43.06 |
| hd3 at ss_cold (dBc) | -56.58 | -58.24 | -58.76 | -59.52 | -54.70 | -56.46 |
| startup_common_mode (mV) | 7.00 | 11.49 | 13.67 | 16.75 | 9.60 | 5.99 |
| power at tt (mW) | 2.862 | 2.994 | 2.990 | 2.986 | 3.013 | 3.003 |
| noise at ss_hot (nV/rtHz) | 14.17 | 14.33 | 14.33 | 14.34 | 14.33 | 14.33 |

1. Wider shares at L 1 with the DDA doubled (natives 32 / 0.9 um, tails 20 um, degeneration l 30). 4x left only 5 mV over the row at sf_cold, and 6x cost 8.6 degrees of cm_phase_margin at ff_hot. Both shifted the output common mode 9 to 19 mV low, because the wider diode sits at a lower Vsd than the shares.
2. Shorter shares. L 0.8 at 4x met the row with the pole above that of 268aadf, but took 3.1 dB of dc_gain at ss_cold and brought startup_common_mode to 16.75 mV against 20 mV.
3. Fivefold shares at L 1 with the DDA doubled at twice the native current density (natives kept at 16 / 0.9 um, tails 20 um in 4 fingers, degeneration l 26, about 3.1 kOhm). A diode of 42 x 10.2 um set the output common mode up to 11 mV high, and hd3 at ss_cold lost 1.9 dB with it. A diode of 40 x 10.45 um put it within 10 mV of vocm at every corner (attempt 3b).

Attempt 3b is the one kept. The output common mode moves HD3 at ss_cold by about 0.2 dB per mV, so the diode's ratio to the shares must be kept when the block is drawn.

## Attempt 3b against 268aadf

The five corners were run with the command above on each commit. `make crossings` on attempt 3b wrote Crossings (runs/crossings.md), and `signoff run signoff/hatba.toml -j 3` on attempt 3b ended open only on model_settling, which is pending. The agreement of T at 1 kHz with A beta was within 0.27 dB at every corner. The offset bench at tt gave 1.51 mV sigma on 268aadf and 1.41 mV on attempt 3b.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dm_phase_margin (deg) | 78.16 to 77.70 | 87.37 to 86.96 | 82.36 to 81.91 | 74.15 to 73.69 | 70.40 to 69.81 |
| cm_phase_margin (deg) | 78.43 to 75.06 | 85.48 to 82.88 | 81.38 to 78.10 | 75.31 to 72.43 | 71.51 to 67.22 |
| bandwidth (MHz) | 48.61 to 49.20 | 39.45 to 39.68 | 34.03 to 34.33 | 73.67 to 74.75 | 67.05 to 68.21 |
| settling (ns) | 32.12 to 31.92 | 39.42 to 39.41 | 43.16 to 43.06 | 24.09 to 23.88 | 25.07 to 24.33 |
| dc_gain (dB) | 67.86 to 66.22 | 66.05 to 64.33 | 66.22 to 64.69 | 68.39 to 66.65 | 65.84 to 65.54 |
| hd3 (dBc) | -76.16 to -75.84 | -56.58 to -56.46 | -61.11 to -61.08 | -84.21 to -84.80 | -79.47 to -80.43 |
| power (mW) | 2.862 to 3.003 | 2.607 to 2.732 | 2.633 to 2.761 | 3.048 to 3.202 | 3.105 to 3.256 |
| function (V/V) | 1.997 to 1.996 | 1.995 to 1.994 | 1.995 to 1.995 | 1.997 to 1.997 | 1.997 to 1.996 |
| startup (ns) | 390.2 to 387.8 | 489.2 to 491.6 | 427.4 to 424.6 | 359.8 to 358.8 | 347.4 to 352.2 |
| noise (nV/rtHz) | 12.06 to 12.17 | 10.29 to 10.33 | 14.17 to 14.33 | 9.70 to 9.81 | 13.46 to 13.68 |
| headroom (mV) | 153.0 to 153.0 | 120.0 to 120.0 | 140.1 to 139.9 | 161.2 to 161.6 | 183.4 to 182.7 |
| dda_headroom (mV) | 313.9 to 285.7 | 85.5 to 202.4 | 140.0 to 261.6 | 329.7 to 306.6 | 265.4 to 214.1 |
| startup_common_mode (mV) | 2.70 to 2.52 | 2.00 to 2.05 | 1.21 to 0.66 | 7.00 to 5.99 | 2.04 to 4.33 |
| disabled_current (uA) | 0.0035 to 0.0035 | 0.00003 to 0.00003 | 0.0186 to 0.0186 | 0.00016 to 0.00016 | 0.9554 to 0.9555 |
| vcmfb pole, sweep (MHz) | 83 to 62 | 114 to 83 | 78 to 56 | 93 to 74 | 69 to 51 |

At the crossings, from `python3 -m hatba.crossings` on 268aadf (into build/base/crossings) and `make crossings` on attempt 3b:

| Row | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| dda_headroom (mV) | 251.4 to 214.1 | 261.3 to 237.4 | 86.0 to 203.0 | 265.4 to 214.1 | -34.9 to 77.6 | 236.1 to 212.3 |
| dm_phase_margin (deg) | 70.07 to 69.49 | 87.87 to 87.45 | 76.06 to 75.59 | 81.16 to 80.67 | 82.45 to 82.01 | 78.65 to 78.24 |
| cm_phase_margin (deg) | 71.85 to 67.58 | 85.29 to 82.62 | 78.46 to 75.18 | 79.74 to 76.26 | 82.76 to 79.62 | 79.18 to 76.85 |
| dc_gain (dB) | 64.32 to 63.98 | 68.66 to 66.86 | 65.95 to 64.23 | 66.00 to 65.70 | 66.54 to 64.83 | 65.23 to 63.68 |
| settling (ns) | 25.58 to 24.67 | 37.62 to 37.58 | 26.41 to 26.32 | 41.29 to 40.99 | 32.22 to 32.15 | 33.46 to 33.20 |
| hd3 (dBc) | -64.59 to -64.75 | -69.48 to -69.23 | -56.66 to -56.51 | -66.91 to -66.84 | -72.40 to -70.92 | -50.24 to -50.55 |
| startup_common_mode (mV) | 0.63 to 2.94 | 4.22 to 4.07 | 1.79 to 1.87 | 2.31 to 4.87 | 6.99 to 4.12 | 0.53 to 2.55 |

Bandwidth, function and startup moved by less than 3% at every crossing.

## Sizes of attempt 3b

| Device | 268aadf | attempt 3b |
|---|---|---|
| xmcp, xmcn | 80 / 1, nf 8 | 400 / 1, nf 40 |
| xload, xrefload | 40.8 / 1, nf 4 | 418 / 1, nf 40 (10.45 um fingers) |
| xtailsp, xtailrp, xtailsn, xtailrn | 10 / 1, nf 2, 20 uA | 20 / 1, nf 4, 40 uA |
| xdegp, xdegn | 2.85 / 60, 7.0 kOhm | 2.85 / 26, 3.1 kOhm |
| natives, fixed shares, xoff | unchanged | unchanged |

No instance was added or removed. Every finger width is kept except the diodes', which went from 10.2 to 10.45 um because no even finger count at 10.2 um gives the ratio to the shares that centres the output common mode. The DDA now draws 160 uA.

## Decision

Attempt 3b was not taken into the design. The miss is at one crossing that no corner of the specification reaches, where every row of the specification is still met on the same run (the sense device's triode region costs 4 mV of common-mode error at a 0.9 V output and lowers the common-mode gain at full swing to 0.68 of its balanced value). The fix would have cost 1,600 um of PMOS gate width, which the drawn core, near its area target, has no room for, together with half the vcmfb pole, 1.5 dB of DC gain and 4.3 degrees of common-mode phase margin at the corners that bind. The miss stays listed in signoff/pending with its figure.
