# DDA sweep results

These runs simulate the DDA (cells/hatba_cmfb.spice) and the bias block (cells/hatba_bias.spice) as schematics, with estimated wire loads. They were made before the core was drawn, and the DC sweep needs no extraction, because a capacitance extraction does not move an operating point. The bench benches/dda_sweep.sp drives every pin from ideal sources and loads vcmfb and vbp with the stage-1 load shares of one side each, as in cells/hatba_input_pair.spice: a CMFB share of 8 x 10 um and a fixed share of 2 x 10 um, both pfet_01v8_lvt with L = 1 um and the drain held at 0.9 V.

The figures below were made from the project root by `make dda`, which runs

    signoff sim signoff/hatba.toml dda_sweep --corner ss_cold --out build/dda/ss_cold
    signoff sim signoff/hatba.toml dda_sweep --corner ff_hot --out build/dda/ff_hot

Each run writes its log and the three curves (dda_sweep_zero.dat, dda_sweep_pos.dat and dda_sweep_neg.dat, share current and its slope against common mode) to its folder under build/dda/.

## Figures

Share currents are those of one side. The CM gain is the slope of one CMFB share's current against output common mode at 0.7 V. The CM error is the change of that current at +/-0.4 V differential, divided by the CM gain. The swing and range gain ratios are the CM gain with each pair at +/-0.2 V and at +/-0.3 V of input, relative to the CM gain at balance. The crossover is the CM gain over 2 pi times the 2.47 pF Miller capacitor, an estimate that the loop bench replaces.

| Figure | ss_cold | ff_hot |
|---|---|---|
| supply_v | 1.62 | 1.98 |
| vbn_error_mv | 1.63e-06 | 1.819e-06 |
| vbn_v | 0.7508 | 0.6595 |
| vbp_v | 0.798 | 1.497 |
| fixed_ua | 18.58 | 21.18 |
| bias_block_ua | 30.24 | 31.06 |
| dda_tail_ua | 78.21 | 79.3 |
| vbn_off_mv | 1.622e-06 | 1.127e-05 |
| vbp_off_mv | 7.667e-06 | 0.0001017 |
| vcmfb_off_mv | 3.362e-05 | 0.0002022 |
| ibias_off_headroom_mv | 869.2 | 1320 |
| share_ua | 75.47 | 83.62 |
| gm_cm_us | 253.6 | 274.4 |
| share_at_zero_ua | 1.15e-05 | 0.07344 |
| share_at_max_ua | 147.4 | 166.9 |
| min_slope_us | 0.0001645 | 0.01241 |
| cm_crossover_mhz | 16.34 | 17.68 |
| share_pos_ua | 75.56 | 83.74 |
| gm_cm_pos_us | 211.2 | 223.3 |
| cm_error_pos_mv | 0.3473 | 0.4422 |
| swing_gain_pos | 0.8329 | 0.8137 |
| min_slope_pos_us | 0.4179 | 2.041 |
| share_neg_ua | 75.56 | 83.74 |
| gm_cm_neg_us | 211.2 | 223.3 |
| cm_error_neg_mv | 0.3473 | 0.4422 |
| swing_gain_neg | 0.8329 | 0.8137 |
| min_slope_neg_us | 0.4179 | 2.041 |
| cm_error_mv | 0.3473 | 0.4422 |
| range_gain_ratio | 0.4994 | 0.4917 |
| cm_pole_hz | 1.137e+08 | 6.87e+07 |
| phase_20mhz_deg | -10 | -17.11 |
| sense_drain_v_high | 0.7969 | 1.498 |
| ref_drain_v_high | 0.7971 | 1.499 |
| sense_source_p_v_high | 0.6036 | 0.7611 |
| sense_source_n_v_high | 0.3432 | 0.5152 |
| sense_drain_v_low | 0.7969 | 1.498 |
| ref_drain_v_low | 0.7971 | 1.499 |
| sense_source_p_v_low | 0.3432 | 0.5152 |
| sense_source_n_v_low | 0.6036 | 0.7611 |
| min_margin_mv | 85.47 | 265.4 |
| min_native_source_v | 0.3432 | 0.5152 |

The suffix high marks outp at 0.9 V and outn at 0.5 V, and low the opposite state.

## Saturation margins

Vds - vdsat in mV of every device that carries a bias current, in both full-scale states. The switches, the inverter and the disable pull-ups carry no DC current and are left out.

| Device | ss_cold high | ss_cold low | ff_hot high | ff_hot low |
|---|---|---|---|---|
| xdda.xsensep | 85 | 400 | 607 | 909 |
| xdda.xsensen | 400 | 85 | 909 | 607 |
| xdda.xrefp | 233 | 258 | 740 | 780 |
| xdda.xrefn | 258 | 233 | 780 | 740 |
| xdda.xtailsp | 507 | 247 | 624 | 378 |
| xdda.xtailsn | 247 | 507 | 378 | 624 |
| xdda.xtailrp | 409 | 344 | 543 | 458 |
| xdda.xtailrn | 344 | 409 | 458 | 543 |
| xdda.xload | 683 | 683 | 265 | 265 |
| xdda.xrefload | 683 | 683 | 265 | 265 |
| xbias.xref | 654 | 654 | 522 | 522 |
| xbias.xleg | 701 | 701 | 1360 | 1360 |
| xbias.xvbp | 682 | 682 | 266 | 266 |
| CMFB share | 579 | 579 | 864 | 864 |
| fixed share | 581 | 581 | 863 | 863 |


## Comparison with a pfet_01v8 diode

To check the DDA's headroom at ss_cold, an earlier ss_cold deck of this bench, with a 6 x 10 um CMFB share and a 4 x 10 um fixed share, was copied, xload, xrefload and both CMFB shares were changed to pfet_01v8 with the same sizes, and the copy was run directly with ngspice. This variant is not kept in the project.

| Figure | pfet_01v8_lvt, earlier deck | pfet_01v8, same deck |
|---|---|---|
| sense_drain_v_high | 0.797 | 0.358 |
| sense_source_p_v_high | 0.604 | 0.348 |
| margin of xdda.xsensep, high (mV) | 85 | -282 |
| min_margin_mv | 85 | -282 |
| gm_cm_us | 190.2 | 16.6 |
| share_ua | 56.58 | 55.68 |
| share_pos_ua | 56.65 | 51.36 |
| cm_error_pos_mv | 0.35 | -260 |

With the pfet_01v8 diode, every native device is in triode at ss_cold, the CM gain falls by a factor of 11, and the share current drops by 4.3 uA at 0.8 Vppd, so that the loop would raise the output common mode with swing.
