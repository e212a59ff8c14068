# copixeltanh

copixeltanh is a current-mode tanh activation for the readout of an in-sensor neural-network imager on
SKY130. A summed pixel-weight current Iin of up to ±5 µA becomes Iout = 3 µA + 2 µA·tanh(Iin / 2 µA). The
curve is split at x = −1.2, 0 and +1.2 (x = Iin / 2 µA) into four quadratic pieces, each built around an
up-down MOS translinear squarer in deep n-well. Three current comparators steer the piece of the present
segment onto the output through NMOS current-steering pairs. A start-up calibration trims the bias against
a reference current with a 5-bit successive-approximation search.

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

The table below is `spec/table.md` of the latest whole run, `signoff run signoff/copixeltanh.toml`
(schematic netlists; no layout is drawn yet). Its verdict was SIGNOFF OPEN: every row that failed stands
on the pending list in `signoff/pending`, with its figure and reason.

RESULTS_TABLE

The main curve at tt, from `make transfer-tt` (schematic):

![transfer at tt](doc/transfer_tt.png)

## Using it

Two commands do all the set-up and work on a fresh machine with the tools of the workplace:

| command | does |
|---|---|
| `make transfer-tt` | builds the search logic for ngspice, runs the transfer bench at tt (calibration, then the ramp up and down) and plots Iout against the ideal curve in `build/transfer_tt.png` |
| `make test` | builds the same and runs the tests of the measurement, design and logic code (`python3 -m pytest -q tests`) |

`make all` also builds the gm/ID tables and the fit, and `make signoff` runs the whole sign-off.

The project needs `signoff`, the sign-off tool of the workplace, for its benches and checks
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, and the design is not finished.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; `bias`, `trim_dac` and `trim_cmp` are written by `python3 -m design.trim_netlists` |
| `benches/` | ngspice decks, one a bench; `headroom.sp` is written by `python3 -m design.headroom_deck` |
| `design/` | gm/ID tables, the minimax fit, the mirror sizing and the netlist generators |
| `rtl/` | the trim search and its d_cosim wrapper |
| `flow/` | the OpenROAD flow set-up for the trim search |
| `measure/` | the measurement code that the benches run after ngspice |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the logic testbenches, test cases and planted faults |
| `doc/` | datasheet, design review and design failures |

## Documents

- `doc/datasheet.md`: pins, operation and measured figures.
- `doc/design_review.rst`: the findings of the reviews of the plan and what covers each.
- `doc/failures.md`: each design failure met, its cause and its fix.
