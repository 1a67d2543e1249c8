# HD3 at fs_cold: what sets it, and three attempts

This record is history: its attempts ran on the designs named below, before the output stage was damped. With the damper, Cf and followers of W 1200, `make crossings` gives HD3 at fs_cold on the design as it stands (runs/crossings.md).

`make crossings` on revision 1292b7c gave HD3 at fs_cold (fs, 1.62 V, -40 C) of -48.8 dBc on the extracted core, against the hd3 row's -50 dBc and the crossings' aim of -56 dBc; it was -51.1 dBc before the linearity work.

## Cause

The operating-point bench was run with the mixer held at a differential 0.22 V, which puts outp at its 0.9 V peak (benches/oppoint.sp with vmixp 1.01 V and vmixn 0.79 V, in a copy; `signoff sim build/crossings/crossings.toml oppoint --corner CROSSING --schematic`). At fs_cold the p-side driver is 7 mV into triode there (vds 0.138 V against vdsat 0.145 V, 325 uA), while every other device keeps 61 mV or more. With slow PMOS at 1.62 V and -40 C the driver needs its largest Vsg, and the fast NMOS follower still takes 0.57 V of Vgs at 549 uA above the 0.9 V output, so o2 sits only 0.14 V under the drivers' supply. The supply switch's drop (10 mV at W 480) comes off the same margin. At ss_cold_low_passives the driver keeps 30 mV and HD3 is -55.3 dBc; at sf_cold the CMFB amplifier's sense device is in triode instead (the dda_headroom row), while HD3 is -63.9 dBc.

## Attempts

Each was run in a copy of the project on the schematic with its estimated wire loads, `signoff sim build/crossings/crossings.toml hd3 loop im3 --corner ... --schematic`. The baseline is the design of 1292b7c on the schematic.

| Attempt | Change | HD3 fs_cold | HD3 ss_cold | IM3 ss_hot | dm PM ff_hot |
|---|---|---|---|---|---|
| baseline | | -49.0 | -54.1 | -49.1 | 68.1 |
| fC | supply switch W 960 | -49.8 | -54.9 | -49.4 | 68.1 |
| fA | drivers W 720 and supply switch W 960 | -50.6 | -55.6 | -49.5 | 67.2 |
| fB | followers W 1400 | -51.3 | -56.3 | -49.8 | 65.9 |
| fD | followers W 1400 and supply switch W 960 | -52.0 | -57.1 | -50.0 | 65.9 |
| fE | fD with drivers W 720 | -52.8 | -57.8 | -50.1 | 65.0 |

fB raised the driver's vds at the peak at fs_cold from 0.138 to 0.151 V (8 mV over its vdsat) and was taken to the extracted core (`signoff run signoff/hatba.toml` on revision ade7af3). There the step at ff_cold and ff_hot settled in 17.0 and 22.9 ns against 13.8 and 17.1 ns, the differential margin at ff_hot fell to 61.5 deg, and the model_settling row failed at ff_cold (23.6%) and ff_hot (23.0%): the wider followers lower the resonant pole pair above the crossover (doc/notes/model_settling_pole_pair.rst), and the step rings longer. fB was reverted, and the wider drivers and switch of fA and fE, which add to the same node's capacitance, were not taken further.

HD3 at fs_cold therefore stays at -48.8 dBc extracted, listed in signoff/pending. The crossings' aim of -56 dBc was not reached at fs_cold by any attempt; each step of the driver's margin costs the margin of the loop's resonance, and a design that damps that resonance has not been found.
