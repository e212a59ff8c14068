# copixeltanh datasheet

copixeltanh turns a summed input current into Iout = 3 µA + 2 µA·tanh(Iin / 2 µA) for inputs of ±5 µA
(x = Iin / 2 µA = ±2.5). It runs from 1.62 V to 1.98 V on SKY130 and is calibrated once after power-up
against a 4 µA reference current. This edition describes the first cut, simulated as a schematic with
junction areas and estimated wire loads; no layout is drawn yet.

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
input mirror adds a standing 6 µA to Iin and copies the sum to the four pieces and to three segment
comparators. Each piece forms A u² + B u + C of u = x − m, where the square comes from an up-down
translinear quad whose bodies are tied to their sources. The comparators at x = −1.2, 0 and +1.2 steer
the piece of the present segment onto the summing node through NMOS current-steering pairs and send the
others to a dump. The output mirror copies the summing node to iout. Every piece includes 3 µA of
standing current, so each sinks between 1 µA and 5 µA over its segment.

A handover between two pieces lasts about 1 µs: the new output of a comparator ramps up first, and the
old one falls only after it has reached the gate level, so both pieces share the output while their values
agree at the breakpoint.

## Measured figures

All figures are from schematic simulations with `signoff sim signoff/copixeltanh.toml BENCH --corner tt
--samples 0` at 1.8 V and 27 °C, run on 2026-12-23, unless a row says otherwise.

| figure | value | bench |
|---|---|---|
| max transfer error after calibration | 2.24% of 2 µA | transfer |
| max transfer error before calibration (code 16) | 2.56% of 2 µA | transfer |
| output step at a breakpoint | 1.15% of 2 µA | transfer |
| mean supply power over the sweep | 112.5 µW | transfer |
| code found by the search | 16 | transfer, calibration |
| clock cycles of the search | 12 | calibration |
| search against an exhaustive sweep | 0 codes | calibration |
| bias start-up, worst of 1 µs and 100 µs supply ramps | 3.7 µs | startup |
| phase margin of the input follower loop, worst of x = ±2.5 | 67° | stability |
| settling of a full-scale step to 1%, −20 °C and 85 °C | 2.35 µs | settle |
| error after a 50 mV supply change, no recalibration | 2.34% of 2 µA | supply |
| small-signal bandwidth at x = 0 | 1.08 MHz | ac |
| raw bias, master at code 16 | 0.992 µA, 1.000 µA | bias_op |

At the slow corner (1.62 V, −20 °C) the error is 5.9% and the step 7.1%; at the fast corner (1.98 V,
85 °C) the search ends at code 9 and the error is 11% (schematic, same command with `--corner ss` and
`--corner ff`). The corners, mismatch, settling at the slow corner and the bandwidth are not met yet; the
pending list in `signoff/pending` gives each with its figure.

## Limits

The limits are those of the specification: 3% of 2 µA at typical, 5% at every corner and mismatch sample on
the extracted core, 1.5% step at each breakpoint, settling within 2 µs at the slow corner, calibration
within 16 clocks and ±1 code, and 120 µW at typical.
