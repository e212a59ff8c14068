# Trim comparator failures

While en is high, trim_cmp steers the trim mirror's own output (dac) onto its summing node against iref / 4
plus half a step, and a replica of the trim mirror holds the master lines. When en falls, dac returns to
vcn and the replica is switched off. Each entry below is a failure met on this comparator, its cause and the
fix. Figures are from `signoff sim` with the trim cells as schematics and the drawn leaves of the core
extracted, unless the entry says otherwise.

## Failures

**The calibrated master read 1.35% over iref / 4 at ff.** With the first cut of this comparator, bench
trim at ff found code 9 and read the master at 1.0135 uA with en low, while dac itself carried 1.0047 uA
through xmsm into vcn. The other 8.8 nA came from the replica. With en low each replica path had its cascode
gate at vdd and its switch to vcn off, both pfet_01v8_lvt, and at 85 C the two in series still leaked into
vcn: 4.0 nA through xmfen from the fixed part and 0.75 to 1.09 nA from each binary unit. The leak is absent
while en is high, so the search never saw it, and the model's fit of bench trim read it as a fixed part 1.07%
larger. The other causes that were suspected are small at ff, code 9:

| cause | at ff, code 9 | of the master |
|---|---|---|
| replica leaking into vcn with en low (first cut) | 8.8 nA | 0.88% |
| dac's drain level, sum at 0.905 V while compared and vcn at 0.726 V after | 1.0040 against 1.0047 uA | 0.07% |
| half step sunk beside iref (xmhs) | 10.1 nA against half of the 18.2 nA step | 0.10% |
| iref lost in the source's 100 Mohm, pin at 1.127 V | 11.3 nA of 4 uA | 0.28%, as in the third revision |

Every replica path that is not steered into vcn is now dumped to vss, with en low as well. The gate of each
unit's dump is the complement of its steering gate (an inverter on in_b, in place of a NAND of the bit's
complement with en), and the fixed part has a dump of its own (xmfoff, gate en). With en low the replica's
inner nodes sit at 0.14 to 0.17 V, below vcn, its switches to vcn carry under 1e-22 A, and what the off
cascodes leak (6.6 nA from the fixed part at ff) goes to vss. Bench trim at ff now reads 1.0047 uA at code 9.

**model_agreement missed at ff.** The transistors' side of the model bench, bench sweep, kept en high
through its ramp, so the whole circuit ran on the replica (1.0047 uA at ff, code 9), while the model took
the master that bench trim reads with en low (1.0135 uA with the leak). The model read 4.27% of 2 uA at
x = 2.38 against 2.58% for the transistors, 1.69% apart. With the leak gone both masters agree, and bench
sweep now takes en low before its ramp, as bench piece does, so that both sides run on the trim mirror's
own output. The model bench at ff reads 2.27% against 2.58%, 0.31% apart.

**piece_halves on the third revision's ports.** Bench piece_halves and its generator
(`python3 -m design.piece_halves_deck`) were written for the third revision's ports of trim_dac and trim_cmp,
which the restored cells no longer have, so the deck would not have run. Both now pass dac and vcn, and the
bench runs at tt.

**transfer_halves at ff read 5.21% of 2 uA with this comparator.** On 7303c2c, where the halves still took
trim_cmp, bench transfer_halves read 2.81, 3.11 and 5.21% of 2 uA at tt, ss and ff (runs th_tt, th_ss and
th_ff, codes 16, 23 and 9). The figure at ff, over the corner limit of 5%, lies at x = -2.48, at the start of
the ramp after calibration, where the halves had 4.43% on 51e19bd with the third revision's comparator. It was
not looked into further, because main's halves now calibrate on line_cmp and take no trim_cmp. After the
second merge of main, the halves wire the trim mirror's output (dac) straight into vcn.

**Benches of the halves on the old ports of trim_dac.** Main's benches of the halves that take no trim_cmp
(comparator_halves, splitter) pass trim_dac the third revision's ports. In the merge they pass vcn for dac, so
that the trim mirror's output feeds the master directly, as in cells halves. Main's piece_halves had also lost
two nodes of static_lines when line_cmp came in, and main fixed it (53b1dce) as the first merge here did, with
vbp_raw and vcp_raw passed and en and cal tied low. Benches piece_halves and comparator_halves run at tt on
the merge.

## Results

Calibrated master per corner, without mismatch. The third revision compares iref with a x4 replica, and
the first cut and this revision compare dac itself. Third revision and first cut are from bench trim, this
revision from bench transfer (the search logic in d_cosim), with bench trim and bench calibration agreeing
on the code in runs tr, trim and cal below.

| corner | third revision | first cut | this revision | half a step |
|---|---|---|---|---|
| tt | 0.99973 uA, code 16 | 0.99976 uA, code 16 | 0.99971 uA, code 16 | 0.80% |
| ss | 1.0031 uA, code 23 | 1.0031 uA, code 23 | 1.0031 uA, code 23 | 0.77% |
| ff | 1.0047 uA, code 9 | 1.0135 uA, code 9 | 1.0047 uA, code 9 | 0.81% |

Every row that the trim comparator touches was run again on commit 7303c2c (this branch after the merge of
main), one bench and one corner a run, two runs at a time:

    signoff sim signoff/copixeltanh.toml BENCH --corner CORNER -j 1 --samples 0 --out build/dev/NAME

The run names are the bench's short name and the corner (tr_ff is bench transfer at ff, and settle_ss is
bench settle at ss with `--at temp=-20,85`). The four pieces, segment_cmp and steer ran as their extracted
layouts, and bias, trim_dac, trim_cmp, input_mirror and output_mirror as schematics, so signoff labels every
row "on the schematic". The README's results table is the whole `.ci/run` on a fresh clone of 80cb7d6, the
third revision's trim comparator. It gives a row's worst figure and the other end of its range, not every
corner.

| row | limit | 80cb7d6, worst | 80cb7d6, other end | tt | ss | ff | runs |
|---|---|---|---|---|---|---|---|
| transfer_error_typical, % of 2 uA | at most 3 | 0.99885 | | 0.99368 | | | tr |
| transfer_error_corners, % of 2 uA | at most 5 | 2.7527 (ff) | 0.99885 | 0.99368 | 2.0633 | 2.7513 | tr |
| breakpoint_step, % of 2 uA | at most 1.5 | 1.1099 (tt) | 0.44377 | 1.1072 | 1.0938 | 0.44376 | tr |
| supply_power, uW | at most 120 | 112.48 | | 112.48 | | | tr |
| settling_time, us | at most 2 | 1.9174 (ss, 85 C) | 1.6107 | | 1.6132 (-20 C), 1.9206 (85 C) | | settle |
| calibration_cycles | at most 16 | 12 | 12 | 12 | 12 | 12 | cal |
| calibration_code_error, codes | at most 1 | 0 | 0 | 0 | 0 | 0 | cal |
| model_agreement, % of 2 uA | at most 1.5 | 0.46686 (ss) | 0.15221 | 0.14742 | 0.46623 | 0.31315 | model |
| model_transfer_error_typical, % of 2 uA | at most 3 | 0.81665 | | 0.81898 | | | model |
| model_transfer_error_corners, % of 2 uA | at most 5 | 2.2725 (ff) | 0.81665 | 0.81898 | 1.7970 | 2.2713 | model |
| loop_stability, degrees | at least 45 | 49.91 (ff) | 52.386 | 51.312 | 52.438 | 49.964 | stab |
| supply_change_error, % of 2 uA (stretch) | at most 5 | 3.0459 (ss) | 1.186 | 1.0796 | 3.0464 | 3.0288 | supply |
| bandwidth, MHz (stretch) | at least 2 | 0.79377 | | | 0.79375 | | ac |
| bias_startup, us | at most 10 | 6.3668 (ff) | 5.914 | 5.998 | 5.9139 | 6.3667 | f_start |

Every row is met at every corner, except the stretch row bandwidth, which misses as before and stays on the
pending list (bandwidth_stretch). The worst figures move from 80cb7d6 by at most 0.01% of 2 uA, 0.05 degrees
of phase margin and 3.2 ns of settling, the last at ss and 85 C, still 80 ns inside the limit. Note that
`--corner` also judges the rows that the specification takes at tt only, so run tr_ff ends with supply_power
missed at 126.3 uW at ff. The specification takes power at tt, where it is met.

Main was merged twice more, 5923032 when branch rev4-line reached it and abf85a6 after, and both merges change
only the halves and their benches. Every run of the table above but ac_ss was repeated on abf85a6 with the
prefix f_ (f_tr_ff and so on), and each printed the same figures to the last digit. Bench transfer_halves, now
on line_cmp, reads 3.02, 3.04 and 3.68% of 2 uA at tt, ss and ff with codes 16, 23 and 8 (runs m2_th_tt,
m2_th_ss and m2_th_ff on 5923032, and m3_th_tt on abf85a6 gives 3.02% again), as the README gives for 8f2c1fe.
`python3 -m design.dcmatch --corner tt` runs on the merged halves (5923032), and benches comparator_halves,
piece_halves and splitter run at tt on abf85a6 (runs m3_ch_tt, m3_ph_tt and m3_sp_tt). Bench startup, whose
trim_dac now has its dac port tied to vcn, was run on f9785a0 only (runs f_start_tt, f_start_ss and
f_start_ff), a merge of main that changes no circuit.

The benches with no row agree with the search. Bench trim reads code 16, 23 and 9 and the master at
0.99971, 1.0031 and 1.0047 uA (tt, ss, ff), with a step of 1.59, 1.55 and 1.63% of the master. Bench
trim_step settles the compared current within 1 nA in 76, 105 and 78 ns (tt, ss, ff) after a code change,
well inside the 1 us clock.

With en low the comparator draws 0.22 uA from vdd at ff against 1.4 nA at tt (run tr_ff, supply_cmp_ua). It
goes to vss, not into vcn. An operating point of the trim cells alone at ff, code 9 and en low (a hand deck on
the netlists of run trim_ff, not kept) gives 37 nA in the off pfet of each of the five inverters that drive
the replica's dumps, minimum-length standard-vt devices at 85 C, and 2.9 to 6.6 nA from each off cascode into
its dump. The switches into vcn carry under 2e-22 A, and in that deck xmsm passes 1.00407 uA from dac while
the master's xmn carries 1.00403 uA. Of the rows, only supply_power counts it, and that row is taken at tt.

## Mismatch

Ten samples a corner with the seeds of row transfer_error_mismatch were run on 7303c2c, bench transfer
(runs mm_tt, mm_ss and mm_ff) and bench trim_threshold (runs thr_tt, thr_ss and thr_ff), each as

    signoff sim signoff/copixeltanh.toml BENCH --corner CORNER -j 2 --samples 10 --out build/dev/NAME

and bench trim_threshold without mismatch (`--samples 0`, runs thr0_tt, thr0_ss and thr0_ff). They repeat
the figures of the earlier runs on 71d0e6d to the last digit given here. Code and master at tt are from
bench transfer, and the threshold is from bench trim_threshold (below) on the same samples:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| code | 13 | 20 | 18 | 18 | 14 | 17 | 10 | 17 | 20 | 17 |
| master, uA | 0.9908 | 1.0030 | 0.9917 | 0.9910 | 1.0046 | 0.9914 | 0.9994 | 0.9916 | 1.0004 | 0.9990 |
| threshold, % | 0.108 | 0.010 | -0.010 | -0.071 | 0.219 | 0.012 | 0.070 | 0.144 | 0.210 | -0.049 |

The calibrated master spreads by sigma 0.55% (0.9908 to 1.0046 uA), against 0.52% for the first cut and 1.1 to
1.2% for the third revision. Most of it is the residual of the 5-bit search, whose uniform spread over one
step of 1.57 to 1.61% is a sigma of about 0.46%, and which bench transfer cannot separate from the rest. Over
the same seeds at ss and ff the calibrated master spreads by sigma 0.48% (0.9888 to 1.0033 uA, codes 15 to 28)
and 0.36% (0.9973 to 1.0075 uA, codes 4 to 12). In all thirty samples the search logic of bench transfer ends
on the code of bench trim_threshold's exhaustive search. Row transfer_error_mismatch still misses in every
sample (10.1 to 23.2% at tt, 11.2 to 25.5% at ss, 8.3 to 24.8% at ff), as it does on the third revision's
signal path.

Bench trim_threshold separates it. At the code of the search it reads the currents that the comparator
weighs and prints threshold_pct, the master at which the search turns against iref / 4 at the pin plus half
a step. Its spread is the calibrated master's spread beside the residual:

| corner | threshold, no mismatch | sigma, 10 samples | iref quarter, sigma | half step, sigma | master over the samples |
|---|---|---|---|---|---|
| tt | +0.076% | 0.103% | 0.092% | 0.022 of a step | 0.9908 to 1.0046 uA |
| ss | -0.008% | 0.116% | 0.104% | 0.025 of a step | 0.9888 to 1.0033 uA |
| ff | +0.152% | 0.091% | 0.080% | 0.019 of a step | 0.9973 to 1.0075 uA |

Every corner is within the plan's 0.15%. The iref stack against its quarter takes most of it, which
`python3 -m design.mismatch` budgets at 0.079, 0.089 and 0.069% (tt, ss, ff). The half step adds about 0.03%,
which the budget leaves out. The fix changed no device that the comparator matches, so the budget's term is
unchanged. Without mismatch the threshold lies 0.15% high at ff, where the half step is 0.55 of a step and
dac gives 0.07% more into vcn than into sum. Note that iref / 4 here is the current that reaches the pin, 0.28
to 0.29% under the source's 4 uA.

## Not run

The model bench with mismatch, the crossings, the headroom bench, bench ac at tt and ff, and the whole
`.ci/run` were not run on this comparator. Bench calibration was
run without mismatch only.
The trim cells are schematics in every run above, because they are not drawn.
