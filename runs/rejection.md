# Supply and common-mode rejection over mismatch

The psrr and cmrr benches were run over 30 mismatch samples at tt on revision 0eb7e9c, on hatba_core as drawn and extracted with its capacitance, by this command from the project root:

    signoff sim signoff/hatba.toml psrr cmrr --corner tt --samples 30 --seed 1 -j 2 --out build/rejection

Each figure is the output's voltage per volt of the source (vdd for psrr, the mixer's common mode for cmrr) in dB, so a more negative figure rejects more. Without mismatch the differential output is set only by the asymmetry of the drawn core, which is why the differential figures are taken over samples. The worst sample is the greatest figure, and its seed is the one in that sample's deck.

| Figure | Path | Worst (dB) | Seed of the worst | Median (dB) | Best (dB) |
|---|---|---|---|---|---|
| psrr_dm_1m_db | vdd to the differential output at 1 MHz | -59.9 | 10002 | -75.1 | -97.7 |
| psrr_dm_10m_db | vdd to the differential output at 10 MHz | -40.0 | 10002 | -54.9 | -74.4 |
| psrr_cm_1m_db | vdd to the output common mode at 1 MHz | -25.3 | 10003 | -25.4 | -25.6 |
| psrr_cm_10m_db | vdd to the output common mode at 10 MHz | -5.6 | 10003 | -5.7 | -5.8 |
| cmrr_dm_1m_db | mixer common mode to the differential output at 1 MHz | -38.0 | 10002 | -47.5 | -67.7 |
| cmrr_dm_10m_db | mixer common mode to the differential output at 10 MHz | -38.2 | 10011 | -47.3 | -78.3 |
| cmrr_cm_1m_db | mixer common mode to the output common mode at 1 MHz | -19.0 | 10028 | -19.7 | -20.6 |
| cmrr_cm_10m_db | mixer common mode to the output common mode at 10 MHz | -18.8 | 10028 | -19.4 | -20.1 |
