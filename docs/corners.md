# Crossing corners

Written by sweeps/corners_table.py from the values of one `make crossings` run (sweeps/crossings.toml): run of 2026-12-24, 17:12 to 17:34 UTC, on the working tree later committed as 7c1b888 (the lean clock generator; every leaf from its schematic); SIGNOFF PASS crossings, 12 of 12 rows.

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
| ota1_gain (dB) | >= 60 | 75.66 | 77.2 | 75.64 | 77.08 | 75.7 | 75.34 | 76.84 | 77.55 | met |
| ota1_gain_swing (dB) | >= 60 | 71.24 | 76.12 | 66.82 | 75.62 | 63.04 | 71.46 | 75.98 | 75.9 | met |
| ota1_pm (deg) | >= 60 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | met |
| ota1_cm_pm (deg) | >= 45 | 76.35 | 73.33 | 67.37 | 69.73 | 76.35 | 76.35 | 70.55 | 70.71 | met |
| ota2_pm (deg) | >= 60 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | met |
| ota2_cm_pm (deg) | >= 45 | 71.87 | 72.27 | 76.35 | 76.35 | 76.35 | 73.05 | 73.47 | 76.35 | met |
| switch_ron (kohm) | <= 20 | 12.38 | 4.675 | 4.515 | 3.016 | 4.515 | 4.719 | 4.675 | 4.548 | met |
| comp_decision (ns) | <= 50 | 2.214 | 1.08 | 1.355 | 0.8147 | 1.355 | 1.528 | 1.08 | 1.088 | met |
| nonoverlap_min (ns) | >= 10 | 36.59 | 18.35 | 27.92 | 16.28 | 27.92 | 27.93 | 18.35 | 20.67 | met |
| nonoverlap_max (ns) | <= 60 | 36.8 | 18.47 | 28.09 | 16.39 | 28.09 | 28.12 | 18.47 | 20.78 | met |
| delayed_lag (ns) | >= 5 | 32.92 | 16.33 | 25.43 | 14.7 | 25.43 | 25.12 | 16.33 | 18.68 | met |
