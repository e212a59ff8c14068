# copixeltanh

copixeltanh is a current-mode tanh activation for the readout of an in-sensor neural-network imager on
SKY130. A summed pixel-weight current Iin of up to ±5 µA becomes Iout = 3 µA + 2 µA·tanh(Iin / 2 µA). The
curve is split at x = −1.2, 0 and +1.2 (x = Iin / 2 µA) into four quadratic pieces, each built around an
up-down MOS translinear squarer in deep n-well, with a reference squarer at zero input that takes the
constant of the square term away. Three differential-pair current comparators steer the piece of the
present segment onto the output through NMOS current-steering pairs with continuous levels. The output
mirror's gate lines are driven by followers. A start-up calibration trims the bias against a reference
current with a 5-bit successive-approximation search. The four pieces, the comparator and the steering
tree are drawn by a script and extracted; the blocks around them are schematics.

```
                                   iref
                                    |
 +--------+  vbp_raw  +-------------v----+  cmp  +---------------------+
 | bias   |----+----->| trim_cmp         |------>| trim_search (logic) |
 +--------+    |      +------------------+       +---------------------+
               |               ^ trim[4:0]                 |
               |               +---------------------------+
               |      +------------------+                 |
               +----->| trim_dac         |<----------------+
                      +------------------+
                               | master lines vbn vcn vbp vcp, to every block below
                               v
        +--------------+  gin  +----------------+ p0..p3 +-------+  sum  +---------------+
 iin -->| input_mirror |------>| four pieces    |------->| steer |------>| output_mirror |--> iout
        |              |       | with squarers  |        |       | dump  |               |
        +--------------+       +----------------+        +-------+------>+---------------+
               | clo cmid chi                                ^ q, qb
               v                                             |
        +------------------------+                           |
        | segment_cmp x3         |---------------------------+
        +------------------------+
```

## Results

The table is `spec/table.md` of `signoff run signoff/copixeltanh.toml` on commit 8c61091 on 2026-12-25,
which took 58.7 minutes on 8 cores; its ramp benches stepped at most 0.2 µs, so that the output inside a
handover is resolved. The transfer and supply benches now step at most 0.5 µs, which reads the transfer
error within 0.018% of 2 µA of that at tt, ss and ff (transfer bench, extracted core, on the circuit of
58081e4) in less than half the time. The four pieces, the segment comparator and the steering tree ran as
their extracted layouts with Magic's capacitances; the bias, trim, input mirror and output mirror ran as
schematics with estimated wire loads, so signoff labels every row "on the schematic". The run ended SIGNOFF
OPEN, with the row that missed on the pending list (`signoff/pending`). The drawn core's own configuration,
`signoff/copixeltanh_core.toml`, ends SIGNOFF PASS in `.ci/run` (DRC in Magic and KLayout, LVS in netgen,
extraction, its layout fault and its row).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| max \|Iout - 3 uA - 2 uA tanh(Iin / 2 uA)\| over Iin in [-5, 5] uA, slow ramp up and down, after calibration | at most 3 | 1.1234 | % of 2 uA | tt | 1.1234 | 1.1234 | met on the schematic |
| max transfer error at every corner, extracted core | at most 5 | 2.8152 | % of 2 uA | ff | 1.1234 | 2.8152 | met on the schematic |
| max transfer error in every mismatch sample at every corner, extracted core | at most 5 | 26.288 | % of 2 uA | ss sample 3 | 8.165 | 26.288 | missed on the schematic |
| output step at x = -1.2, 0 and +1.2, both sweep directions | at most 1.5 | 0.705 | % of 2 uA | ff | 0.22312 | 0.705 | met on the schematic |
| full-scale input step, both directions, to within 1% of the final output, extracted core | at most 2 | 1.9203 | us | ss temp=85 | 1.6137 | 1.9203 | met on the schematic |
| 1 MHz clocks from reset release to done, transistors with the logic | at most 16 | 12 | clock cycles | tt | 12 | 12 | met on the schematic |
| search result against an exhaustive sweep on the same comparator | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| mean supply power over the full-scale sweep | at most 120 | 112.49 | uW | tt | 112.49 | 112.49 | met on the schematic |
| difference between the max transfer errors of the model and the transistors at the same corner | at most 1.5 | 0.74196 | % of 2 uA | ss | 0.25466 | 0.74196 | met on the schematic |
| worst phase margin of the gate-line follower loops of the input and output mirrors, at x = -2.5 and +2.5 | at least 45 | 49.96 | degrees | ff | 49.96 | 52.448 | met on the schematic |
| from the supply reaching its final value to the raw bias current within 1% of its final value, worst of 1 us and 100 us supply ramps | at most 10 | 6.3667 | us | ff | 5.9139 | 6.3667 | met on the schematic |
| self-checking testbench of the search logic against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| searches compared, every one of the 32 thresholds at least once | at least 32 | 59 |  | tt | 59 | 59 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route violations after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the slow and fast corners, 1 MHz clock, 5% derate | at least 0 | 797.61 | ns | tt | 797.61 | 797.61 | met |
| worst hold slack of the slow and fast corners, 5% derate | at least 0 | 0.3432 | ns | tt | 0.3432 | 0.3432 | met |
| max transfer error after a 50 mV supply change, both directions, without recalibration | at most 5 | 3.3109 | % of 2 uA | ss | 1.3122 | 3.3109 | met on the schematic (stretch) |
| small-signal -3 dB bandwidth at x = 0 | at least 2 | 0.8022 | MHz | ss | 0.8022 | 0.8022 | missed on the schematic (stretch) |
| output step at x = -1.2, 0 and +1.2, both sweep directions, ss at 85 C | at most 1.5 | 0.67471 | % of 2 uA | ss temp=85 vdd=1.98 | 0.67197 | 0.67471 | met on the schematic |
| max transfer error of the model's sweep of 10,001 points, its parameters from the block benches at that corner | at most 3 | 0.90438 | % of 2 uA | tt | 0.90438 | 0.90438 | met on the schematic |
| max transfer error of the model's sweep of 10,001 points at every corner | at most 5 | 2.249 | % of 2 uA | ff | 0.90438 | 2.249 | met on the schematic |

The main curve at tt, from `make transfer-tt` (`doc/transfer_tt.png` is a copy of the
`build/transfer_tt.png` that it writes), and the drawn leaves, from `make layout-png`:

![transfer at tt](doc/transfer_tt.png)

![drawn leaves](doc/core_layout.png)

The quads of the inner positive piece, drawn by the same target in `doc/quad_layout.png`, are described in
the datasheet.

### Fourth revision, first cut

The mismatch row misses in the circuit above, and the fourth revision runs the signal path in halves. A
class-AB splitter parts the input into two half lines with no standing current, each half runs an inner
and an outer piece of an overlapped fit with one handover comparator at u = 1.3, and the output adds a
static 3 µA, the positive half's sum and, through a fold, minus the negative half's sum. Its cells are
schematics (`cells/halves.spice` and the cells it names), not yet drawn, modelled or signed off. Its
trim comparator, `line_cmp`, reads the master copy that makes the static lines. Its mismatch budget is
`python3 -m design.mismatch`, and `python3 -m design.dcmatch` gives the linear mismatch of its own netlists
after calibration (both run in `.ci/run`). On commit 8c61091, with `signoff sim signoff/copixeltanh.toml
transfer_halves --corner C --samples 0` as schematics, the transfer read 1.60, 2.07 and 3.07% of 2 µA after
calibration at tt, ss and ff (codes 16, 23 and 8). On commit 8bb0ebc, when the bench still let ngspice step up
to 5 µs on its ramps, ten mismatch samples at each corner read 1.8 to 4.55%, all thirty within the limit
(`doc/halves_mismatch.png`, from those runs). `.ci/run` prints its own benches at every corner
without a row: `transfer_halves`, `splitter`, `piece_halves`, `comparator_halves` (each half's handover),
`headroom_halves` (also at ff on 1.62 V), `ac_halves` (bandwidth at x = 0, at ss) and `settle_halves` (at ss,
-20 and 85 C); `stability_halves` breaks every follower loop of the halves and takes about half an hour a
corner, so it is run by hand. Its bandwidth at x = 0 is 0.04 MHz at ss (ac_halves in `.ci/run` on
8480213, schematic), since both half lines idle at the splitter's quiescent current there. What it still misses, headroom and settling among them, is on the pending
list and in `doc/failures.md`.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools of the workplace:

| command | does |
|---|---|
| `make transfer-tt` | builds the search logic for ngspice, draws and extracts the drawn leaves, runs the transfer bench at tt (the ramp at code 16, calibration, then the ramp up and down) and plots Iout against the ideal curve in `build/transfer_tt.png` |
| `make test` | builds the same and runs the tests of the measurement, design and logic code (`python3 -m pytest -q tests`) |

`make plots` draws the datasheet's plots into `doc/` from the run folders of a whole sign-off run (`RUN`,
`build/signoff/copixeltanh` unless given; `RUN_NAME` goes into the captions): the transfer at tt, ss and ff
(`doc/transfer_corners.png`), the error of the mismatch samples (`doc/transfer_mismatch.png`), the full-scale
step at ss (`doc/step.png`), the search at tt (`doc/calibration.png`) and the model against the transistors
(`doc/model.png`).
`make plots-halves HALVES_RUNS="A B C" HALVES_RUN_NAME=...` draws the fourth revision's mismatch samples into
`doc/halves_mismatch.png` from the run folders of `signoff sim signoff/copixeltanh.toml transfer_halves
--corner C --samples 10 --out FOLDER`, one a corner.

`make all` also builds the gm/ID tables, the fit, the sizing report, the GDS of the drawn leaves and their
merged extractions, and `make signoff` runs the whole sign-off.

The project needs `signoff`, the sign-off tool of the workplace, for its benches and checks
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, and the design is not finished.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; `trim_dac` and `trim_cmp` are written by `python3 -m design.trim_netlists` |
| `benches/` | ngspice decks, one a bench; `headroom.sp` and `headroom_halves.sp` are written by `python3 -m design.headroom_deck` and `python3 -m design.headroom_halves_deck` |
| `design/` | gm/ID tables, the minimax fit, the piece sizing, the mismatch budget and the netlist generators |
| `layout/` | the script that draws the core's leaves, and the merge of Magic's extraction back into the schematic's instances |
| `model/` | the behavioural model in Verilog-A, its fit from the block benches, its bench and its long sweeps |
| `rtl/` | the trim search and its d_cosim wrapper |
| `flow/` | the OpenROAD flow set-up for the trim search |
| `measure/` | the measurement code that the benches run after ngspice |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the logic testbenches, test cases and planted faults |
| `tools/` | the plots of the README and the datasheet |
| `doc/` | datasheet, design review, design failures, crossings and model sweeps |

## Documents

- `doc/datasheet.md`: pins, operation and measured figures.
- `doc/design_review.rst`: the findings of the reviews of the plan and what covers each.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/corners.md`: the blocks at the crossings of the corners, run once outside CI.
- `doc/model_sweeps.md`: the model's sweeps at 10,001 points, over the range of the bias and after a change
  of the supply, written by `make model-sweeps`.
