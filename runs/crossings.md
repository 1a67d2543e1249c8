# Crossings

The benches were run once at each crossing of the specification's ranges that no CI corner covers. Every figure comes from the extracted layout, on commit 994bb282a376, and was made by `make crossings`. It writes build/crossings/crossings.toml, which includes signoff/hatba.toml with its locked limits and benches and adds the crossings as corners. Each crossing then runs

    signoff sim build/crossings/crossings.toml loop ac settle hd3 im3 function startup oppoint dda_sweep --corner CROSSING -j 1 --out build/crossings/CROSSING

with at most 3 crossings at a time and one thread for each ngspice run, every bench at its default parameters, so the rows set at parameters (those of the low-power mode) are not judged here. The hd3_half, power, modes, mode_change, disabled, noise, offset, psrr, cmrr, slew, compression, cm_range and model benches were not run.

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
| dm_phase_margin | loop.dm_pm_deg | 50 deg or more | 63.54 met | 86.17 met | 71.24 met | 78.74 met | 80.02 met | 75.23 met |
| cm_phase_margin | loop.cm_pm_deg | 45 deg or more | 59.34 met | 82.35 met | 69.3 met | 73.13 met | 76.78 met | 71.26 met |
| bandwidth | ac.bw_mhz | 25 MHz or more | 122.7 met | 51.43 met | 170.2 met | 56.32 met | 76.54 met | 169.8 met |
| settling | settle.t_settle_ns | 60 ns or less | 17.79 met | 29.27 met | 19.1 met | 29.89 met | 23.36 met | 29.08 met |
| dc_gain | ac.dc_gain_db | 60 dB or more | 62.57 met | 66.83 met | 64.64 met | 63.8 met | 64.93 met | 63.72 met |
| hd3 (ss_cold, ss_hot) | hd3.hd3_dbc | -50 dBc or less | -60.2 met | -83.06 met | -55.24 met | -81.93 met | -63.17 met | -48.84 missed |
| function | function.gain | 1.98 to 2.02 V/V | 1.995 met | 1.997 met | 1.995 met | 1.995 met | 1.996 met | 1.994 met |
| startup | startup.settle_ns | 1000 ns or less | 382.4 met | 461.4 met | 466.2 met | 386.6 met | 385.8 met | 505.6 met |
| headroom | oppoint.min_margin_mv | 50 mV or more | 125.2 met | 65.2 met | 69.6 met | 121 met | 113.5 met | 61.7 met |
| dda_headroom | dda_sweep.min_margin_mv | 50 mV or more | 249.9 met | 241.4 met | 84.05 met | 265.4 met | -35.62 missed | 214.3 met |
| startup_common_mode | startup.cm_error_mv | 20 mV or less | 5.145 met | 18.51 met | 11.56 met | 3.316 met | 8.295 met | 8.842 met |
| im3 | im3.im3_dbc | -45 dBc or less | -51.45 met | -53.21 met | -50.73 met | -51.2 met | -52.8 met | -46.23 met |

## Other figures

These have no limit and help to read the rows.

| Figure | Unit | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| loop.dm_crossover_mhz | MHz | 47.76 | 46.02 | 58.9 | 37.37 | 52.76 | 50.27 |
| loop.cm_crossover_mhz | MHz | 18.69 | 15.54 | 22.28 | 13.48 | 18.7 | 17.59 |
| loop.t15_mag | V/V | 3.131 | 2.786 | 3.754 | 2.355 | 3.262 | 3.15 |
| settle.out_cm_v | V | 0.7054 | 0.6808 | 0.6875 | 0.7036 | 0.6973 | 0.6902 |
| hd3.out_cm_v | V | 0.7052 | 0.6811 | 0.688 | 0.7034 | 0.6937 | 0.6907 |
| im3.tone_v | V | 0.1998 | 0.1996 | 0.1997 | 0.1996 | 0.1997 | 0.1994 |
| startup.ibias_headroom_mv | mV | 960.7 | 1229 | 869.6 | 1320 | 915.2 | 857.8 |
| dda_sweep.min_native_source_v | V | 0.4794 | 0.3382 | 0.3306 | 0.4865 | 0.3975 | 0.3106 |

## Outcome

These rows were missed: dda_headroom at sf_cold, hd3 at fs_cold.
