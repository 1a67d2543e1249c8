# Input offset from mismatch

This record is history: it was made on the schematic of revision a059635 and was not made again. The offset row of `signoff run` now gives the extracted figure at every sign-off.

HATBA has no trim, so its input offset is set by device mismatch. The transistor share comes from the MOSFETs of the OTA, the DDA and the bias block. The six feedback resistors add their own share because they carry the 0.2 V between the mixer's common mode and the output common mode, so a resistor mismatch unbalances the currents into vxp and vxn. The offset bench (benches/offset.sp) ties both mixer inputs to 0.9 V, finds the operating point, and divides the differential output by the gain of two.

Every figure below comes from the schematic of commit a059635 with its estimated wire loads. No layout is extracted yet, and no figure here comes from the behavioural model.

## How mismatch is switched

For each sample, `signoff sim` writes a deck that sets `MC_MM_SWITCH=1`, `mismatch_factor=1` and `MC_PR_SWITCH=0`, sets `.option seed=N` for sample N, and includes the kit's continuous models from libs.tech/combined. In those models each device instance draws its own `AGAUSS(0,1,1)` when its subcircuit is expanded, and the draw is multiplied by `MC_MM_SWITCH`. The MOSFETs take it in delvto, scaled by `sw_mm_vth0_*` over the square root of l, w and mult. res_high_po takes one draw in the sheet resistance of its head and one in its body, and cap_mim_m3_1 takes one in its area capacitance. Process variation stays off because `MC_PR_SWITCH` is 0.

ngspice looks a parameter up from the innermost subcircuit outwards, so a wrapper that sets `.param MC_MM_SWITCH=0` zeroes the mismatch of the kit device inside it, and the rest of the circuit keeps the global 1. The wrapper for pfet_01v8 is shown below. The others differ only in the device name, and the resistor wrapper passes w and l alone.

    .subckt nomm_pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
    .param MC_MM_SWITCH=0
    xdev d g s b sky130_fd_pr__pfet_01v8 l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
    .ends nomm_pfet_01v8

Copies of cells/hatba_*.spice and benches/surroundings.spice were written under build/ with sed, with every instance of the suppressed kind renamed to its wrapper. Each cell copy carries its own wrappers, because `signoff sim` requires every subcircuit that a schematic uses to be defined in that schematic. A copy of benches/offset.sp includes the copied surroundings, and a copy of signoff/hatba.toml points its `schematic` and the offset `deck` at the copies. Nothing in cells/, benches/ or signoff/ was changed, and the copies are not kept.

| Run | Devices with mismatch | Devices wrapped to zero |
|---|---|---|
| Resistors only | the ten res_high_po (six feedback units, two Rz, two DDA degeneration) | all 39 MOSFETs of the cells and the bench's two ibias mirror pfets |
| Transistors only | all 39 MOSFETs of the cells and the bench's two ibias mirror pfets | the ten res_high_po |
| Neither, as a check | the four MIM units only | every MOSFET and every res_high_po |
| Full | every device | none, the sign-off bench as it stands |

The four MIM units keep their mismatch in every run. They carry no DC current, so they cannot move the operating point. In the check run all 30 samples gave the same output (-6.7e-13 mV), so the wrappers leave no mismatch on the devices that they hold.

## Commands

Each run was made once, outside CI, from the project root, at most three ngspice processes at a time. `signoff sim` uses one thread per ngspice run. The configurations named build/mm/*.toml are the copies described above.

    signoff sim build/mm/none.toml offset --corner tt -j 3 --out build/mm/run_none_tt
    signoff sim build/mm/res_only.toml offset --corner tt -j 3 --out build/mm/run_res_only_tt
    signoff sim build/mm/fets_only.toml offset --corner tt -j 3 --out build/mm/run_fets_only_tt
    signoff sim signoff/hatba.toml offset --corner tt -j 3 --out build/mm/run_full_tt
    signoff sim signoff/hatba.toml offset --corner ss_cold -j 3 --out build/mm/run_full_ss_cold
    signoff sim signoff/hatba.toml offset --corner ff_hot -j 3 --out build/mm/run_full_ff_hot
    signoff sim signoff/hatba.toml offset --corner tt --samples 300 -j 3 --out build/mm/run_full300_tt

The mean, minimum and maximum were read from the `vos_mv` line of each sample's run.log. Sigma is the sample standard deviation (divided by n - 1), which is what `signoff sim` prints.

## Results

Every run uses the default draw of `signoff sim`, sample N with seed N.

| Run | Corner | Samples | Seeds | Sigma (mV) | Mean (mV) | Min (mV) | Max (mV) |
|---|---|---|---|---|---|---|---|
| Resistors only | tt | 30 | 1 to 30 | 0.557 | -0.246 | -1.459 | 0.703 |
| Transistors only | tt | 30 | 1 to 30 | 1.408 | 0.667 | -2.141 | 3.938 |
| Full | tt | 30 | 1 to 30 | 1.513 | 0.853 | -2.057 | 3.426 |
| Full | ss_cold | 30 | 1 to 30 | 1.568 | 0.903 | -2.123 | 3.613 |
| Full | ff_hot | 30 | 1 to 30 | 1.473 | 0.818 | -2.003 | 3.299 |
| Full | tt | 300 | 1 to 300 | 1.344 | -0.015 | -3.444 | 4.164 |

The full tt run of 30 samples repeats the sign-off row's 1.51 mV. The two extreme corners use the same seeds, and their samples follow the tt ones closely (correlation 0.9993 at ss_cold and 0.9997 at ff_hot), so the offset hardly depends on the corner. The 300-sample run shows that the 0.85 mV mean of the first 30 samples is a chance draw. Its own mean is -0.015 mV, within its standard error of 0.078 mV, and its sigma of 1.34 mV is 11% below that of the first 30 samples. Note that a sigma from 30 samples has a standard error of about 13%.

## Shares against the budget

The resistor and transistor shares add in squares to sqrt(0.557^2 + 1.408^2) = 1.514 mV, against 1.513 mV from the full run at tt with the same seeds. The match is closer than 30 samples can resolve, so it shows only that the two shares add as independent ones would. Note that the copies do not reproduce the full run sample by sample. The transistors-only samples follow the full run's closely (correlation 0.94), and the full run less the transistors-only run leaves 0.51 mV for the resistors. The resistors-only samples do not follow that remainder (correlation 0.15), so the resistors take other values there than in the full run, and only the sigmas can be compared.

| Share | Schematic, 30 samples at tt | Budget in HATBA architecture, Power, noise and offset |
|---|---|---|
| Transistors | 1.41 mV | 1.9 mV from the OTA |
| Resistors | 0.56 mV | 0.7 mV from the resistors |
| In all | 1.51 mV | 2.2 mV |

Both shares are below their budgets, the transistors by about a quarter and the resistors by about a fifth. The transistor share here also holds the DDA, the bias block and the bench's ibias mirror, which the budget's OTA figure does not name. The budget's two shares add in squares to 2.0 mV rather than the 2.2 mV it states. Every figure is below the 3 mV stretch limit, at each of the three corners.
