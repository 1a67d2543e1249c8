# Supply and common-mode rejection over mismatch

The psrr and cmrr benches were run over 30 mismatch samples at tt on revision 58b4d2d with uncommitted changes, on the whole IP (hatba) as drawn and extracted with its capacitance, by this command from the project root:

    signoff sim signoff/hatba.toml psrr cmrr --corner tt --samples 30 --seed 1 -j 2 --out build/rejection

Each figure is the output's voltage per volt of the source (vdd for psrr, the mixer's common mode for cmrr) in dB, so a more negative figure rejects more. Without mismatch the differential output is set only by the asymmetry of the drawn core, which is why the differential figures are taken over samples. The worst sample is the greatest figure, and its seed is the one in that sample's deck.

| Figure | Path | Worst (dB) | Seed of the worst | Median (dB) | Best (dB) |
|---|---|---|---|---|---|
| psrr_dm_1m_db | vdd to the differential output at 1 MHz | -60.8 | 10009 | -73.8 | -96.4 |
| psrr_dm_10m_db | vdd to the differential output at 10 MHz | -41.0 | 10009 | -53.8 | -72.3 |
| psrr_cm_1m_db | vdd to the output common mode at 1 MHz | -25.4 | 10015 | -25.5 | -25.7 |
| psrr_cm_10m_db | vdd to the output common mode at 10 MHz | -5.4 | 10015 | -5.5 | -5.7 |
| cmrr_dm_1m_db | mixer common mode to the differential output at 1 MHz | -39.5 | 10009 | -48.8 | -81.0 |
| cmrr_dm_10m_db | mixer common mode to the differential output at 10 MHz | -39.7 | 10009 | -48.2 | -71.6 |
| cmrr_cm_1m_db | mixer common mode to the output common mode at 1 MHz | -18.5 | 10024 | -19.7 | -20.6 |
| cmrr_cm_10m_db | mixer common mode to the output common mode at 10 MHz | -18.4 | 10024 | -19.5 | -20.3 |
