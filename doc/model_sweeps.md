# Model sweeps

These figures come from the behavioural model (model/copixeltanh.va), whose parameters were fitted from
the piece, comparator and trim benches on the transistors with the drawn leaves extracted, one model bench
run per corner and supply. They were made by `make model-sweeps` on commit e457265, which writes this file.

## Transfer at full resolution

The model swept over 10,001 points from -5 uA to +5 uA at the code that the transistors' search keeps.

| corner | supply, V | code | max error, % of 2 uA | at x |
|---|---|---|---|---|
| tt | 1.80 | 16 | 0.90 | +0.690 |
| ss | 1.62 | 23 | 1.75 | +0.656 |
| ff | 1.98 | 9 | 2.25 | -0.022 |

## Error before and after calibration

The raw bias is scaled from 0.75 to 1.25 of its value at the corner. Before calibration the trim holds its
reset code 16; after it, the code is the one that an exhaustive search on the model's trim comparator keeps.
Errors are in % of 2 uA, the worst of the 10,001 points.

| bias | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 0.750 | 65.6 | 31 | 17.10 | 87.7 | 31 | 42.15 | 37.3 | 27 | 2.15 |
| 0.775 | 58.5 | 31 | 9.25 | 80.7 | 31 | 34.71 | 29.7 | 24 | 1.48 |
| 0.800 | 51.5 | 31 | 2.56 | 74.0 | 31 | 27.40 | 22.3 | 22 | 1.07 |
| 0.825 | 44.6 | 29 | 1.57 | 67.4 | 31 | 20.20 | 15.0 | 20 | 1.21 |
| 0.850 | 37.9 | 27 | 1.04 | 60.9 | 31 | 13.12 | 7.8 | 18 | 1.13 |
| 0.875 | 31.2 | 25 | 0.85 | 54.6 | 31 | 6.70 | 1.7 | 16 | 1.71 |
| 0.900 | 24.7 | 23 | 0.86 | 48.3 | 30 | 3.74 | 6.4 | 15 | 2.06 |
| 0.925 | 18.3 | 21 | 1.08 | 42.2 | 28 | 3.52 | 13.3 | 13 | 1.15 |
| 0.950 | 11.9 | 19 | 1.72 | 36.1 | 26 | 3.51 | 20.1 | 12 | 2.72 |
| 0.975 | 6.1 | 18 | 2.17 | 30.2 | 24 | 3.75 | 26.9 | 10 | 1.15 |
| 1.000 | 0.9 | 16 | 0.90 | 24.3 | 23 | 1.75 | 33.6 | 9 | 2.25 |
| 1.025 | 6.7 | 14 | 2.30 | 18.5 | 21 | 2.39 | 40.3 | 7 | 2.29 |
| 1.050 | 12.8 | 13 | 0.86 | 12.8 | 19 | 3.23 | 46.9 | 6 | 1.22 |
| 1.075 | 18.8 | 11 | 2.96 | 7.5 | 18 | 1.87 | 53.4 | 5 | 1.56 |
| 1.100 | 24.8 | 10 | 1.80 | 3.1 | 16 | 3.14 | 59.9 | 4 | 2.05 |
| 1.125 | 30.7 | 9 | 0.94 | 4.1 | 14 | 4.20 | 66.4 | 3 | 2.30 |
| 1.150 | 36.5 | 8 | 1.56 | 9.6 | 13 | 3.27 | 72.8 | 2 | 2.54 |
| 1.175 | 42.4 | 6 | 3.29 | 15.0 | 12 | 2.47 | 79.2 | 1 | 2.62 |
| 1.200 | 48.2 | 5 | 2.89 | 20.4 | 10 | 4.51 | 85.5 | 0 | 2.50 |
| 1.225 | 53.9 | 4 | 2.66 | 25.8 | 9 | 3.98 | 91.8 | 0 | 7.56 |
| 1.250 | 59.6 | 3 | 2.62 | 31.1 | 8 | 3.58 | 98.1 | 0 | 12.65 |

A code of 31 or 0 is the end of the trim. The trim scales the master from its fixed part alone (code 0) to
the fixed part and all five bits (code 31), so from a corner's own calibrated master it restores a bias
error only within the reach below, which the corner's own offset from nominal already uses in part.

| corner | worst before | worst after | bias reach of the trim |
|---|---|---|---|
| tt | 65.6 | 17.10 | 0.807 to 1.342 |
| ss | 87.7 | 42.15 | 0.900 to 1.472 |
| ff | 98.1 | 12.65 | 0.711 to 1.198 |

## Supply change after calibration

The model's parameters fitted at 50 mV above and below the corner supply, with the code that the search kept
at the corner supply.

| corner | at the corner supply | 50 mV above | 50 mV below |
|---|---|---|---|
| tt | 0.90 | 0.84 | 1.05 |
| ss | 1.75 | 1.28 | 2.46 |
| ff | 2.25 | 2.38 | 2.12 |
