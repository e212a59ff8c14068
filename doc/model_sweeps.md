# Model sweeps

These figures come from the behavioural model (model/copixeltanh.va), whose parameters were fitted from
the piece, comparator and trim benches on the transistors with the drawn leaves extracted, one model bench
run per corner and supply. They were made by `make model-sweeps` on commit 7f75f46, which writes this file.

## Transfer at full resolution

The model swept over 10,001 points from -5 uA to +5 uA at the code that the transistors' search keeps.

| corner | supply, V | code | max error, % of 2 uA | at x |
|---|---|---|---|---|
| tt | 1.80 | 16 | 0.82 | -0.150 |
| ss | 1.62 | 23 | 1.79 | -0.125 |
| ff | 1.98 | 9 | 2.27 | +0.143 |

## Error before and after calibration

The raw bias is scaled from 0.75 to 1.25 of its value at the corner. Before calibration the trim holds its
reset code 16; after it, the code is the one that an exhaustive search on the model's trim comparator keeps.
Errors are in % of 2 uA, the worst of the 10,001 points.

| bias | tt before | tt code | tt after | ss before | ss code | ss after | ff before | ff code | ff after |
|---|---|---|---|---|---|---|---|---|---|
| 0.750 | 65.6 | 31 | 17.10 | 87.7 | 31 | 42.14 | 37.3 | 27 | 2.17 |
| 0.775 | 58.5 | 31 | 9.25 | 80.7 | 31 | 34.70 | 29.7 | 25 | 3.21 |
| 0.800 | 51.5 | 31 | 2.56 | 74.0 | 31 | 27.39 | 22.3 | 22 | 1.09 |
| 0.825 | 44.6 | 29 | 1.57 | 67.4 | 31 | 20.20 | 15.0 | 20 | 1.24 |
| 0.850 | 37.9 | 27 | 0.94 | 60.9 | 31 | 13.11 | 7.8 | 18 | 1.13 |
| 0.875 | 31.2 | 25 | 0.90 | 54.5 | 31 | 6.70 | 1.7 | 16 | 1.71 |
| 0.900 | 24.7 | 23 | 0.91 | 48.3 | 31 | 1.71 | 6.4 | 15 | 2.08 |
| 0.925 | 18.3 | 21 | 0.99 | 42.2 | 28 | 3.41 | 13.3 | 13 | 1.18 |
| 0.950 | 11.9 | 19 | 1.71 | 36.1 | 26 | 3.39 | 20.1 | 12 | 2.72 |
| 0.975 | 6.1 | 18 | 2.18 | 30.2 | 25 | 1.57 | 26.9 | 10 | 1.18 |
| 1.000 | 0.8 | 16 | 0.82 | 24.3 | 23 | 1.79 | 33.6 | 9 | 2.27 |
| 1.025 | 6.7 | 14 | 2.29 | 18.5 | 21 | 2.38 | 40.3 | 7 | 2.29 |
| 1.050 | 12.8 | 13 | 0.84 | 12.8 | 19 | 3.14 | 46.9 | 6 | 1.22 |
| 1.075 | 18.8 | 12 | 2.36 | 7.5 | 18 | 1.90 | 53.4 | 5 | 1.58 |
| 1.100 | 24.8 | 10 | 1.80 | 3.1 | 16 | 3.06 | 60.0 | 4 | 2.07 |
| 1.125 | 30.7 | 9 | 0.85 | 4.1 | 15 | 1.66 | 66.4 | 3 | 2.32 |
| 1.150 | 36.6 | 8 | 1.57 | 9.6 | 13 | 3.18 | 72.8 | 2 | 2.54 |
| 1.175 | 42.4 | 7 | 2.37 | 15.0 | 12 | 2.45 | 79.2 | 1 | 2.62 |
| 1.200 | 48.2 | 5 | 2.88 | 20.4 | 11 | 1.78 | 85.5 | 0 | 2.50 |
| 1.225 | 53.9 | 4 | 2.66 | 25.8 | 9 | 3.82 | 91.9 | 0 | 7.56 |
| 1.250 | 59.6 | 3 | 2.61 | 31.1 | 8 | 3.46 | 98.1 | 0 | 12.65 |

A code of 31 or 0 is the end of the trim. The trim scales the master from its fixed part alone (code 0) to
the fixed part and all five bits (code 31), so from a corner's own calibrated master it restores a bias
error only within the reach below, which the corner's own offset from nominal already uses in part.

| corner | worst before | worst after | bias reach of the trim |
|---|---|---|---|
| tt | 65.6 | 17.10 | 0.807 to 1.342 |
| ss | 87.7 | 42.14 | 0.900 to 1.472 |
| ff | 98.1 | 12.65 | 0.711 to 1.198 |

## Supply change after calibration

The model's parameters fitted at 50 mV above and below the corner supply, with the code that the search kept
at the corner supply.

| corner | at the corner supply | 50 mV above | 50 mV below |
|---|---|---|---|
| tt | 0.82 | 0.94 | 0.96 |
| ss | 1.79 | 1.36 | 2.55 |
| ff | 2.27 | 2.39 | 2.15 |
