# Output swing at 1 dB compression

The closed-loop gain of HATBA at 1 MHz stays at two until the outputs approach their rails. The figure below is the differential output level, peak to peak at the fundamental, at which the gain has fallen 1 dB below its small-signal value. The mixer drives a 1 MHz sine at a 0.9 V common mode, and its amplitude per side (amp) is stepped.

| Corner | Small-signal gain | Output at 1 dB (Vppd) | Input at 1 dB (Vppd) | Between amp steps | Their outputs (Vppd) | Fraction |
|---|---|---|---|---|---|---|
| ss_cold | 1.9954 | 2.177 | 1.224 | 0.33 and 0.38 V | 2.174 and 2.257 | 0.04 |
| ff_hot | 1.9961 | 3.050 | 1.718 | 0.44 and 0.5 V | 2.983 and 3.099 | 0.57 |

## Interpolation

The small-signal gain is the gain at the smallest step, which agrees with the next step within 0.1 dB. The gain drop in dB is interpolated linearly between the last step short of 1 dB and the first step past it, and the output and input levels are read at the same fraction of that interval. As long as the output keeps rising between those two steps, their outputs bound the true point. The output level is that of the fundamental, which in hard clipping can exceed the waveform's own peak-to-peak swing.

## Method

Every figure comes from the drawn IP as extracted with its capacitance by `signoff` (hatba where the whole IP is drawn, else hatba_core inside the schematic straps), inside the test surroundings, on commit 58b4d2da44da, with uncommitted changes outside runs/. `make compression` ran this command, with 2 runs at a time and one thread for each ngspice run:

    signoff sim signoff/hatba.toml compression --corner ss_cold,ff_hot --at amp=0.02,0.11,0.22,0.28,0.33,0.38,0.44,0.5 -j 2 --out build/sweeps/compression

It took 357 s of wall time and 688 s of CPU time. Each run is a 4 us transient of the compression bench, and `python3 -m hatba.measure level` takes the fundamentals of the differential input pins and outputs over its last two periods.

## Steps

### ss_cold

| amp (V) | Input (Vppd) | Output (Vppd) | Gain | Drop (dB) | Output common mode (V) |
|---|---|---|---|---|---|
| 0.02 | 0.0734 | 0.1464 | 1.9954 | 0.000 | 0.684 |
| 0.11 | 0.4034 | 0.8047 | 1.9946 | 0.004 | 0.684 |
| 0.22 | 0.8078 | 1.5781 | 1.9535 | 0.184 | 0.676 |
| 0.28 | 1.0289 | 1.9825 | 1.9269 | 0.304 | 0.641 |
| 0.33 | 1.2174 | 2.1737 | 1.7855 | 0.966 | 0.616 |
| 0.38 | 1.4091 | 2.2566 | 1.6014 | 1.911 | 0.603 |
| 0.44 | 1.6407 | 2.3048 | 1.4048 | 3.048 | 0.595 |
| 0.5 | 1.8730 | 2.3268 | 1.2423 | 4.116 | 0.591 |

### ff_hot

| amp (V) | Input (Vppd) | Output (Vppd) | Gain | Drop (dB) | Output common mode (V) |
|---|---|---|---|---|---|
| 0.02 | 0.0719 | 0.1434 | 1.9961 | 0.000 | 0.704 |
| 0.11 | 0.3952 | 0.7889 | 1.9961 | 0.000 | 0.704 |
| 0.22 | 0.7905 | 1.5777 | 1.9960 | 0.001 | 0.703 |
| 0.28 | 1.0060 | 2.0078 | 1.9958 | 0.001 | 0.701 |
| 0.33 | 1.1857 | 2.3651 | 1.9946 | 0.006 | 0.694 |
| 0.38 | 1.3660 | 2.7068 | 1.9815 | 0.064 | 0.716 |
| 0.44 | 1.5873 | 2.9829 | 1.8793 | 0.524 | 0.772 |
| 0.5 | 1.8143 | 3.0992 | 1.7082 | 1.353 | 0.794 |
