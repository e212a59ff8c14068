# copixeltanh datasheet

copixeltanh turns a summed input current into Iout = 3 µA + 2 µA·tanh(Iin / 2 µA) for inputs of ±5 µA
(x = Iin / 2 µA = ±2.5). It runs from 1.62 V to 1.98 V on SKY130 and is calibrated once after power-up
against a 4 µA reference current. This edition describes the third revision. The four pieces, the
segment comparator and the steering tree are drawn and simulated from their extracted layouts; the bias,
trim, input mirror and output mirror are schematics with junction areas and estimated wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| iin | input | signal current, −5 µA to +5 µA (positive into the pin); the pin sits near 0.8 V |
| iout | output | 1 µA to 5 µA sourced into the load, a transmission gate into a diode-connected NMOS with 0.5 pF |
| iref | input | 4 µA reference current for calibration |
| trim4 ... trim0 | input | trim code from the search logic, trim4 the most significant bit |
| en | input | high enables the trim comparator; low after calibration |
| cmp | output | trim comparator decision to the search logic, high while the trimmed bias is below the reference |

The search logic (`rtl/trim_search.sv`) takes clk, rst_n and cmp and gives code[4:0] and done. It tries
each bit for two clocks of 1 MHz, most significant first, and raises done after 12 clocks. The comparator is
disabled by done.

## Operation

The bias block makes a raw current with a small temperature slope, and the trim mirror scales it by
(0.75 + code/64) into the master current of 1 µA that biases every block in static units of 40 nA. The
bias restarts by itself from any state, a supply dip included. The input mirror adds a standing 6 µA to
Iin and copies the sum to the four pieces and to three segment comparators; a follower drives its gate
line.

Each piece forms A u² + B u + C of u = x − m. Its squarer is an up-down translinear quad in deep n-well,
with the bodies of m2 and m4 on their sources, worked over |Ix| up to about 2.7 Ib within the segment. The
convex pieces sink copies of i3 and i4 and the concave pieces source them, and a reference squarer at zero
input supplies the constant 2 Ib that each piece takes away again. Every piece includes 3 µA of standing
current, so each sinks between 1 µA and 5 µA over its segment.

The comparators at x = −1.2, 0 and +1.2 turn the controller copy and a 0.6 µA threshold into voltages
with matched diodes, amplify the difference in two stages and drive a tree of NMOS current-steering pairs
with complementary continuous levels. A handover takes 0.011 to 0.016 of x and follows a full-scale step
within 0.22 to 0.47 µs (bench `comparator` at tt, ss and ff, leaf extracted, on the third revision). The summing node and the dump are each held by a standard-vt PMOS device whose gate
line is driven by an NMOS follower; the summing device's copy is the output.

## Measured figures

Figures are from the whole sign-off run of the README (commit 59fdb30, 2026-12-24), with the six drawn
leaves extracted and the other blocks as schematics, at tt (1.8 V, 27 °C), ss (1.62 V, −20 °C) and ff
(1.98 V, 85 °C). The error before calibration is taken on the ramp at code 16.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| max transfer error after calibration, % of 2 µA | 1.00 | 2.07 | 2.75 | transfer |
| max transfer error before calibration, % of 2 µA | 1.00 | 24.0 | 34.0 | transfer |
| output step at a breakpoint, % of 2 µA | 1.11 | 1.07 | 0.44 | transfer |
| code found by the search | 16 | 23 | 9 | transfer |
| mean supply power over the sweep, µW | 112.5 | | | transfer |
| settling of a full-scale step to 1%, −20 °C and 85 °C, µs | | 1.61, 1.92 | | settle |
| worst phase margin of the follower loops, degrees | 51.3 | 52.4 | 49.9 | stability |
| bias start-up, worst of 1 µs and 100 µs ramps, µs | 6.0 | 5.9 | 6.4 | startup |
| error after a 50 mV supply change, % of 2 µA | 1.19 | 3.05 | 3.03 | supply |
| small-signal bandwidth at x = 0, MHz | | 0.79 | | ac |
| worst mismatch sample of ten, % of 2 µA | 26.3 | 25.9 | 23.8 | transfer |

The search takes 12 clocks and lands on the code of an exhaustive sweep at every corner. A full-scale
step from x = −2.5 to +2.5 overshoots: at ss the output peaks at 6.5 µA (85 °C) and 6.0 µA (−20 °C) for
about 0.4 µs, during the comparators' handover (0.31 to 0.47 µs after a full-scale step at ss, bench
`comparator`); which piece carries the excess was not recorded. The step down does not overshoot (the waveforms of `signoff sim
signoff/copixeltanh.toml settle --corner ss` on the same design, leaves extracted). The mismatch
samples miss the 5% limit (4.9 to 26.3% over the thirty), and the bandwidth misses the 2 MHz stretch
target, because x = 0 is the middle breakpoint and its comparator lies in the small-signal path there
(1.50 MHz at x = +0.1); both stand on the pending list in `signoff/pending`. The blocks at the crossings of
the corners are in `doc/corners.md`.

## Limits

The limits are those of the specification: 3% of 2 µA at typical, 5% at every corner and mismatch sample on
the extracted core, 1.5% step at each breakpoint, settling within 2 µs at the slow corner, calibration
within 16 clocks and ±1 code, and 120 µW at typical.
