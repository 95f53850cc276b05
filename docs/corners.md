# Crossing corners

Written by sweeps/corners_table.py from the values of one `make crossings` run (sweeps/crossings.toml): run of 2026-12-23, 20:21 to 20:56 UTC, on the working tree of commit f7dbbd0 with integ1's estimated bottom-plate capacitors removed (the netlists are those of the leaves before the integ2 and clkgen redraws, which netgen shows equal); SIGNOFF PASS crossings, 12 of 12 rows.

Each block's shortest bench at the corners that the specification's ranges (1.62 to 1.98 V, -10 to 70 C) allow but the five sign-off corners don't visit. Figures are from the **schematic** (xschem leaves, kit models, reltol 1e-4). Phase margins at 76.3 deg are the port method's floor (design review DR-2), not measurements.

| corner | what |
|---|---|
| ss_lowrc_1v62_cold | ss devices, low res and cap, 1.62 V, -10 C |
| ss_lowrc_1v98_cold | ss devices, low res and cap, 1.98 V, -10 C |
| ff_highrc_1v62_hot | ff devices, high res and cap, 1.62 V, 70 C |
| ff_highrc_1v98_hot | ff devices, high res and cap, 1.98 V, 70 C |
| ff_1v62_hot | ff devices, low res and cap, 1.62 V, 70 C |
| ff_1v62_cold | ff devices, low res and cap, 1.62 V, -10 C |
| ss_1v98_cold | ss devices, high res and cap, 1.98 V, -10 C |
| ss_1v98_hot | ss devices, high res and cap, 1.98 V, 70 C |

| row | limit | ss_lowrc_1v62_cold | ss_lowrc_1v98_cold | ff_highrc_1v62_hot | ff_highrc_1v98_hot | ff_1v62_hot | ff_1v62_cold | ss_1v98_cold | ss_1v98_hot | state |
|---|---|---|---|---|---|---|---|---|---|---|
| bias_start (us) | <= 50 | 9.17 | 8.97 | 8.58 | 8.759 | 8.866 | 9.059 | 8.898 | 8.64 | met |
| ota1_gain (dB) | >= 60 | 75.67 | 77.16 | 75.65 | 77.07 | 75.7 | 75.33 | 76.86 | 77.52 | met |
| ota1_gain_swing (dB) | >= 60 | 71.24 | 76.15 | 66.82 | 75.64 | 63.03 | 71.47 | 75.94 | 75.87 | met |
| ota1_pm (deg) | >= 60 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | met |
| ota1_cm_pm (deg) | >= 45 | 76.35 | 73.29 | 67.46 | 69.66 | 76.35 | 76.35 | 70.46 | 70.65 | met |
| ota2_pm (deg) | >= 60 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | met |
| ota2_cm_pm (deg) | >= 45 | 71.62 | 71.95 | 76.35 | 76.35 | 76.35 | 72.8 | 73.38 | 76.35 | met |
| switch_ron (kohm) | <= 20 | 12.38 | 4.675 | 4.515 | 3.016 | 4.515 | 4.719 | 4.675 | 4.548 | met |
| comp_decision (ns) | <= 50 | 2.214 | 1.08 | 1.355 | 0.8147 | 1.355 | 1.528 | 1.08 | 1.088 | met |
| nonoverlap_min (ns) | >= 10 | 36.18 | 20.71 | 29.03 | 18.66 | 29.03 | 28.48 | 20.71 | 23.48 | met |
| nonoverlap_max (ns) | <= 60 | 36.23 | 20.74 | 29.07 | 18.69 | 29.07 | 28.51 | 20.74 | 23.51 | met |
| delayed_lag (ns) | >= 5 | 34.08 | 19.33 | 27.48 | 17.54 | 27.48 | 26.9 | 19.33 | 22.04 | met |
