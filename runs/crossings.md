# Crossings

The benches were run once at each crossing of the specification's ranges that no CI corner covers. Every figure comes from the schematic with its estimated wire loads, on commit f995d87f8d7d, and was made by `make crossings`. It writes build/crossings/crossings.toml, which includes signoff/hatba.toml with its locked limits and benches and adds the crossings as corners. Each crossing then runs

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
| dm_phase_margin | loop.dm_pm_deg | 50 deg or more | 70.07 met | 87.87 met | 76.06 met | 81.16 met | 82.45 met | 78.65 met |
| cm_phase_margin | loop.cm_pm_deg | 45 deg or more | 71.85 met | 85.29 met | 78.46 met | 79.74 met | 82.76 met | 79.18 met |
| bandwidth | ac.bw_mhz | 25 MHz or more | 67.49 met | 39.34 met | 68.05 met | 35.16 met | 48.57 met | 55.72 met |
| settling | settle.t_settle_ns | 60 ns or less | 25.58 met | 37.62 met | 26.41 met | 41.29 met | 32.22 met | 33.46 met |
| dc_gain | ac.dc_gain_db | 60 dB or more | 64.32 met | 68.66 met | 65.95 met | 66 met | 66.54 met | 65.23 met |
| hd3 (ss_cold, ss_hot) | hd3.hd3_dbc | -50 dBc or less | -64.59 met | -69.48 met | -56.66 met | -66.91 met | -72.4 met | -50.24 met |
| function | function.gain | 1.98 to 2.02 V/V | 1.996 met | 1.997 met | 1.996 met | 1.996 met | 1.996 met | 1.995 met |
| startup | startup.settle_ns | 1000 ns or less | 353.6 met | 456.2 met | 405.6 met | 387.2 met | 403.8 met | 439.4 met |
| dda_headroom | dda_sweep.min_margin_mv | 50 mV or more | 251.4 met | 261.3 met | 85.96 met | 265.4 met | -34.88 missed | 236.1 met |
| startup_common_mode | startup.cm_error_mv | 20 mV or less | failed, no figure | 4.219 met | 1.785 met | 2.306 met | 6.99 met | failed, no figure |

## Other figures

These have no limit and help to read the rows.

| Figure | Unit | ff_low_supply_hot | ss_high_supply_cold | ss_cold_low_passives | ff_hot_high_passives | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| loop.dm_crossover_mhz | MHz | 34.81 | 37.47 | 45.44 | 28.17 | 40.28 | 40.49 |
| loop.cm_crossover_mhz | MHz | 13.22 | 11.47 | 16.21 | 9.494 | 13.26 | 13.12 |
| loop.t15_mag | V/V | 2.302 | 2.367 | 2.968 | 1.838 | 2.597 | 2.616 |
| settle.out_cm_v | V | 0.6988 | 0.6943 | 0.6965 | 0.6973 | 0.6952 | 0.698 |
| hd3.out_cm_v | V | 0.6991 | 0.695 | 0.6974 | 0.6975 | 0.6936 | 0.6987 |
| startup.ibias_headroom_mv | mV | failed, no figure | 1229 | 869.6 | 1320 | 915.2 | failed, no figure |
| dda_sweep.min_native_source_v | V | 0.5008 | 0.358 | 0.3543 | 0.5052 | 0.4187 | 0.3321 |

## Outcome

These rows were missed: dda_headroom at sf_cold.

These figures were not measured, so they count as failed:

- startup_common_mode at ff_low_supply_hot: not measured: cm_error_mv is 0.62557 against at most 20 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_error_mv"]
- startup.ibias_headroom_mv at ff_low_supply_hot: no value, as the startup run gave none for row startup_common_mode
- startup_common_mode at fs_cold: not measured: cm_error_mv is 0.52589 against at most 20 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_error_mv"]
- startup.ibias_headroom_mv at fs_cold: no value, as the startup run gave none for row startup_common_mode
