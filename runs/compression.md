# Output swing at 1 dB compression

The closed-loop gain of HATBA at 1 MHz stays at two until the outputs approach their rails. The figure below is the differential output level, peak to peak at the fundamental, at which the gain has fallen 1 dB below its small-signal value. The mixer drives a 1 MHz sine at a 0.9 V common mode, and its amplitude per side (amp) is stepped.

| Corner | Small-signal gain | Output at 1 dB (Vppd) | Input at 1 dB (Vppd) | Between amp steps | Their outputs (Vppd) | Fraction |
|---|---|---|---|---|---|---|
| ss_cold | 1.9957 | 2.155 | 1.212 | 0.28 and 0.33 V | 1.978 and 2.161 | 0.97 |
| ff_hot | 1.9962 | 3.029 | 1.706 | 0.44 and 0.5 V | 2.972 and 3.082 | 0.52 |

## Interpolation

The small-signal gain is the gain at the smallest step, which agrees with the next step within 0.1 dB. The gain drop in dB is interpolated linearly between the last step short of 1 dB and the first step past it, and the output and input levels are read at the same fraction of that interval. As long as the output keeps rising between those two steps, their outputs bound the true point. The output level is that of the fundamental, which in hard clipping can exceed the waveform's own peak-to-peak swing.

## Method

Every figure comes from the drawn IP as extracted with its capacitance by `signoff` (hatba where the whole IP is drawn, else hatba_core inside the schematic straps), inside the test surroundings, on commit 46583b09ed08, with no uncommitted changes. `make compression` ran this command, with 2 runs at a time and one thread for each ngspice run:

    signoff sim signoff/hatba.toml compression --corner ss_cold,ff_hot --at amp=0.02,0.11,0.22,0.28,0.33,0.38,0.44,0.5 -j 2 --out build/sweeps/compression

It took 168 s of wall time and 315 s of CPU time. Each run is a 4 us transient of the compression bench, and `python3 -m hatba.measure level` takes the fundamentals of the differential input pins and outputs over its last two periods.

## Steps

### ss_cold

| amp (V) | Input (Vppd) | Output (Vppd) | Gain | Drop (dB) | Output common mode (V) |
|---|---|---|---|---|---|
| 0.02 | 0.0733 | 0.1464 | 1.9957 | 0.000 | 0.684 |
| 0.11 | 0.4034 | 0.8047 | 1.9947 | 0.004 | 0.684 |
| 0.22 | 0.8079 | 1.5743 | 1.9485 | 0.208 | 0.675 |
| 0.28 | 1.0290 | 1.9775 | 1.9217 | 0.328 | 0.638 |
| 0.33 | 1.2178 | 2.1609 | 1.7744 | 1.021 | 0.614 |
| 0.38 | 1.4096 | 2.2425 | 1.5909 | 1.969 | 0.601 |
| 0.44 | 1.6411 | 2.2894 | 1.3950 | 3.110 | 0.592 |
| 0.5 | 1.8735 | 2.3106 | 1.2333 | 4.180 | 0.588 |

### ff_hot

| amp (V) | Input (Vppd) | Output (Vppd) | Gain | Drop (dB) | Output common mode (V) |
|---|---|---|---|---|---|
| 0.02 | 0.0719 | 0.1434 | 1.9962 | 0.000 | 0.703 |
| 0.11 | 0.3952 | 0.7889 | 1.9962 | 0.000 | 0.704 |
| 0.22 | 0.7904 | 1.5778 | 1.9961 | 0.001 | 0.703 |
| 0.28 | 1.0060 | 2.0079 | 1.9959 | 0.001 | 0.701 |
| 0.33 | 1.1857 | 2.3652 | 1.9947 | 0.006 | 0.694 |
| 0.38 | 1.3661 | 2.7048 | 1.9800 | 0.071 | 0.717 |
| 0.44 | 1.5877 | 2.9715 | 1.8716 | 0.560 | 0.771 |
| 0.5 | 1.8149 | 3.0816 | 1.6979 | 1.406 | 0.791 |
