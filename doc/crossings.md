# Crossings of the corners

Each analog block's shortest benches once at the crossings the specification's ranges allow,
outside CI (schematic; run on 2026-12-24 with the netlists of the commit that adds this page):
the fast corner (ff, 125 C, bcs passives) at 3.0 V and the slow corner (ss, -40 C, wcs
passives) at 3.6 V, each bench over its own temperatures, by `signoff sim signoff/erita.toml
BENCH --corner fast --at vdd=3.0` and `--corner slow --at vdd=3.6`; and the passives at the
other extreme from the MOS (ss with bcs rppd and cmim, ff with wcs), by signoff's own run decks
of the slow and fast corners with the resistor and capacitor sections swapped, run with ngspice.
Slow and cold is the slow corner itself, which CI runs. Every figure below met its row.
Not run here: the switched blocks' benches (cmp_tran, ctrl_tran, io_tran, dac_tran,
ota1_settle) and the whole modulator (signoff/pending: crossings).

| bench | crossing | row | figures | limit |
|---|---|---|---|---|
| ptat_loop | fast, VDD 3.0 V | ptat_loop_pm | 67.25 to 69.06 deg | at least 55 |
| ptat_loop | slow, VDD 3.6 V | ptat_loop_pm | 73.4 to 77.23 deg | at least 55 |
| ptat_loop | ff MOS, 3.6 V, wcs rppd and cmim, -40 C | ptat_loop_pm | pm_deg 78.49 | at least 55 deg |
| ptat_loop | ff MOS, 3.6 V, wcs rppd and cmim, 125 C | ptat_loop_pm | pm_deg 73.32 | at least 55 deg |
| ptat_loop | ff MOS, 3.6 V, wcs rppd and cmim, 25 C | ptat_loop_pm | pm_deg 75.49 | at least 55 deg |
| ptat_loop | ss MOS, 3.0 V, bcs rppd and cmim, -40 C | ptat_loop_pm | pm_deg 69.13 | at least 55 deg |
| ptat_loop | ss MOS, 3.0 V, bcs rppd and cmim, 125 C | ptat_loop_pm | pm_deg 67.85 | at least 55 deg |
| ptat_loop | ss MOS, 3.0 V, bcs rppd and cmim, 25 C | ptat_loop_pm | pm_deg 68.49 | at least 55 deg |
| ptat_startup | fast, VDD 3.0 V | ptat_startup | 1.266e-05 to 0.008807 % | at most 1 |
| ptat_startup | slow, VDD 3.6 V | ptat_startup | 1.283e-05 to 0.01572 % | at most 1 |
| ptat_startup | ff MOS, 3.6 V, wcs rppd and cmim, -40 C | ptat_startup | err_pct 0.004587 | at most 1 % |
| ptat_startup | ff MOS, 3.6 V, wcs rppd and cmim, 125 C | ptat_startup | err_pct 1.409e-05 | at most 1 % |
| ptat_startup | ss MOS, 3.0 V, bcs rppd and cmim, -40 C | ptat_startup | err_pct 0.001532 | at most 1 % |
| ptat_startup | ss MOS, 3.0 V, bcs rppd and cmim, 125 C | ptat_startup | err_pct 1.897e-05 | at most 1 % |
| bias_startup | fast, VDD 3.0 V | bias_startup | 0.0001889 to 0.0003486 % | at most 1 |
| bias_startup | slow, VDD 3.6 V | bias_startup | 0.0002458 to 0.0002999 % | at most 1 |
| bias_startup | ff MOS, 3.6 V, wcs rppd and cmim, -40 C | bias_startup | err_pct 0.0002814 | at most 1 % |
| bias_startup | ff MOS, 3.6 V, wcs rppd and cmim, 125 C | bias_startup | err_pct 4.186e-05 | at most 1 % |
| bias_startup | ss MOS, 3.0 V, bcs rppd and cmim, -40 C | bias_startup | err_pct 0.000277 | at most 1 % |
| bias_startup | ss MOS, 3.0 V, bcs rppd and cmim, 125 C | bias_startup | err_pct 0.0002136 | at most 1 % |
| ota1_ac | fast, VDD 3.0 V | ota1_gain | 69.57 to 70.44 dB | at least 60 |
| ota1_ac | fast, VDD 3.0 V | ota1_ugf | 92.27 to 114.8 MHz | at least 20 |
| ota1_ac | fast, VDD 3.0 V | ota1_pm | 78.83 to 79.61 deg | at least 55 |
| ota1_ac | slow, VDD 3.6 V | ota1_gain | 70.07 to 71.4 dB | at least 60 |
| ota1_ac | slow, VDD 3.6 V | ota1_ugf | 65.6 to 81.65 MHz | at least 20 |
| ota1_ac | slow, VDD 3.6 V | ota1_pm | 85.25 to 86.11 deg | at least 55 |
| ota1_ac | ff MOS, 3.6 V, wcs rppd and cmim, -40 C | ota1_gain, ugf, pm | gain_db 70.36, ugf_mhz 65.71, pm_deg 84 | 60 dB, 20 MHz, 55 deg |
| ota1_ac | ff MOS, 3.6 V, wcs rppd and cmim, 125 C | ota1_gain, ugf, pm | gain_db 71.42, ugf_mhz 78.86, pm_deg 85.12 | 60 dB, 20 MHz, 55 deg |
| ota1_ac | ff MOS, 3.6 V, wcs rppd and cmim, 25 C | ota1_gain, ugf, pm | gain_db 71.13, ugf_mhz 71.78, pm_deg 84.77 | 60 dB, 20 MHz, 55 deg |
| ota1_ac | ss MOS, 3.0 V, bcs rppd and cmim, -40 C | ota1_gain, ugf, pm | gain_db 69.38, ugf_mhz 95.05, pm_deg 80.07 | 60 dB, 20 MHz, 55 deg |
| ota1_ac | ss MOS, 3.0 V, bcs rppd and cmim, 125 C | ota1_gain, ugf, pm | gain_db 70.41, ugf_mhz 120.4, pm_deg 80.37 | 60 dB, 20 MHz, 55 deg |
| ota1_ac | ss MOS, 3.0 V, bcs rppd and cmim, 25 C | ota1_gain, ugf, pm | gain_db 70.25, ugf_mhz 107.8, pm_deg 80.66 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | fast, VDD 3.0 V | ota2_gain | 69.08 to 69.89 dB | at least 60 |
| ota2_ac | fast, VDD 3.0 V | ota2_ugf | 115.5 to 122.4 MHz | at least 20 |
| ota2_ac | fast, VDD 3.0 V | ota2_pm | 71.14 to 72.07 deg | at least 55 |
| ota2_ac | slow, VDD 3.6 V | ota2_gain | 69.59 to 70.81 dB | at least 60 |
| ota2_ac | slow, VDD 3.6 V | ota2_ugf | 90.29 to 95.2 MHz | at least 20 |
| ota2_ac | slow, VDD 3.6 V | ota2_pm | 78.41 to 78.87 deg | at least 55 |
| ota2_ac | ff MOS, 3.6 V, wcs rppd and cmim, -40 C | ota2_gain, ugf, pm | gain_db 69.9, ugf_mhz 91.61, pm_deg 77.06 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | ff MOS, 3.6 V, wcs rppd and cmim, 125 C | ota2_gain, ugf, pm | gain_db 70.87, ugf_mhz 94.27, pm_deg 77.91 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | ff MOS, 3.6 V, wcs rppd and cmim, 25 C | ota2_gain, ugf, pm | gain_db 70.66, ugf_mhz 93.57, pm_deg 77.73 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | ss MOS, 3.0 V, bcs rppd and cmim, -40 C | ota2_gain, ugf, pm | gain_db 68.88, ugf_mhz 115.8, pm_deg 72.36 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | ss MOS, 3.0 V, bcs rppd and cmim, 125 C | ota2_gain, ugf, pm | gain_db 69.8, ugf_mhz 124.8, pm_deg 73.01 | 60 dB, 20 MHz, 55 deg |
| ota2_ac | ss MOS, 3.0 V, bcs rppd and cmim, 25 C | ota2_gain, ugf, pm | gain_db 69.75, ugf_mhz 121.2, pm_deg 72.96 | 60 dB, 20 MHz, 55 deg |
