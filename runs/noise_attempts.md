# Input noise at ss_hot: three attempts

This record is history: its attempts ran on the schematic of revision 1d3968c and were not made again. The noise row of `signoff run` now gives the extracted figure at every sign-off.

The stretch noise row was 15.45 nV/rtHz at ss_hot on the schematic of 1d3968c, against 15 nV/rtHz. The noise bench's own split at ss_hot gave 8.55 nV/rtHz from the six feedback resistors, so the OTA's share referred to the input was sqrt(15.45^2 - 8.55^2) = 12.9 nV/rtHz. The feedback resistors are fixed by the gain and the 1 kOhm input, so the OTA's share had to fall: the pair's channel noise against its gm, with the loads' noise divided by the same gm. With the currents fixed by the power and slew budgets, the pair was made wider, deeper into weak inversion.

Each attempt changed only the width and finger count of the two pair devices (8 um fingers, L 1 um) in a copy of the project, and ran `signoff sim signoff/hatba.toml BENCH --corner CORNER` on the schematic with its estimated wire loads. No copy is kept.

| Attempt | Pair W, nf | Cc units | noise ss_hot (nV/rtHz) | noise ss_cold | dm phase margin ff_cold | settling ss_hot | HD3 ss_cold |
|---|---|---|---|---|---|---|---|
| before | 80, 10 | 2 x 30 x 20.3 um | 15.45 | 11.13 | 78.5 deg | 45.6 ns | -56.3 dBc |
| 1 | 200, 20 | 2 x 30 x 20.3 um | 13.86 | | 67.4 deg | 34.9 ns | -56.3 dBc |
| 2 | 128, 16 | 2 x 30 x 20.3 um | 14.53 | 10.52 | 73.7 deg | 40.0 ns | -56.3 dBc |
| 3 | 160, 20 | 2 x 30 x 20.3 um | 14.17 | 10.29 | 70.8 deg | 37.5 ns | -56.3 dBc |
| 3, kept | 160, 20 | 2 x 30 x 22.7 um | 14.17 | | 74.2 deg | 43.2 ns | -56.6 dBc |

The wider pair raises gm1 (gm/ID 22.3 at ss_cold by the operating point, against 19.5 before), and with it the loop's crossover, which costs phase margin at ff_cold. Attempt 3 with each Cc unit lengthened from 20.3 to 22.7 um (2.47 to 2.77 pF a side) brings the crossover at ff_cold back from 50.4 to 45.2 MHz and the phase margin to 74.2 deg, and still settles faster at ss_hot than before (43.2 against 45.6 ns). That is the design kept; no current and no power changed. The full sign-off run of the kept design on the schematic gave noise from 9.70 to 14.17 nV/rtHz over the five corners, the largest at ss_hot.
