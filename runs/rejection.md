# Supply and common-mode rejection over mismatch

The psrr and cmrr benches were run over 30 mismatch samples at tt on revision 46583b0, on the whole IP (hatba) as drawn and extracted with its capacitance, by this command from the project root:

    signoff sim signoff/hatba.toml psrr cmrr --corner tt --samples 30 --seed 1 -j 2 --out build/rejection

Each figure is the output's voltage per volt of the source (vdd for psrr, the mixer's common mode for cmrr) in dB, so a more negative figure rejects more. Without mismatch the differential output is set only by the asymmetry of the drawn core, which is why the differential figures are taken over samples. The worst sample is the greatest figure, and its seed is the one in that sample's deck.

| Figure | Path | Worst (dB) | Seed of the worst | Median (dB) | Best (dB) |
|---|---|---|---|---|---|
| psrr_dm_1m_db | vdd to the differential output at 1 MHz | -61.5 | 10012 | -73.3 | -99.0 |
| psrr_dm_10m_db | vdd to the differential output at 10 MHz | -42.0 | 10012 | -53.9 | -72.1 |
| psrr_cm_1m_db | vdd to the output common mode at 1 MHz | -25.3 | 10015 | -25.5 | -25.6 |
| psrr_cm_10m_db | vdd to the output common mode at 10 MHz | -5.5 | 10015 | -5.7 | -5.8 |
| cmrr_dm_1m_db | mixer common mode to the differential output at 1 MHz | -38.9 | 10019 | -47.4 | -73.6 |
| cmrr_dm_10m_db | mixer common mode to the differential output at 10 MHz | -39.0 | 10019 | -47.5 | -87.9 |
| cmrr_cm_1m_db | mixer common mode to the output common mode at 1 MHz | -18.1 | 10024 | -19.6 | -20.8 |
| cmrr_cm_10m_db | mixer common mode to the output common mode at 10 MHz | -18.1 | 10024 | -19.4 | -20.3 |
