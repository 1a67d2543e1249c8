# Settling against the Miller capacitor

This record is history: it was made on the schematic of revision a059635, long before the output stage was damped, and it was not made again.

This run checks that the 0.1% settling time moves smoothly with the design, as it must for the behavioural model to be fitted to it. Each Miller capacitor is now two cap_mim_m3_1 units of 30 by 22.7 um per side (cells/hatba_gain_stage.spice), and the step is made on those units. Copies of cells/hatba_gain_stage.spice were made with the length of all four units changed to 21.56 um and to 23.84 um, with w kept at 30 um, so every unit stays within the kit generator's 30 um limit. The kit's MIM model scales the capacitance with (w + dw) times (l + dw), so these lengths move Cc by 5.0% either way at the typical cap corner, 4.97% at the high one and 5.01% at the low one.

| Unit length | Cc per side at tt | Change |
|---|---|---|
| 21.56 um | 2.618 pF | -5.0% |
| 22.7 um | 2.756 pF | nominal |
| 23.84 um | 2.893 pF | +5.0% |

The settle bench was run on each with `signoff sim CONFIG settle --corner tt,ss_hot,ff_hot -j 1`, three runs at a time. For the nominal Cc, CONFIG is signoff/hatba.toml. For the other two it is a copy of signoff/hatba.toml under build/ with a [[cell]] entry that points hatba_gain_stage at the copy, and the deck of each run was read back to check that it holds the changed units. The copies and configurations are not kept in the project. All figures come from the schematic of commit a059635 with its estimated wire loads.

| Corner | Cc -5% | Cc nominal | Cc +5% |
|---|---|---|---|
| tt | 29.91 ns | 32.12 ns | 34.30 ns |
| ss_hot | 40.49 ns | 43.16 ns | 45.82 ns |
| ff_hot | 22.56 ns | 25.07 ns | 27.43 ns |

The settling time rises by about 7% for each 5% of Cc at tt, 6% at ss_hot and 10% at ff_hot, with no jump. At each corner the two 5% steps move it by nearly the same amount (2.21 and 2.18 ns at tt, 2.67 and 2.66 ns at ss_hot, 2.52 and 2.36 ns at ff_hot). Each run's settle.dat was read with a short numpy script to check the shape of both steps. In every one of the 18 steps the output enters the 0.1% band once, from one side, and overshoots its final value by 0.008% of the step or less, the most at ff_hot with Cc -5%.
