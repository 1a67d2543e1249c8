# CPU time of each bench

Each bench was run alone at each corner with `/usr/bin/time signoff sim signoff/hatba.toml BENCH --corner CORNER`, four runs at a time on the 8-core machine, on revision ac4be5b with the core drawn by `make draw` and extracted with capacitance (`parasitics = "c"`). CPU time is user plus system time of signoff, ngspice and the post script, in seconds. The offset bench runs its 30 mismatch samples at every corner here, while `signoff run` takes them at tt only. The oppoint and dda_sweep benches instantiate the schematic leaf blocks, because their figures are operating points that a capacitance extraction does not change.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|
| ac | 7.5 | 7.0 | 6.7 | 7.7 | 7.1 | 35.9 |
| dda_sweep | 1.3 | 2.0 | 1.4 | 6.8 | 1.7 | 13.1 |
| disabled | 10.1 | 10.6 | 10.5 | 9.5 | 8.8 | 49.6 |
| function | 14.2 | 15.0 | 14.6 | 14.2 | 14.8 | 72.7 |
| hd3 | 30.2 | 29.8 | 28.3 | 30.3 | 31.3 | 150.0 |
| loop | 7.9 | 7.5 | 6.3 | 7.7 | 8.0 | 37.4 |
| noise | 5.5 | 5.6 | 5.9 | 6.9 | 5.8 | 29.8 |
| offset | 32.2 | 35.1 | 32.9 | 32.3 | 31.9 | 164.3 |
| oppoint | 1.2 | 1.3 | 1.3 | 1.1 | 1.2 | 6.1 |
| power | 11.3 | 11.1 | 10.0 | 10.6 | 9.4 | 52.4 |
| settle | 26.1 | 26.3 | 25.4 | 25.3 | 23.9 | 127.1 |
| startup | 71.6 | 77.1 | 76.7 | 76.9 | 76.1 | 378.4 |
| im3 | 41.4 | 42.8 | 42.1 | 38.4 | 39.8 | 204.5 |
| psrr | 68.1 | 67.4 | 56.8 | 61.7 | 52.9 | 307.0 |
| cmrr | 56.3 | 72.4 | 59.2 | 60.0 | 58.5 | 306.4 |
| slew | 26.1 | 29.3 | 29.3 | 30.6 | 27.9 | 143.2 |

The im3 row was measured later in the same way, on revision 405c5bd (the degenerated input pair, extracted). All 60 runs of the other benches took 1117 s of CPU time, against 200 s for the eleven benches of the first cut on the schematic. The longest single run is the start-up bench, four copies of the whole circuit for 3 us, at about 77 s. The four copies of the extracted core weigh most, which is why the planted faults aim at the loop, hd3 and lvs checks.

The psrr, cmrr and slew rows were measured on revision 0eb7e9c with `-j 2`, one command at a time, on the extracted core. The psrr and cmrr benches each feed a row of 30 mismatch samples, which `signoff sim` runs at whichever corner --corner names, so each of their cells holds 30 samples, and the psrr cells also hold the run without mismatch that the psrr_cm row judges. A sample costs about 2 s because the ac sweep is short. `signoff run` takes those samples at tt only. The slew bench is one 300 ns transient at each corner.

With the whole IP drawn and the psrr, cmrr and slew benches in CI, `.ci/run` on a clean clone of revision b62f4b8 with an empty HOME took 604 s of wall time on the 8-core machine, unit tests, both sign-off runs with their faults and the agreement check included. The psrr, cmrr and slew rows above were measured on the core's extraction (revision 0eb7e9c), before the benches that place hatba simulated the whole IP's extraction; they were not measured again.

With the low-power mode's rows (the loop, ac, settle, function, startup and hd3_half benches run again with lp high, and the modes, mode_change and disabled benches in both modes), `.ci/run` on a clean clone of revision 6b6acd5 with an empty HOME took 1004 s of wall time, of which the spec check of signoff/hatba.toml took 630 s and its four faults 187 s. The CPU time of each new bench was not measured on its own.

## The damped output stage

The benches that changed with the damped stage were timed alone with `/usr/bin/time signoff sim signoff/hatba.toml BENCH --corner CORNER` on the first damped stage (the start-up bench on revision 5321a3d, the loop and ac benches on 546f404) and on the final one (the model and resonance benches on 64744ac), each on the whole IP's or the core's extraction, while other runs shared the machine, so the wall times are loose and the CPU times (user time of signoff, ngspice and the scripts) are the figures to read. A `signoff sim` of a bench that rows hold in both modes runs it twice, once with lp low and once with lp high.

| Bench | Corner | Runs | CPU (s) | Per run (s) | Before the damped stage, per run (s) |
|---|---|---|---|---|---|
| loop, with the gain margins in its post script | ff_hot | 2 | 29.9 | 15 | 8.0 |
| ac, with the closed-loop rise in its post script | ff_hot | 2 | 20.7 | 10 | 7.1 |
| model, with the fits and model steps at four spans | ff_hot | 1 | 119.1 | 119 | 88 |
| startup | ss_cold | 2 | 541.5 | 271 | 233 (same bench on revision 41c3eb4, timed the same way in this session) |
| resonance, not in CI | ss_cold | 1 | 50.8 | 51 | |

The loop and ac benches take longer partly because the extracted netlist grew (wider followers, the damper and Cf) and partly because of their post scripts. The start-up bench, four copies of the whole IP for 3 us, is the longest run in CI; it was timed on the earlier design as well to separate the design's share (16%) from the machine's.

With the damped stage and its rows (the gain margins and the closed-loop rise in both modes, the model's fits at four spans), `.ci/run` on a clean clone of revision 7a9c302 with an empty HOME and the shared folder beside it took 1789 s of wall time on the 8-core machine, just inside the 30-minute aim: the unit tests 260 s, the spec check of signoff/hatba.toml 1177 s and its four faults 297 s, and signoff/hatba_core.toml about a minute. The start-up bench's ten runs weigh most. Another shorter bench or a start-up bench of fewer copies is the next place to save time, because the next landing that adds rows will pass 30 minutes.

## The model's distortion

The model bench now also runs o1's admittance with o2 held, a DC sweep of the input-pair block and the hd3 and im3 decks on the extracted core (two periods of the sine ending at 0.6 us, one period of the tones after 0.3 us, both at a 0.5 ns step), and the model's rows hold it in both modes, so `signoff run` makes ten model runs where it made five. The start-up bench was made cheaper to pay for them: the full mode's record ends at 1.6 us in place of 3 us, still 1090 ns after the last event against the row's 1000 ns, and the step limit is 1 ns in place of 0.5 ns (every case's figure within 0.2 ns of the 0.5 ns run at ss_cold and ff_hot, one case 8.6 ns off at ff_cold, the worst case of every corner within 0.2 ns). The test of the datasheet generator reads every record before it draws the model's curves, so its tests of missing inputs fail in seconds. Each bench was timed alone on revision 88b63d3 with the start-up change in the working tree and the machine otherwise idle, with `/usr/bin/time signoff sim signoff/hatba.toml BENCH --corner CORNER`; CPU time is user plus system time of signoff, ngspice and the scripts.

| Bench | Corner | Runs | CPU (s) | Per run (s) | Before, per run (s) |
|---|---|---|---|---|---|
| model, with the transistors' hd3 and im3 | ss_cold | 2 (lp low and high) | 238.7 | 119 | 88 to 119 on the damped stage, timed under load |
| startup | ss_cold | 2 (lp low and high) | 239.8 | 120 | 277, the same bench before the change, timed alone in the same session (553.6 s for both) |
| startup | ff_hot | 2 (lp low and high) | 256.9 | 128 | |
| pytest of the whole tests/ folder | | | 199 s of wall time before the datasheet change | | test_datasheet.py alone: 160 s before, 40 s after |

`make signoff` on revision c3d6d16, before the start-up change and with the model's new rows, took 1754 s of wall time and 9164 CPU-seconds: the spec check 1084 s and its five faults 616 s, of which the model bench's runs for cc_0p2pf_model and model_error_dropped take the larger part. With the start-up change, `.ci/run` on a clean clone of revision 60aba72 with an empty HOME and the shared folder beside it took 1390 s of wall time and 6168 CPU-seconds (user and system time of the whole run): the unit tests 110 s, the spec check of signoff/hatba.toml 638 s, its five faults 591 s and signoff/hatba_core.toml about a minute.
