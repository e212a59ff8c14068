# copixeltanh datasheet

copixeltanh is a current-mode tanh activation for the readout of an in-sensor neural-network imager on
SKY130. It turns a summed input current Iin of ±5 µA into Iout = 3 µA + 2 µA·tanh(Iin / 2 µA), with
x = Iin / 2 µA over ±2.5, and is calibrated once after power-up against a 4 µA reference current.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | −20 | 27 | 85 | °C |
| input current Iin, positive into iin | −5 | | 5 | µA |
| reference current into iref, during calibration | | 4 | | µA |
| source resistance at iin and iref | 100 | | | MΩ |
| calibration clock | | 1 | | MHz |
| output load | a transmission gate into a diode-connected nfet_01v8 with 0.5 pF of MIM | | | |

## Pins

| pin | direction | function | level |
|---|---|---|---|
| vdd | supply | positive supply | 1.62 V to 1.98 V |
| vss | supply | ground | |
| iin | input | signal current, −5 µA to +5 µA | 0.92 V to 1.27 V |
| iout | output | Iout, 1 µA to 5 µA sourced into the load | 0.54 V to 1.04 V into the load |
| iref | input | reference current for calibration | 1.13 V to 1.18 V at 4 µA |
| trim4 to trim0 | input | trim code, trim4 the most significant bit | logic levels of vdd |
| en | input | high enables the trim comparator | logic levels of vdd |
| cmp | output | high while the trimmed bias is below iref / 4 | logic levels of vdd |

The pin levels come from bench `pins` (`signoff sim signoff/copixeltanh.toml pins --corner C --samples 0`
on commit 8c61091, at tt, ss and ff on the extracted core) at code 16, with Iin at −5, 0 and +5 µA for iin
and at −5 and +5 µA for iout, and iref with 4 µA flowing in while Iin is −5 µA. iin sits lowest at ff with
−5 µA and highest at ss with +5 µA; iref sits at 1.127, 1.152 and 1.178 V at ff, tt and ss, on the diode
stacks of the trim comparator, so a reference source must deliver its 4 µA at up to 1.18 V. The iin pin's
level over the source's 100 MΩ is lost from the input, 11 nA (0.56% of 2 µA) at 1.12 V, and is part of the
transfer error.

The search logic (`rtl/trim_search.sv`) takes the comparator's decision and drives the trim pins:

| port | direction | function |
|---|---|---|
| clk | input | 1 MHz calibration clock |
| rst_n | input | low resets the search to code 16 |
| cmp | input | from the comparator |
| code[4:0] | output | to trim4 to trim0 |
| done | output | high when the search has finished; its inverse drives en |

## Design

![transfer at tt, ss and ff](transfer_corners.png)

The curve is split at x = −1.2, 0 and +1.2 into four quadratic pieces, fitted minimax with odd symmetry and
continuity at every breakpoint (0.53% of 2 µA of fitting error, `python3 -m design.fit`). Each piece forms A u² + B u + C of
u = x − m around an up-down translinear squarer of nfet_01v8_lvt in deep n-well, with the bodies of m2 and m4
on their sources, worked over |Ix| up to about 2.7 Ib within its segment. Its mirror ratios set A, B and C.
A reference squarer at zero input supplies the constant 2 Ib that each piece takes away again, and every
piece carries 3 µA of standing current, so each sinks between 1 µA and 5 µA over its segment.

The input mirror adds a standing 6 µA to Iin and copies the sum to the four pieces and to three segment
comparators. Each comparator turns its controller copy and a 0.6 µA threshold into voltages on matched
diodes, amplifies the difference in two stages and drives a tree of NMOS current-steering pairs with
complementary continuous levels, so that exactly one piece reaches the summing node and the others go to
the dump. The summing node and the dump are each held by a standard-vt PMOS device whose gate line is driven
by an NMOS follower, and the copy of the summing device is the output. The input mirror's gate line has a
follower of its own.

The bias block makes a raw current with a small temperature slope and starts by itself from any state, a
supply dip included. The trim mirror scales it by (0.75 + code / 64) into the master current of 1 µA, which
biases every block in static units of 40 nA.

The four pieces, the segment comparator and the steering tree are drawn by `layout/draw.py` and simulated
from their extracted layouts. The bias, trim, input mirror and output mirror are schematics with junction
areas and estimated wire loads.

## Operation

The figures of this section come from the run of the electrical characteristics below, whose table gives
the source of each.

### Power-up

The search logic must be held in reset for at least 12.1 µs after the supply settles. That is the time
the master current takes in the whole circuit, read at the trim mirror's output at code 16 with en high, to
come within 1% of its final value after a 1 µs supply ramp: 9.1, 12.1 and 10.2 µs at tt, ss and ff (bench
`master_startup`). After a 100 µs ramp it is within 1% when the ramp ends. The raw bias current alone
settles sooner (bench `startup`, which loads the bias with trim_dac and one raw unit), but in the circuit the
bias also carries the trim comparator. Released earlier, the search compares a master that is still rising,
and the code it keeps can be off; one code is 1.6% of every bias current. In reset the logic loads code 16,
the untrimmed master, and en is high. The bias comes back by itself after a supply dip.

### Calibration

iref must carry 4 µA while the search runs. After rst_n is released the logic tries each bit for two
clocks, most significant first, keeps a bit where cmp is high, and raises done after 12 clocks. done takes
en low, which turns the trim comparator off, and the code is held until the next reset. While en is high the
trim mirror's own output is compared with iref / 4, and a replica of the trim mirror holds the master
lines. When en falls, the output of the trim mirror returns to the master lines.

![calibration at tt](calibration.png)

### Normal operation

With the code held, Iout follows Iin. The piece of the present segment reaches the output, and a handover
at a breakpoint takes 0.011 to 0.016 of x. After a full-scale step the comparators decide within 0.22 to
0.47 µs, and the output settles to 1% within 2 µs at the slow corner. A rising full-scale step overshoots
to 6.5 µA at ss and 85 °C for about 0.4 µs. In that time the middle comparator has already chosen the positive
side and the upper one has not yet handed over, so the inner positive piece, read far above its segment,
carries the output. The falling step does not overshoot.

![full-scale step at ss](step.png)

A change of the supply after calibration moves the transfer error by up to about 1% of 2 µA per 50 mV, so
the circuit should be recalibrated after a larger change of the supply.

## Electrical characteristics

The figures below are from `signoff run signoff/copixeltanh.toml` on commit 8c61091, at tt (1.8 V, 27 °C),
ss (1.62 V, −20 °C, resistors and capacitors high) and ff (1.98 V, 85 °C, resistors and capacitors low), and
at ss at 85 °C on 1.62 V and 1.98 V where a row says so. They come from the transistor-level circuit with
the four pieces, the segment comparator and the steering tree extracted from their layouts and the other
blocks as schematics ("extracted core"), or from the behavioural model where the source says so. Errors are
of Iout − 3 µA against 2 µA·tanh(x), in % of 2 µA. The step at a breakpoint is the gap, where the
comparator's output crosses the middle of its swing, between two lines fitted to the error over 0.03 to
0.18 of x on each side. In that run the ramps of the transfer, sweep and supply benches took steps of at most
0.2 µs (0.0005 of x on the transfer ramp), which resolve the output inside a handover. The transfer and supply
benches now take steps of at most 0.5 µs, which read the max transfer error 1.11 / 2.39 / 2.80% at tt / ss /
ff (extracted core, on the circuit of 58081e4), within 0.018% of 2 µA of the table. Every row is taken after
calibration; the column before calibration gives the same figure on the ramp at code 16, run before the
search in the same bench. No row of the sign-off runs bench `master_startup`; its row comes from `signoff sim
signoff/copixeltanh.toml master_startup --corner C --samples 0` on the same commit, and has no limit.

| parameter | tt | ss | ff | before calibration, tt / ss / ff | limit | source | bench |
|---|---|---|---|---|---|---|---|
| max transfer error, ramp up and down, % | 1.12 | 2.41 | 2.82 | 1.12 / 24.0 / 34.0 | 3 at tt, 5 | extracted core | transfer |
| max transfer error, worst of ten mismatch samples, % | 24.8 | 26.3 | 25.6 | 30.0 / 48.9 / 63.3 | 5 | extracted core | transfer |
| output step at a breakpoint, both directions, % | 0.22 | 0.44 | 0.71 | 0.22 / 0.37 / 0.34 | 1.5 | extracted core | transfer |
| output step at a breakpoint, ss at 85 °C, 1.62 V / 1.98 V, % | | 0.67 / 0.67 | | ss: 0.43 / 0.48 | 1.5 | extracted core | transfer |
| code found by the search | 16 | 23 | 9 | | | extracted core | transfer |
| mean supply power over the sweep, µW | 112.5 | | | 120.9 | 120 | extracted core | transfer |
| settling of a full-scale step to 1%, −20 °C / 85 °C, µs | | 1.61 / 1.92 | | not measured | 2 | extracted core | settle |
| clocks from reset release to done | 12 | 12 | 12 | | 16 | extracted core with the logic | calibration |
| search result against an exhaustive sweep, codes | 0 | 0 | 0 | | ±1 | extracted core with the logic | calibration |
| worst phase margin of the follower loops, degrees | 51.3 | 52.4 | 50.0 | | 45 | extracted core | stability |
| raw bias current start-up, bias with trim_dac and one raw unit, worst of 1 µs and 100 µs ramps, µs | 6.0 | 5.9 | 6.4 | | 10 | schematic | startup |
| master current start-up in the whole circuit, trim mirror's output at code 16 and en high, worst of 1 µs and 100 µs ramps, µs | 9.1 | 12.1 | 10.2 | | none | extracted core | master_startup |
| transfer error after a 50 mV supply change, % | 1.31 | 3.31 | 3.11 | | 5 (stretch) | extracted core | supply |
| small-signal −3 dB bandwidth at x = 0, MHz | | 0.80 | | | 2 (stretch) | extracted core | ac |
| max transfer error of the model, % | 0.90 | 1.75 | 2.25 | | 3 at tt, 5 | model | model |
| model against the transistors, difference of max errors, % | 0.25 | 0.74 | 0.52 | | 1.5 | model and extracted core | model |

The ramp before calibration runs with en high, so the trim comparator draws current as well, and the two
power figures at tt differ by 8.4 µW at the same code. Over the mismatch samples the calibration does not
always lower the error, because it trims one master for the whole circuit and leaves the spread of each
piece and breakpoint as it is (tt sample 3 reads 17.0% before and 24.8% after). The model's dips inside the
handovers are shallower than the transistors', and at ss the transistors' largest error lies in the middle
handover (x = 0.03 on the sweep bench), so the model reads below the transistors there. The settling bench steps
after calibration only. The mismatch samples and the bandwidth miss their limits, and both stand on the
pending list (`signoff/pending`). So does the headroom of the pieces: at ff the cascoded PMOS diodes of the
pieces are out of saturation by up to 0.17 V within their segments (bench `headroom`). Figures over the whole ±25% range of the bias, and at 10,001 points, come
from the model and are in `doc/model_sweeps.md`.

![mismatch samples](transfer_mismatch.png)

![model against the transistors](model.png)

## Layout

The six drawn leaves, three a row: the four pieces, the segment comparator and the steering tree.

![drawn leaves](core_layout.png)

The quads of the inner positive piece (wells, diffusion and poly): four rows of p-well holes in one deep
n-well, the signal quad's rows outside and the reference quad's inside. In each row m2 and m4 have holes of
their own on their sources at the ends, and m1, m3, their cascodes and the i3 copies share the middle hole
on vss. The return row of each quad holds its holes in the reverse order, so both finger pairs of every
device sit point-symmetric about one centre. The quad fingers carry no dummies, and every other strip of the
pieces ends in one dummy at each end.

![quads of the inner positive piece](quad_layout.png)
