# Mixer common-mode range

The mixer sits at a 0.9 V common mode in the specification's surroundings, and HATBA's feedback network carries that level to the input pair. The range below is the span of mixer common mode (mixcm) around 0.9 V over which the closed-loop gain at 1 MHz and 0.8 Vppd out stays within 1% of 2, that is 1.98 to 2.02.

| Corner | Gain at 0.9 V | Lowest mixer common mode (V) | Between | Highest mixer common mode (V) | Between |
|---|---|---|---|---|---|
| ss_cold | 1.9946 | 0.826 | 0.8 and 0.85 V | 1.40 or higher (end of the sweep) |  |
| ff_hot | 1.9961 | 0.647 | 0.6 and 0.65 V | 1.40 or higher (end of the sweep) |  |

## Interpolation

From 0.9 V the sweep is followed outward to the first level on each side whose gain is outside the band. The edge is interpolated linearly in gain between that level and its inner neighbour. Where every level on one side is inside the band, the range reaches at least the end of the sweep. The gain is the magnitude of the output's fundamental over the input's, signed by whether the output lies within 90 deg of the input, and a level inside the band must also lie within 10 deg of it.

## Method

Every figure comes from the drawn IP as extracted with its capacitance by `signoff` (hatba where the whole IP is drawn, else hatba_core inside the schematic straps), inside the test surroundings, on commit 58b4d2da44da, with uncommitted changes outside runs/. `make cm-range` ran this command, with 2 runs at a time and one thread for each ngspice run:

    signoff sim signoff/hatba.toml cm_range --corner ss_cold,ff_hot --at mixcm=0.6,0.65,0.7,0.75,0.8,0.85,0.9,1.1,1.4 -j 2 --out build/sweeps/cm_range

It took 370 s of wall time and 716 s of CPU time. Each run is a 4 us transient of the cm_range bench, and `python3 -m hatba.measure level` takes the fundamentals of the differential input pins and outputs over its last two periods.

## Steps

### ss_cold

| mixcm (V) | Input common mode (V) | Gain | Phase (deg) | Output (Vppd) | Output common mode (V) | Within 1% |
|---|---|---|---|---|---|---|
| 0.6 | 0.583 | -0.0474 | -180.0 | 0.020 | 0.024 | no |
| 0.65 | 0.632 | -0.0490 | -180.0 | 0.021 | 0.026 | no |
| 0.7 | 0.680 | -0.0506 | 180.0 | 0.022 | 0.029 | no |
| 0.75 | 0.729 | -0.0384 | -152.4 | 0.016 | 0.032 | no |
| 0.8 | 0.784 | 1.9638 | -9.6 | 0.793 | 0.260 | no |
| 0.85 | 0.845 | 1.9949 | -2.3 | 0.805 | 0.670 | yes |
| 0.9 | 0.894 | 1.9946 | -2.3 | 0.805 | 0.684 | yes |
| 1.1 | 1.088 | 1.9940 | -2.2 | 0.804 | 0.704 | yes |
| 1.4 | 1.380 | 1.9934 | -2.2 | 0.804 | 0.719 | yes |

### ff_hot

| mixcm (V) | Input common mode (V) | Gain | Phase (deg) | Output (Vppd) | Output common mode (V) | Within 1% |
|---|---|---|---|---|---|---|
| 0.6 | 0.583 | 1.7120 | -17.3 | 0.685 | 0.147 | no |
| 0.65 | 0.649 | 1.9963 | -1.9 | 0.789 | 0.627 | yes |
| 0.7 | 0.699 | 1.9962 | -1.8 | 0.789 | 0.667 | yes |
| 0.75 | 0.748 | 1.9961 | -1.8 | 0.789 | 0.684 | yes |
| 0.8 | 0.796 | 1.9961 | -1.8 | 0.789 | 0.694 | yes |
| 0.85 | 0.845 | 1.9961 | -1.8 | 0.789 | 0.699 | yes |
| 0.9 | 0.893 | 1.9961 | -1.8 | 0.789 | 0.704 | yes |
| 1.1 | 1.086 | 1.9960 | -1.8 | 0.789 | 0.714 | yes |
| 1.4 | 1.375 | 1.9959 | -1.8 | 0.789 | 0.725 | yes |
