# Crossings

The benches were run once at each crossing of the specification's ranges that no CI corner covers. Every figure comes from the extracted layout, on commit 159a74756dd3, and was made by `make crossings`. It writes build/crossings/crossings.toml, which includes signoff/hatba.toml with its locked limits and benches and adds the crossings as corners. Each crossing then runs

    signoff sim build/crossings/crossings.toml loop ac settle hd3 im3 function startup oppoint dda_sweep --corner CROSSING -j 1 --out build/crossings/CROSSING

with at most 3 crossings at a time and one thread for each ngspice run, every bench at its default parameters, so the rows set at parameters (those of the low-power mode) are not judged here. The hd3_half, power, modes, mode_change, disabled, noise, offset, psrr, cmrr, slew, compression, cm_range, resonance, levers and model benches were not run.

| Crossing | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| ff_low_supply_hot | ff | 1.62 V | 85 C | low |
| ss_high_supply_cold | ss | 1.98 V | -40 C | high |
| ss_cold_low_passives | ss | 1.62 V | -40 C | low |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high |
| sf_cold | sf | 1.62 V | -40 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |

## Rows

Each figure is the worst value at that crossing, marked met or missed against the row's limit. A row that the limits hold at fewer corners is judged here as well, and its corners are named beside it. A bench that failed to run shows as failed.

| Row | Figure | Limit | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|
| dm_phase_margin | loop.dm_pm_deg | 50 deg or more | 67.07 met | 94.9 met | 76.6 met | 84.89 met | 87.39 met | 81.58 met |
| cm_phase_margin | loop.cm_pm_deg | 45 deg or more | 56.68 met | 78.75 met | 66.21 met | 70.07 met | 73.69 met | 67.95 met |
| bandwidth | ac.bw_mhz | 25 MHz or more | 75.6 met | 33.87 met | 67.02 met | 33.81 met | 44.88 met | 48.42 met |
| settling | settle.t_settle_ns | 60 ns or less | 18.48 met | 34.85 met | 21.84 met | 35.68 met | 27.63 met | 32 met |
| dc_gain | ac.dc_gain_db | 60 dB or more | 62.68 met | 66.84 met | 64.77 met | 63.8 met | 65.01 met | 63.91 met |
| hd3 (ss_cold, ss_hot) | hd3.hd3_dbc | -50 dBc or less | -61.56 met | -83.4 met | -56.66 met | -82.1 met | -64.68 met | -50.41 met |
| function | function.gain | 1.98 to 2.02 V/V | 1.995 met | 1.996 met | 1.995 met | 1.995 met | 1.996 met | 1.994 met |
| startup | startup.settle_ns | 1000 ns or less | 385 met | 459.8 met | 468.6 met | 388.2 met | 389.4 met | 507.2 met |
| headroom | oppoint.min_margin_mv | 50 mV or more | 125.2 met | 65.2 met | 69.6 met | 121 met | 113.5 met | 61.7 met |
| dda_headroom | dda_sweep.min_margin_mv | 50 mV or more | 249.9 met | 241.4 met | 84.05 met | 265.4 met | -35.62 missed | 214.3 met |
| startup_common_mode | startup.cm_error_mv | 20 mV or less | 5.174 met | 18.5 met | 11.54 met | 3.345 met | 8.28 met | 8.824 met |
| im3 | im3.im3_dbc | -45 dBc or less | -51.34 met | -52.87 met | -51.34 met | -50.47 met | -52.94 met | -47.16 met |
| dm_gain_margin | loop.dm_gm_db | 10 dB or more | 12.81 met | 10.42 met | 12.98 met | 11.92 met | 11.91 met | 11.74 met |
| cm_gain_margin | loop.cm_gm_db | 10 dB or more | 15.44 met | 22.05 met | 17.86 met | 21.11 met | 21.9 met | 18.81 met |
| closed_loop_rise | ac.closed_loop_rise_db | 0.5 dB or less | 3.793e-10 met | 0 met | 1.557e-10 met | 0 met | 5.602e-11 met | 8.071e-11 met |

## Other figures

These have no limit and help to read the rows.

| Figure | Unit | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| loop.dm_crossover_mhz | MHz | 46.79 | 47.31 | 58.54 | 37.62 | 53.33 | 50.44 |
| loop.cm_crossover_mhz | MHz | 18.67 | 15.48 | 22.26 | 13.42 | 18.62 | 17.58 |
| loop.t15_mag | V/V | 3.117 | 2.79 | 3.75 | 2.352 | 3.261 | 3.15 |
| settle.out_cm_v | V | 0.7055 | 0.6808 | 0.6875 | 0.7036 | 0.6973 | 0.6903 |
| hd3.out_cm_v | V | 0.7053 | 0.6811 | 0.688 | 0.7034 | 0.6937 | 0.6907 |
| im3.tone_v | V | 0.1999 | 0.1996 | 0.1998 | 0.1996 | 0.1997 | 0.1994 |
| startup.ibias_headroom_mv | mV | 960.7 | 1229 | 869.6 | 1320 | 915.2 | 857.8 |
| dda_sweep.min_native_source_v | V | 0.4794 | 0.3382 | 0.3306 | 0.4865 | 0.3975 | 0.3106 |

## Outcome

These rows were missed: dda_headroom at sf_cold.
