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

Slow and cold at 1.62 V is the ss sign-off corner itself. Each figure below comes from

    signoff sim tests/crossings/crossings.toml BENCH --corner CORNER --samples 0 --schematic

on commit c51acb7, on the schematic. The piece bench on the extracted pieces differs from the schematic by
less than 0.02% of 2 uA at tt, ss and ff. The headroom bench at ff_low_supply was run again after the dump
follower was resized, with the figures given here.

## Figures

| bench (block) | figure | ff_low_supply | ff_passives_high | ss_passives_low |
|---|---|---|---|---|
| bias_op (bias, trim_dac) | untrimmed master at code 16, uA | 1.133 | 0.840 | 1.220 |
| brownout (bias) | back within 1% after a dip to 0.6 V, us | 3.71 | 3.66 | 2.80 |
| piece (input_mirror, pieces) | code found on trim_cmp | 9 | 28 | 4 |
| piece | largest error against the fit, % of 2 uA | 1.31 | 1.64 | 1.65 |
| piece | step at -1.2 / 0 / +1.2, % of 2 uA | 0.41 / 0.20 / 0.07 | 0.49 / 0.56 / 0.35 | 0.16 / 1.00 / 1.32 |
| comparator (segment_cmp, steer) | switching points, x | -1.209 / -0.009 / 1.185 | -1.217 / -0.018 / 1.175 | -1.191 / 0.011 / 1.212 |
| comparator | widest 10 to 90% handover, x | 0.051 | 0.048 | 0.045 |
| stability (both mirrors) | worst phase margin, degrees | 51.9 | 57.4 | 50.4 |
| headroom (signal path) | least Vds - Vdsat in a segment, V | 0.058 | 0.083 | 0.062 |

Every block works at every crossing, and every figure lies within the rows and own limits of the
sign-off corners: handover within 0.1 of x, 45 degrees of margin, 50 mV of headroom and a restart after the
dip.

## Cases found and kept

The stability bench read 37 degrees at ff_passives_high when it ran at code 16, because the untrimmed master
of 0.84 uA left 0.04 uA in the input device at x = -2.5, a state that the calibrated circuit never reaches.
The bench now finds its code by an exhaustive sweep on the trim comparator at every corner; the row
loop_stability keeps the case.

At ff_low_supply the dump-side switch of the positive upper steering pair kept 40 mV at x = -2.5, because the
dump follower ran at a lower current density than the summing follower. Its device was matched to that
density (0.058 V after).

M4 of a squarer outside its segment leaves saturation (down to -0.36 V in the outer negative piece at
x = +2.5, ss_passives_low), because its i4 then reaches several uA. The piece is off the output there, and
it comes back within the settling time (bench settle, 1.2 us on the schematic and 1.8 us with the leaves
extracted at ss, 85 C).
