# HATBA

HATBA is a fully differential baseband amplifier for the I/Q receive path of a SKY130 radio. It sits between the mixer and the ADC, gives a closed-loop gain of two through res_high_po feedback (1 kOhm in, 2 kOhm back) and drives a 1 pF sampling capacitor per side. It runs from 1.62 to 1.98 V and from -40 to 85 C.

The OTA is the classic three-stage NMOS-input op-amp of the MOSIS class-project paper (Guvench, "MOSIS Fabricated CMOS Operational Amplifiers for Class Projects in an Analog I.C. Design Course", section 4), made fully differential and moved from +/-5 V to 1.8 V. An nfet_01v8_lvt pair feeds a Miller-compensated pfet_01v8_lvt common-source stage, which drives nfet_01v8_lvt source followers in their own p-wells inside deep n-well. A differential-difference amplifier of native devices holds the output common mode at the vocm pin, and every current is mirrored from an external 10 uA reference.

```
            Rf 2k                                   
  inp --Rin 1k--+ vxp ---------------------------+---------- outn
                |  +-------+   +---------+   +-----------+  |
                +->| pair  |-->| stage 2 |-->| followers |--+ drvp = outp
                +->| lvt   |-->| Cc, Rz  |-->| lvt, DNW  |--+ drvn = outn
                |  +---^---+   +---------+   +-----------+  |
  inn --Rin 1k--+ vxn -|-------------------------+---------- outp
            Rf 2k      | vcmfb    +------+
                       +----------| DDA  |<--- outp, outn, vocm
                                  +------+
  ibias, en --> bias --> vbn, vbp
```

Loop gain is measured inside the closed loop with Tian probes placed where the straps join drvp to outp and drvn to outn, so no offset has to be cancelled by hand.

## Results

The figures below come from the sign-off run inside `.ci/run` on a clean clone of revision 7a9c302 (`make signoff`, which draws both cells, builds the LEF and runs `signoff run` on both configurations), whose verdicts were SIGNOFF PASS for hatba and for hatba_core. Every row marked extracted runs on the whole IP, hatba, as drawn and extracted flat by `signoff` with its capacitance (`parasitics = "c"`), inside the test surroundings; the loop, ac and model benches place hatba_core with the straps as wires, on the core's own extraction, because they reach nodes inside it. The specification asks for the DC gain on the schematic, but the ac bench reads it on the extracted core, whose extra capacitance does not move it at 1 kHz. The layout rows come from `signoff run signoff/hatba_core.toml` in the same run.

| Row | Limit | Worst | Corner | Range over corners | Source |
|---|---|---|---|---|---|
| Differential loop phase margin | 50 deg or more | 67.4 deg | ff_hot | 67.4 to 94.3 | extracted |
| Common-mode loop phase margin | 45 deg or more | 56.5 deg | ff_hot | 56.5 to 78.5 | extracted |
| Closed-loop -3 dB bandwidth | 25 MHz or more | 32.9 MHz | ss_hot | 32.9 to 75.7 | extracted |
| 0.1% settling of a 0.8 V step | 60 ns or less | 38.1 ns | ss_hot | 16.9 to 38.1 | extracted |
| Open-loop DC gain | 60 dB or more | 64.1 dB | ff_hot | 64.1 to 67.0 | extracted |
| HD3 at 0.8 Vppd and 5 MHz | -50 dBc or less | -56.0 dBc | ss_cold | -58.6 to -56.0 | extracted |
| Supply power | 4.7 mW or less | 3.71 mW | tt | | extracted |
| Gain at 1 MHz, 0.8 Vppd, typical | 1.98 to 2.02 | 1.997 | tt | | extracted |
| Gain at 1 MHz, 0.8 Vppd | 1.98 to 2.02 | 1.995 | ss_cold | 1.995 to 1.997 | extracted |
| Start-up time | 1000 ns or less | 498 ns | ss_cold | 386 to 498 | extracted |
| Input noise at 1 MHz (stretch) | 15 nV/rtHz or less | 14.2 nV/rtHz | ss_hot | 9.72 to 14.2 | extracted, .noise estimate |
| Input offset sigma (stretch) | 3 mV or less | 1.48 mV | tt, 30 samples | | extracted |
| Model settling agreement | 15% or less | 11.4% | ff_hot | 2.2 to 11.4 | model against extracted |
| Core area | | 29,911 um2 (174.4 by 171.5 um) | | | layout |
| Whole IP area, hatba | | 34,771 um2 (200.4 by 173.5 um) | | | layout |
| DRC of hatba_core and hatba, Magic's full rules and the kit's KLayout deck | no error | clean | | | layout |
| LVS against cells/hatba_core.spice and cells/hatba.spice | match | matched | | | layout |
| LEF abstract lef/hatba.lef against the drawn hatba, and equal to the one just built | pass | pass | | | layout |
| Differential phase margin of hatba_core on its own configuration | 50 deg or more | 67.4 deg | ff_hot | 67.4 to 94.3 | extracted |

Fourteen rows of the project's own hold the cases that were found on the plan, the linearity near the band edge, the figures of an ADC driver and the damping of the output stage:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| IM3 of two tones at 18.6 and 19.8 MHz, 0.2 V peak each at the output | -45 dBc or less | -47.9 dBc | ss_hot | extracted |
| Least vds - vdsat of every biased device | 50 mV or more | 63.6 mV | ss_cold | schematic leaves |
| Least vds - vdsat in the CMFB amplifier at full swing | 50 mV or more | 83.4 mV | ss_cold | DC sweep of the schematic blocks |
| Settled output distance from vocm after start-up | 20 mV or less | 16.0 mV | ss_cold | extracted |
| Supply current with en low | 1.2 uA or less | 0.0019 uA | ff_hot | extracted |
| Differential phase margin predicted by the model | 50 deg or more | 62.7 deg | ff_hot | model |
| vdd to output common mode at 1 MHz | -20 dB or less | -23.1 dB | ss_hot | extracted |
| vdd to differential output at 1 MHz, 30 mismatch samples | -50 dB or less | -61.9 dB | tt, worst sample | extracted |
| Mixer common mode to differential output at 1 MHz, 30 mismatch samples | -30 dB or less | -38.0 dB | tt, worst sample | extracted |
| Slew rate, 10% to 90% of a step twice full scale | 45 V/us or more | 54.5 V/us | ss_cold | extracted |
| Recovery to 0.1% from twice full scale | 100 ns or less | 79.6 ns | ss_cold | extracted |
| Differential loop gain margin | 10 dB or more | 10.6 dB | ss_cold | extracted |
| Common-mode loop gain margin | 10 dB or more | 15.6 dB | ff_hot | extracted |
| Climb of the closed-loop response above its running minimum, up to 1 GHz | 0.5 dB or less | 0.00 dB | every corner | extracted |

The low-power mode (lp high) has rows of its own, which hold the specification's rows at half the frequency. Its figures come from the same sign-off run of revision 7a9c302, on the whole IP's extraction, with lp set by each row:

| Row, lp high | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Differential loop phase margin | 50 deg or more | 58.7 deg | ff_hot | extracted |
| Common-mode loop phase margin | 45 deg or more | 49.7 deg | ff_hot | extracted |
| Closed-loop -3 dB bandwidth | 12.5 MHz or more | 31.5 MHz | ss_cold | extracted |
| 0.1% settling of a 0.8 V step | 120 ns or less | 59.9 ns | ff_hot | extracted |
| HD3 at 0.8 Vppd and 2.5 MHz (ss_cold, ss_hot, ff_hot) | -50 dBc or less | -54.6 dBc | ff_hot | extracted |
| Gain at 1 MHz, 0.8 Vppd | 1.98 to 2.02 | 1.995 | ss_cold | extracted |
| Start-up time | 2000 ns or less | 444 ns | ss_cold | extracted |
| Settled output distance from vocm after start-up | 20 mV or less | 6.6 mV | ss_cold | extracted |
| Supply power against the full mode's | 55% or less | 48.4% | ss_hot | extracted |
| Recovery of each output after an lp edge, enabled | 1000 ns or less | 151 ns | ss_cold | extracted |
| Supply current with en low, both modes | 1.2 uA or less | 0.0019 uA | ff_hot | extracted |
| Differential loop gain margin | 10 dB or more | 12.8 dB | ff_hot | extracted |
| Common-mode loop gain margin | 10 dB or more | 12.6 dB | ff_hot | extracted |
| Climb of the closed-loop response above its running minimum, up to 1 GHz | 0.5 dB or less | 0.39 dB | ff_hot | extracted |

The planted fault of the mode (the second ibias diode wired past its switches, so that it halves the currents in the full mode too) is caught by the power ratio.

IM3 was -29.0 to -35.8 dBc before the input pair was degenerated at twice its current (runs/im3.md, with the levers measured and the three attempts); it is now -47.9 to -57.0 dBc over the corners on the damped stage, and the aim of -50 dBc is missed at ss_cold and ss_hot. The drivers have a supply switch that is off while disabled, which took the current with en low from 1.44 uA (extracted, before it) to under 2 nA. The sweeps that CI does not run give, on the final damped stage, an output swing at 1 dB of compression of 2.18 Vppd at ss_cold and 3.05 Vppd at ff_hot, and a mixer common-mode range for a gain within 1% of two from 0.826 V (ss_cold) and 0.647 V (ff_hot) up to at least 1.4 V (runs/compression.md and runs/cm_range.md, extracted). Over 30 mismatch samples at tt (`make rejection`, runs/rejection.md, on the final cells) the worst rejection from vdd to the differential output is -60.8 dB at 1 MHz and from the mixer common mode -39.5 dB.

The two headroom rows are operating points, which a capacitance extraction does not move, so they run on the schematic leaf blocks. The planted faults were each caught in the same runs: Cc typed as 0.2 pF (by the differential phase margin, and again by the model's predicted margin), a follower's body on vss (by HD3) and the deep n-well left out of the layout script (by LVS). The fault planted with the model's distortion, the drivers' gate error left out of its output error, is caught by model_hd3 (18.7 and 21.2 dB against 3 dB at ss_cold and ss_hot, in the CI run of 60aba72).

The model bench lists the schematic leaf blocks beside the extracted core, because the output stages' static curves, the input pair's curve and its noise come from them, so signoff reports its rows as met on the schematic. Its transistor step, loop, hd3 and im3 runs are on the extracted core. `make model` records the model beside the transistors at every corner in both modes in runs/model.md, with its settling agreement at fit spans of 3, 4, 5 and 6 crossovers. On the damped stage the model's A(s) is the specification's two poles and a zero at every corner in the full mode, its divider carries Cf's zero, and its settling agrees with the transistors' within 1.2 to 8.3% at the row's span (runs/model.md on revision 4601bab).

The model tells the truth about distortion. `make hd3-mechanism` makes each part of the schematic core ideal in turn under the hd3, im3 and settle benches (runs/hd3_mechanism.md): HD3 at 5 MHz comes from the stage-2 drivers with lp low (at ss_cold, -55.7 dBc as drawn and -87.4 dBc with linear drivers, schematic, on revision 4601bab), whose gate needs more drive as the output nears its 0.9 V peak, and from the followers with lp high. Above the dominant pole the Miller capacitor holds o1 against its own capacitance, so the drivers' gate error reaches o2 times (1 + C1/Cc), and the model now carries that error at the output, with a degenerated input pair held to the pair block's cubic (doc/notes/model_hd3_referral.rst). In the sign-off run of revision c3d6d16 (`make signoff` in the working tree, before the start-up bench changed):

| Row of the project's own | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| The model's HD3 at 5 MHz against the extracted core's, ss_cold and ss_hot | 3 dB or less | 0.94 dB | ss_cold | model against extracted |
| The same with lp high | 3 dB or less | 1.39 dB | ss_hot | model against extracted |
| The model's IM3 of the im3 bench's tones against the extracted core's | 2 dB or less | 1.54 dB | ff_hot | model against extracted |
| The model's settling with lp high against the extracted core's | 15% or less | 44.9%, missed at four corners, listed in signoff/pending | ff_cold | model against extracted |

The extracted core's distortion in these rows comes from the model bench's own shorter hd3 and im3 runs. At tt and the fast corners the model's HD3 agrees within 1.6 dB too (`make model` on revision 4601bab, model against extracted, runs/model.md), and with lp high its IM3 is 2.7 to 4.1 dB better than the transistors', with no row, because the tones lie above that mode's band. The settling row with lp high stays open after three recorded attempts (runs/lp_model_settling.md): the extracted lp step overshoots after it slews, because the falling driver is starved of current, which the model's fitted poles do not hold. The 20 MHz multitone record (`make sndr`, ss_hot, seed 1, runs/sndr.md, with the model of revision 4601bab) gives 58.1 dB from the model with its noise; without noise the same nine tones give 61.9 dB in the model and 63.3 dB on the extracted whole IP.

The datasheet, doc/datasheet.rst, is the user guide: pins, biasing and enable, the figures at every corner with their sources, plots and the layout.

The output stage is damped. The second stage's output o2 rang near 200 MHz, which left 7.9 dB of differential gain margin at ss_cold and a closed loop there that fell to about 1.3 dB near 90 MHz and climbed back 2.2 dB near 180 MHz. The resonance bench (`make resonance`, runs/resonance.md) traced it to the Miller branch, whose Rz makes o2 inductive above the pole split, to the followers' negative input conductance of -0.63 to -0.71 mS where o2 rings on its own, with which the branch's Q formula accounts for the open-loop Q within 20%, and to the main loop, whose phase crossing sits at the ring and multiplies that Q by 1.5 to 1.9. A series 2 kOhm, 0.25 pF and 2 kOhm across o2p and o2n now damps the ring, Rz is about 610 Ohm (1.8/gm2, it was 770 Ohm), and a 0.8 pF capacitor across each 2 kOhm feedback resistor cancels the divider pole at the OTA's inputs, which gives back the phase that the damper and the lower Rz take, in both modes and without moving the crossover, so IM3 stays where it was. The followers are W 1200 (they were W 1000) for the driver's headroom at the 0.9 V peak. runs/resonance.md records the levers tried and both attempts; shorter followers cost HD3 (doc/notes/short_follower_hd3.rst), and a heavier damper took the phase margin with lp high (doc/notes/damper_lp_margin.rst). On the extracted IP (the sign-off run of revision 7a9c302) the least differential gain margin is 10.6 dB at ss_cold, the least common-mode one 12.6 dB at ff_hot with lp high, and the largest climb 0.39 dB at ff_hot with lp high, where it is ordinary peaking above the level at 1 kHz. Against the aims that a later gain of 1 would need, 13.5 dB and 64 deg at ff_hot in both modes, the stage gives 12.8 dB and 67.4 deg with lp low and 12.8 dB and 58.7 deg with lp high. The lef/hatba.lef pins now carry their direction and use (INPUT or OUTPUT with USE ANALOG, vdd and vss INOUT with USE POWER and GROUND), and outp and outn sit side by side on the right edge.

`make crossings` runs the shorter benches, now with the im3, operating-point and the new margin rows, at the crossings of the ranges (ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, the slow and fast corners with the other passives, sf and fs at 1.62 V and -40 C) and records them in runs/crossings.md, on the extracted IP of revision 159a747, the final damped stage, with every bench at its defaults (lp low). One row is missed there, which signoff/pending lists with its figure: the CMFB amplifier's headroom at sf_cold with the outputs at 0.9 V (-35.6 mV; doc/notes/dda_headroom_sf_cold.rst gives the cause and the attempts). HD3 at fs_cold is -50.4 dBc, which meets the specification's -50 dBc (it was -48.8 dBc before the damped stage; runs/hd3_fs_cold.md has the earlier attempts) but misses the aim of -53 dBc. The worst HD3 of the other crossings is -56.7 dBc (ss_cold_low_passives), IM3 is -47.2 to -52.9 dBc, the least differential gain margin 10.4 dB (ss_high_supply_cold) and the largest closed-loop rise with lp high 0.43 dB (ff_low_supply_hot). The headroom row is met at every crossing, 61.7 mV at least.

`make compression` and `make cm-range` characterise the extracted core at ss_cold and ff_hot. The first steps the mixer's 1 MHz amplitude and finds the output level at which the gain has fallen 1 dB, and the second sweeps the mixer's common mode at 0.8 Vppd out and finds where the gain leaves 1.98 to 2.02. Each interpolates between its steps, and its record gives the steps on either side.

| Figure | ss_cold | ff_hot | Record |
|---|---|---|---|
| Output swing at 1 dB compression, 1 MHz | 2.177 Vppd | 3.050 Vppd | runs/compression.md |
| Lowest mixer common mode with the gain within 1% of two | 0.826 V | 0.647 V | runs/cm_range.md |
| Highest mixer common mode with the gain within 1% of two | 1.4 V or more | 1.4 V or more | runs/cm_range.md |

At ss_cold the specification's 0.9 V mixer common mode is only 83 mV above the lower edge. At a 0.8 V mixer common mode the outputs already sit at 0.29 V common mode, and from 0.75 V down both outputs are held near vss and the gain collapses. The sweep ends at 1.4 V, where the gain was still inside the band at both corners.

The loop bench's T at 1 kHz agrees with A times beta from the ac bench within 0.27 dB at every corner with lp low and 0.49 dB with lp high, against the check's 1 dB (`make agreement` after the same sign-off run).

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high resistance and capacitance) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low resistance and capacitance). signoff/pending lists every figure and part that is not met or not built yet, and CI prints it.

![hatba layout](doc/img/layout.png)

## Setting up and running

On a fresh machine, from the root of a clone with the shared folder beside it:

| Purpose | Command |
|---|---|
| Main job: install the Python packages, then sign off every row at every corner | `make setup signoff` |
| Tests: install the Python packages, then run the unit tests and the sign-off | `make setup test` |

`.ci/run` runs the second command, after installing make and ngspice where they are missing. On a clean clone of revision 60aba72 with an empty HOME it took 1390 s of wall time on 8 cores and 6168 CPU-seconds: the unit tests 110 s, the spec check of signoff/hatba.toml 638 s and its five faults 591 s, with SIGNOFF OPEN for hatba (only the listed lp_model_settling row open) and SIGNOFF PASS for hatba_core. On a machine of 2 cores the same run would take at least about 52 minutes.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every bench |
| Magic | draws the core with the kit's device generators, writes the whole IP's LEF abstract (`make lef`), DRC and extraction (run by `signoff`) |
| netgen | LVS (run by `signoff`) |
| xschem | netlists the symbol of the whole IP in its test |
| Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk | measurements, tables, sizing, the behavioural model and its fits, plots, the layout script's assembly of the generated cells, and tests (`make setup` installs the packages) |
| KLayout's Python module, from $PYTHON_EXE | the picture of the layout (`make layout-png`) |
| the SKY130 PDK under $PDK_ROOT | device models, the Magic technology and the KLayout DRC deck |

## Make targets

| Target | What it does |
|---|---|
| `make tables CORNER=ss TEMP=-40` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and nfet_03v3_nvt into gm/ID, fT, gm/gds and junction-capacitance tables under build/tables |
| `make size` | prints the sizing sheet from those tables, with the predicted gains, poles, phase margin and headroom |
| `make bench B=settle CORNER=ff TEMP=85` | runs one bench at one corner (CORNER may also be a corner name such as ss_cold) |
| `make oppoint` | lists vds minus vdsat of every device at ss_cold and ff_hot into runs/, naming the revision |
| `make dda` | sweeps the CMFB amplifier's output current against common mode at ss_cold and ff_hot into runs/, naming the revision |
| `make draw` | draws hatba_core with the kit's Magic device generators into build/layout/hatba_core.gds, and the whole IP, hatba, around it into build/layout/hatba.gds |
| `make lef` | draws, writes the whole IP's LEF abstract with Magic into build/lef/hatba.lef, each pin with the direction and use of the port table in hatba/lef.py (checked in the written LEF), and copies it to lef/hatba.lef, which signoff holds equal to the one just built |
| `make layout` | draws both cells, then runs LVS and extraction of each through `signoff extract` |
| `make layout-png` | draws both cells and writes the picture of the whole IP to doc/img/layout.png |
| `make resonance` | runs the resonance bench (the o2 impedance, the follower's input admittance and the Miller branch) at ss_cold and ff_cold on the extracted core and on the schematic, the figures that runs/resonance.md quotes |
| `make crossings` | runs the shorter benches at the crossings of the ranges and records them in runs/crossings.md |
| `make compression` | steps the mixer's amplitude at ss_cold and ff_hot and records the output swing at 1 dB compression in runs/compression.md (SWEEP_JOBS=1 runs one simulation at a time) |
| `make cm-range` | sweeps the mixer's common mode at ss_cold and ff_hot and records the range over which the gain stays within 1% of two in runs/cm_range.md |
| `make signoff` | draws both cells and builds the LEF, then signs off every row at every corner on the extractions, and both drawn cells on their own configuration |
| `make model` | runs the model bench with the hd3, im3 and noise benches at every corner in both modes and writes runs/model.md and runs/model/CORNER.json and CORNER_lp.json |
| `make hd3-mechanism` | runs the hd3, im3 and settle benches on the schematic core with each part made ideal in turn, at the slow corners and in both modes, and writes runs/hd3_mechanism.md |
| `make sndr` | the model's 20 MHz multitone SNDR record at ss_hot (SNDR_CORNER and SEED change it) into runs/sndr.md and doc/img/sndr.png, with the same tones on the extracted whole IP through the multitone bench (a few minutes) |
| `make rejection` | runs the psrr and cmrr benches over 30 mismatch samples at tt (REJECTION_SEED sets the draw) and records the worst sample of each figure in runs/rejection.md |
| `make datasheet` | regenerates the tables and plots of doc/datasheet.rst from the last sign-off run and the model record |
| `make agreement` | compares the loop bench's T at 1 kHz with A times beta from the ac bench at every corner of the last sign-off run, within 1 dB |
| `make test` | unit tests, the sign-off and the agreement check |


## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, hatba_core.spice (OTA and feedback, with drvp and drvn as pins) and hatba.spice (the core with its straps) |
| benches/ | ngspice decks, one bench a file, and the shared test surroundings |
| hatba/ | tables, sizing sheet, measurements, operating-point listing, loop-gain agreement, crossings, the layout script and its picture, the behavioural model, its bench and records, the distortion mechanism bench and its record, the SNDR record and its multitone bench, the compression and common-mode sweeps, the mismatch rejection record, the LEF writer and the datasheet generator |
| signoff/ | the sign-off configurations of the whole circuit (hatba.toml) and of the drawn cells hatba_core and hatba (hatba_core.toml), the locked limits and the pending list |
| tests/ | unit tests, the planted faults in faults/ and hand-written test inputs in cases/ |
| xschem/ | the xschem symbol of hatba, which includes cells/hatba.spice (doc/symbol.rst) |
| lef/ | the LEF abstract of hatba, written by Magic through `make lef` and committed with its generator named on its first line; the signal pins are INPUT or OUTPUT with USE ANALOG, vdd and vss INOUT with USE POWER and GROUND |
| doc/ | the datasheet (a user guide), design review, design notes, and generated pictures in img/ |
| runs/ | recorded results of runs that CI does not make |
