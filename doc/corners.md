# Crossings of the corners

Beside the three sign-off corners (tt at 1.8 V and 27 C, ss at 1.62 V and -20 C with the passives high, ff at
1.98 V and 85 C with the passives low), each block's shortest bench was run once at the crossings that the
specification's ranges allow. The corners are defined in `tests/crossings/crossings.toml`, which CI does not
read:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_low_supply | ff | 1.62 V | 85 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |
| ss_passives_low | ss | 1.62 V | -20 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_hot_high_supply | ss | 1.98 V | 85 C | high |

Slow and cold at 1.62 V is the ss sign-off corner itself. The slow corner at 85 C also has a row of the
sign-off, breakpoint_step_slow_hot, which runs the transfer bench there on both supplies. Each figure below
comes from

    signoff sim tests/crossings/crossings.toml BENCH --corner CORNER --samples 0

on the third revision at commit 068812b, with the six drawn leaves extracted and the other blocks as
schematics; signoff labels such runs "on the schematic". The rows of the transfer bench and of bench
master_startup were run on commit 8c61091 (the same circuit), after the transfer bench came to take steps
of at most 0.2 us on its ramps. The crossings were first run on commit c51acb7 on
the schematic; the cases found then are kept below.

## Figures

| bench (block) | figure | ff_low_supply | ff_passives_high | ss_passives_low | ss_hot | ss_hot_high_supply |
|---|---|---|---|---|---|---|
| bias_op (bias, trim_dac) | untrimmed master at code 16, uA | 1.133 | 0.840 | 1.220 | 0.915 | 0.918 |
| master_startup (whole circuit) | master within 1% after a 1 us supply ramp, us | 10.75 | 11.78 | 11.21 | 11.21 | 9.28 |
| brownout (bias) | back within 1% after a dip to 0.6 V, us | 3.71 | 3.65 | 2.79 | 3.92 | 3.92 |
| piece (input_mirror, pieces) | code found on trim_cmp | 9 | 28 | 4 | 22 | 22 |
| piece | largest error against the fit, % of 2 uA | 1.09 | 1.63 | 2.35 | 0.81 | 0.70 |
| piece | step at -1.2 / 0 / +1.2, % of 2 uA | 0.37 / 0.88 / 0.07 | 0.49 / 0.80 / 0.11 | 0.16 / 0.17 / 0.31 | 0.23 / 0.30 / 0.21 | 0.21 / 0.31 / 0.44 |
| comparator (segment_cmp, steer) | switching points, x | -1.204 / -0.003 / 1.197 | -1.212 / -0.012 / 1.188 | -1.181 / 0.024 / 1.227 | -1.194 / 0.008 / 1.208 | -1.204 / -0.003 / 1.197 |
| comparator | widest 10 to 90% handover, x | 0.015 | 0.016 | 0.013 | 0.019 | 0.016 |
| comparator | longest delay after a full-scale step, us | 0.33 | 0.32 | 0.47 | 0.44 | 0.41 |
| stability (both mirrors) | worst phase margin, degrees | 49.4 | 53.6 | 48.6 | 53.0 | 53.7 |
| headroom (signal path) | least Vds - Vdsat in a segment, V | 0.051 | 0.095 | 0.082 | 0.074 | 0.072 |
| headroom (ib pair of the squarers) | least of the ib sources and cascodes, V | 0.044 | 0.079 | 0.044 | 0.048 | 0.056 |
| headroom (every device of the pieces) | least Vds - Vdsat over its own segment, V | -0.173 | -0.198 | -0.003 | -0.041 | -0.038 |
| transfer (whole circuit) | code found by the search | 9 | 28 | 4 | 22 | 22 |
| transfer | largest transfer error after calibration, % of 2 uA | 1.54 | 2.51 | 3.69 | 1.85 | 2.00 |
| transfer | largest step at a breakpoint, % of 2 uA | 0.53 | 0.51 | 0.41 | 0.67 | 0.67 |

The transfer figures at ss_hot and ss_hot_high_supply are those of the sign-off's row
breakpoint_step_slow_hot in `signoff run signoff/copixeltanh.toml` on 8c61091, which runs the sign-off's ss
corner (passives high) at 85 C. Through that row the transfer bench at ss_passives_low also ran at 85 C on
both supplies: steps of 1.00 and 0.79% and errors of 3.29 and 1.56% of 2 uA, at code 3. The master's
start-up at the sign-off corners is 9.1, 12.1 and 10.2 us at tt, ss and ff, so the slowest of all is ss at
-20 C, the 12.1 us that the datasheet gives as the wait before calibration.

The bench piece holds every piece node at 0.6 V, so its step at x = 0 differs from the
whole circuit's by about 0.34% of 2 uA (tt, and ss at -20 and 85 C, on df1fb50); the rows of the transfer bench give the whole
circuit's.

Every block works at every crossing, and the figures lie within the rows and own limits of the sign-off
corners (handover within 0.1 of x, 45 degrees of margin, 50 mV of headroom in the signal path, a restart
after the dip), except for two groups of devices on the pending list. The ib sources of the outer pieces'
squarers keep 44 to 48 mV at ff_low_supply, ss_passives_low and ss_hot, under headroom_bias_cascodes with
the ib cascodes, which keep 37 mV at the ss sign-off corner. The pieces' own devices leave saturation at
the hot crossings: the fold cascodes xf3c of the concave pieces by up to 198 mV at ff and 41 mV at ss, and
the i4 diodes xp4 of the inner pieces by 8 mV at ss, under headroom_piece_devices.

## Fourth revision

The halves were run once at the crossings with their own transfer bench, which calibrates at each crossing's
own code, on commit 5130317 as schematics, when the bench still let ngspice step up to 5 us on its ramps:

    signoff sim tests/crossings/crossings.toml transfer_halves --corner CORNER --samples 0

| figure | ff_low_supply | ff_passives_high | ss_passives_low |
|---|---|---|---|
| code found by line_cmp | 9 | 28 | 4 |
| master after calibration, uA | 1.0019 | 1.0042 | 0.9980 |
| largest transfer error after calibration, % of 2 uA | 2.85 | 3.36 | 3.38 |
| at x | +0.01 | +0.01 | +0.03 |
| largest step at a handover, % of 2 uA | 0.04 | 0.10 | 0.36 |
| mean supply power, uW | 82.1 | 100.7 | 80.7 |

The largest error lies at x = 0 at every crossing, from the lag of the half lines that the sign-off corners
show as well (doc/failures.md, Still failing). Headroom, settling and loop margins of the halves were not run
at the crossings.

## Cases found and kept

The stability bench read 37 degrees at ff_passives_high when it ran at code 16, because the untrimmed master
of 0.84 uA left 0.04 uA in the input device at x = -2.5, a state that the calibrated circuit never reaches.
The bench now finds its code by an exhaustive sweep on the trim comparator at every corner; the row
loop_stability keeps the case.

At ff_low_supply the dump-side switch of the positive upper steering pair kept 40 mV at x = -2.5, because the
dump follower ran at a lower current density than the summing follower. Its device was matched to that
density (0.058 V after).

M4 of a squarer outside its segment leaves saturation (down to -0.40 V in the outer negative piece at
x = +2.5, ss_passives_low, on the third revision), because its i4 then reaches several uA. The piece is off
the output there, and it comes back within the settling time (bench settle at ss, 85 C: 1.92 us with the
leaves extracted on the third revision).

The headroom bench held code 16 until the third revision. At ss_passives_low, where the calibration takes
code 4, it read the ib cascodes of the outer pieces at 4 mV, against 64 mV at the calibrated code. The bench
now finds its code as the stability bench does, and judges the ib sources as well; the b copy cascodes that
it then found at 48 mV (ff on 1.62 V) were mended through the input mirror's cascode gate line.
