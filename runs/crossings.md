# Crossings

The benches were run once at each crossing of the specification's ranges that no CI corner covers. Every figure comes from the extracted layout, on commit 624e29b1a5ce with uncommitted changes to cells, benches, signoff or hatba, and was made by `make crossings`. It writes build/crossings/crossings.toml, which includes signoff/hatba.toml with its locked limits and benches and adds the crossings as corners. Each crossing then runs

    signoff sim build/crossings/crossings.toml loop ac settle hd3 function startup dda_sweep --corner CROSSING -j 1 --out build/crossings/CROSSING

with at most 3 crossings at a time and one thread for each ngspice run. The power, disabled, noise, offset and oppoint benches were not run.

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
| dm_phase_margin | loop.dm_pm_deg | 50 deg or more | 67.76 met | 85.16 met | 73.57 met | 78.82 met | 80.18 met | 75.93 met |
| cm_phase_margin | loop.cm_pm_deg | 45 deg or more | 71.45 met | 84.95 met | 78.2 met | 79.28 met | 82.65 met | 78.83 met |
| bandwidth | ac.bw_mhz | 25 MHz or more | 68.59 met | 39.35 met | 69.8 met | 36.4 met | 50.59 met | 57.12 met |
| settling | settle.t_settle_ns | 60 ns or less | 22.38 met | 39.02 met | 26.97 met | 41.49 met | 32.58 met | 34.14 met |
| dc_gain | ac.dc_gain_db | 60 dB or more | 64.3 met | 68.63 met | 65.99 met | 66.01 met | 66.53 met | 65.39 met |
| hd3 (ss_cold, ss_hot) | hd3.hd3_dbc | -50 dBc or less | -64.13 met | -67.84 met | -56.68 met | -65.55 met | -72.2 met | -51.13 met |
| function | function.gain | 1.98 to 2.02 V/V | 1.996 met | 1.997 met | 1.996 met | 1.996 met | 1.996 met | 1.995 met |
| startup | startup.settle_ns | 1000 ns or less | 390 met | 506.8 met | 459.8 met | 439.6 met | 452.8 met | 492.6 met |
| dda_headroom | dda_sweep.min_margin_mv | 50 mV or more | 251.4 met | 261.3 met | 85.96 met | 265.4 met | -34.88 missed | 236.1 met |
| startup_common_mode | startup.cm_error_mv | 20 mV or less | 1.165 met | 6.251 met | 3.538 met | 0.2591 met | 2.164 met | 5.189 met |

## Other figures

These have no limit and help to read the rows.

| Figure | Unit | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| loop.dm_crossover_mhz | MHz | 32.79 | 34.98 | 41.88 | 26.98 | 38.9 | 37.19 |
| loop.cm_crossover_mhz | MHz | 12.05 | 10.58 | 14.7 | 8.792 | 12.23 | 11.98 |
| loop.t15_mag | V/V | 2.177 | 2.221 | 2.746 | 1.763 | 2.507 | 2.416 |
| settle.out_cm_v | V | 0.701 | 0.6918 | 0.694 | 0.6996 | 0.7026 | 0.6921 |
| hd3.out_cm_v | V | 0.7011 | 0.6928 | 0.6954 | 0.6997 | 0.6995 | 0.6935 |
| startup.ibias_headroom_mv | mV | 960.7 | 1229 | 869.6 | 1320 | 915.2 | 857.8 |
| dda_sweep.min_native_source_v | V | 0.5008 | 0.358 | 0.3543 | 0.5052 | 0.4187 | 0.3321 |

## Outcome

These rows were missed: dda_headroom at sf_cold.

The uncommitted changes in that run were the about texts of signoff/hatba.toml, signoff/pending and the new hatba/layout_png.py, committed unchanged as ba2a3e8 and cb7b52b. No cell, bench or measurement differed from commit 624e29b.
