# Design failures

Each entry is a failure met while the circuit was built, its cause and the fix. Figures are from schematic
simulations at tt unless the entry says otherwise.

## Kit and simulator

**Mirror ratios off by 5 to 16%.** Mirrors scaled by width at one length copied wrongly. The lvt models are
binned by width, so two widths at the same length use different parameter sets. Every ratio is now made of
unit devices (`m=N mult=N` on one geometry), and counts carry the ratios.

**Copies move with their drain voltage.** nfet_01v8_lvt has an output conductance of about 7%/V even at
L = 16 um. Every copy in the signal path and every static unit has a cascode.

**Ringing in the transient.** The trapezoidal method rang on the steering edges. The decks use
`.option method=gear`.

**No current of a current source.** ngspice gives no `i()` of an independent current source, so each
bench measures the input through a 0 V source (`vsn`).

**Comparison read as a redirection.** In a control block `>` redirects output; the decks use `gt`.

**Search logic started from an unknown code.** The d_cosim inputs start at 0 and the reset acts on a clock
edge, so the logic sat at an undefined code before its first edge. Two clocks under reset (at 2 us and
3 us) load code 16 before the ramp that is run before calibration.

**Bias masters far too high.** The first trim_dac netlist counted master units in another unit convention
from the one of the consumers. The generator (`python3 -m design.trim_netlists`) now counts both in static
units of 40 nA.

**Headroom deck did not run.** ngspice has no two-argument `min()`, and `$&vector[index]` failed on vectors
made in an earlier plot. The generated deck uses `vecmin()` and prints each value through its own `let`.

**Standard cells missing from the model bench.** A command bench gets only the blocks listed in its
`cell` key, so the comparator deck's tie cells (sky130_fd_sc_hd__conb_1) were unknown in the model bench.
The model bench lists the tie cell with the blocks.

**Verilog-A branch names rejected.** OpenVAF takes `input` and `output` as keywords, so branches of those
names did not compile. The model's branches are `input_port`, `output_port` and `reference`.

**Trim results lost between operating points.** Indexed assignments into the const plot fail in ngspice
("cannot be indexed"), and vectors do not outlive the next `op`. The trim bench writes each code's master
to `trim.dat` with `echo` as soon as its operating point is solved, and carries the few values it needs
later in variables.

## Output and steering

**Output mirror cascode bias at the wrong current.** The cascode-gate diode of output_mirror was fed by a
device of another geometry than the static unit, so its current was not the 1 uA intended. It is now 25
static units with unit cascodes.

**Glitches of 20% of 2 uA at every handover.** The first steering tree used PMOS switches whose common node
was the drain at the piece. While both switches of a pair conducted, the split between the summing node and
the dump depended on the voltages of the two diodes, not on the gates, and the two shares of a handover did
not add up to one. The tree is now made of NMOS source-coupled pairs: the piece node is the common source,
so the two shares of a pair always add up to one.

**Glitches of up to 87% with the gates on a shared rail.** With the comparator outputs switching fast from
a shared diode rail, three effects each moved the output by several percent: the rail drooped by 20 to
45 mV while a latch charged its gates, which moved every piece node at once; the gate-drain charge of the
steering devices entered the summing node on fast edges; and the outputs crossed below the gate level, so
the piece nodes dipped during the handover. Each comparator output now has its own stack of two diodes
and a resistor as its high level, is lifted by a 160 nA source and pulled down by a 200 nA starved
pull-down, and sees the other output through a delay longer than its rise, so both outputs sit at the gate
level during a handover and the edges are ramps of about 1 us.

**Starved pull-downs kicked the bias lines.** The first starving devices hung on the master gate line and
below the logic stack. Their gate charge kicked the line that biases every static unit, and the stack below
shared its charge with the output. Each comparator now has a starving bias of its own with 0.2 pF on it,
and the starving device sits on top of the stack.

**Crowbar current from the rail.** The feedback delays of the comparator were inverters on the steering
rail with slow inputs. Their crossover current drew the rail down. The first delay stage is now a starved
pull-down against a unit source from vdd and the second an inverter on vdd.

**16% error in the middle of a handover.** The two halves of a steering pair saw drains 50 to 470 mV
apart (the summing side against the dump), and the short lower devices split by drain voltage. The dump
side of each lower pair now passes through a cascode at the same gate level as the upper pair, so both
drains sit at one voltage.

**Gate level clipped.** A cascoded unit source could not reach the 1.55 V gate level, so the comparator
outputs settled 60 mV below the cascode-gate level of the dump side. The sources of the gate stacks have no
cascode.

**Pieces lost current at a low piece node.** With the lower steering devices at 0.43 V, the cascoded
sinks of the pieces left saturation and a handover changed the output by 3 to 6%. A 0.2 V resistor drop in
each gate stack lifts the piece nodes to about 0.63 V, and the lower pairs are narrow standard-threshold
devices, so the upper pairs sit about 0.2 V higher.

**Square copy set by the piece node.** The a-term copy of the positive pieces was a plain PMOS, whose
source-drain voltage moved from 0.7 V to 1.3 V once the steering fixed the piece node near 0.5 V. The
square diode and its copy now both have a wide cascode.

## Input and controller

**Follower loop at 40 degrees.** At x = +2.5 the input device carries 11 uA, and the loop through the
input node and the gate-line follower crossed near the gate-line pole. A 3 pF MIM capacitor on the input
node makes it the dominant pole; the margin is 67 degrees at tt (run `signoff sim stability`, schematic).

**Breakpoint step of 1.56%.** The hysteresis sat on one side of each breakpoint, so the comparators
switched about 0.04 x late on the way up and an inner piece was used beyond its segment. An 8 nA sink on
each comparator input centres the hysteresis on the breakpoint; the step is 1.15% at tt.

**Gate-line units no better in nfet_01v8 (third revision).** The units on the input gate line moved from
nfet_01v8_lvt (5.46 mV um) to nfet_01v8 (3.36 mV um) of the same 0.5/1, for a budget 1.6 times smaller.
The transfer samples did not follow: their breakpoints spread by about 0.4 of x where the budget gave 0.2.
The kit's nfet_01v8 subcircuit multiplies the random part of its threshold by its width and length
factor, (0.008 * 8 / l + 0.992) (0.035 * 7 / w + 0.965) (0.001 * 56 / (w l) + 0.999), which is 1.71 at
0.5/1; the lvt subcircuits add theirs outside that factor. So the unit spread 8.1 mV, not 4.7, worse than
the lvt unit's 7.7 mV, and the settling at ss, 85 C went from 1.88 to 1.95 us (leaves extracted; the lvt
gate line on the same commit gave 1.88 us). design/mismatch.py now reads the factor from the kit's device
subcircuits and fails where it cannot. The units are now 1/1 (factor 1.35, 4.5 mV a unit); the gate line
holds twice the area, and the follower loop of the input mirror keeps 50.8 degrees at ff with the leaves
extracted (49.7 on the schematic, against 61.8 there with the 0.5/1 units), and 49.9 after the cascode
diode change below; the settling at ss, 85 C is 1.92 us with the leaves extracted.

## Pieces and squarer (second revision)

Figures in this section are from `signoff sim signoff/copixeltanh.toml piece --corner C` on the schematic,
at the code that the exhaustive sweep on trim_cmp finds at that corner.

**Negative pieces moved against the positive ones.** The first cut folded the square of the negative
pieces through an uncascoded PMOS diode into an NMOS copy whose cascode gate was the quad's node g; its
constant moved from +11% (ff) to -5.8% (ss) of 2 uA while the positive pieces moved the other way. Each
piece now copies i3 and i4 itself, the convex pieces sinking both and the concave pieces sourcing both,
with exactly one fold in each (i4 in the convex pieces, i3 in the concave ones), and every copy and fold is
cascoded from vcn or vcp.

**i3 copies 4% low.** The diode m3 sat at vds = vgs3 (0.66 V) while its cascoded copies sat near 0.25 V,
and nfet_01v8_lvt at l = 8 has about 9%/V of output conductance. m1 and m3 are now cascoded from vcn like
their copies, the i4 diode is cascoded from vcp like its copies, and the quad is four fingers of 0.42/16.

**Square term 19% too large.** With |Ix| up to 2.7 ib the quad works in moderate inversion, where the sum
i3 + i4 grows faster than ix^2 / (8 ib) (towards sqrt(ix^2 + 4 ib^2) in weak inversion). ib was raised by
shortening its five units (l = 7 inner, 6 outer), and each piece's c term was set again from the
measured constants with its unit length (for example 53 units at l = 8.05 in the inner negative piece).
The law then holds to 0.1 to 0.25% of 2 uA over each segment at every corner.

**m4 in triode at the end of a segment at ss.** At ss, -20 C the i4 diode of 0.5/4 units needed 0.94 V at
0.5 uA, which left m4 with 0.14 V against a vdsat of 0.19 V. The i4 diode and its copies are now units of
1/2.

**Step at x = 0 of 2.3 to 2.5% at ss and ff.** The sum i3 + i4 at ix = 0 moved by +2.2% (ff) and -1.4%
(ss) of 2 ib against the typical corner, because the drain of m4 follows the supply through the i4 diode
while m2 is a diode, and the convex and concave pieces take that constant with opposite signs. A cascode on
m4 from a replica of g leaves no room for the i4 diode at ss. Each piece now has a reference squarer at
ix = 0 with its own i4 diode, whose 2 a i4 (i3 = i4 there) takes the constant away with its corner
movement; the step at x = 0 is 0.26% (ss) and 1.06% (ff) in the piece bench.

**Slopes of the concave pieces 2% high.** The drains of m3 and m4 sit at different voltages, so the quad's
sum i3 + i4 carries an odd part that adds slope to the concave pieces and takes it from the convex ones,
by 0.014 of B in the inner pieces at every corner. The b copies were set from the piece bench (41 units in
the inner positive piece, 42 units of l = 0.99 in the inner negative one, l = 1.07 in the outer positive
one), and each c term again.

**b copies tuned across a model bin (third revision).** When the input gate line moved to nfet_01v8, the b
copies kept their tuning lengths (0.99 and 1.07 um against the input unit's 1 um). The kit bins both models
at l = 1 um, and a copy of l = 1.07 sits in the next bin: against a unit of l = 1 it read +0.4% at tt, +2.2% at
ss and -1.8% at ff (a throwaway dc deck of 41 units on the gate of 60 input units, not kept in the project), so the outer positive
piece's c term moved by 0.02 of 2 uA over the corners. Every unit on the gate line is now the input unit
itself, l = 1, and the slope corrections are left out (0.003 to 0.005 of B); each c term is set at tt
midway in its drift from ss to ff through the length of its long static units, which stay in one bin and
track 1/l within 0.05% at every corner.

**Fold diode in triode at ff on 1.62 V.** The headroom bench at ff on 1.62 V put the i3 fold diode of the
concave pieces 44 mV (outer positive, x = +1.2) and 2 mV (inner positive, x = 0) in triode, at the first
point of each segment, where a i3 is largest. The diode's vsd is vdd - vcp - vsg of its cascode, and the
static line's vcp leaves little of it at that density. This stood in the second revision as well (the same
bench on its commit gives the same figures); the bench had not been run at ff on 1.62 V since the folds were
judged. The fold cascodes are now l = 0.5, which takes 0.1 to 0.14 V off their vsg; the least margin in a
segment is then 55 mV (inner positive, x = 0, ff on 1.62 V).

**The dc sweep of the piece bench fell back to gmin stepping at every point**, and took minutes. The bench
ramps the input slowly in a transient instead (1 ms). Its search for the trim code keeps its state in
shell variables, because ngspice starts a new plot, and hides the old vectors, at every `op`.

## Output mirror

**Summing node too low for the steering tree.** A PMOS diode on the summing node put it at vdd - vsg,
0.72 V at ss. An NMOS follower now drives the gate line of the summing device and its copy from the
summing node, which sits one follower vgs above the line (0.85 to 1.02 V at ss, 1.06 to 1.25 V at tt);
the devices are standard-vt 5/10 units, four a device, for their smaller matching constant.

**Output follower loop at 43 degrees.** With 1.8 pF on the summing node the loop crossed at 2.3 MHz at
x = +2.5, ff. 3.2 pF moves it to 1.2 to 1.5 MHz and 57 to 61 degrees at every corner (bench stability).

**Second loop measured with the first loop's probe still on.** The stability bench left the current
injection of the input loop at 1 A while it measured the output loop, which read 180 degrees at 1 Hz. Each
injection is now switched off after its run.

**3.6% glitch at the handover at x = 0.** The upper steering pairs drain into the summing node and the
dump directly, and their l = 0.35 switches split by drain voltage while both conduct. With a plain lvt diode
on the dump, the dump sat 0.1 V under the summing node at tt and 0.3 V over it at ff. The dump now has
a copy of the summing side (a standard-vt device of three times the w/l behind its own follower at the
same current density), so the two sit within 12 to 50 mV at every corner; the step at tt fell from 2.9% to
0.7%.

**Dump loop at 30 degrees.** A dump device of the summing device's length put 5 pF on its gate line. It is
now 3/2 um fingers, since it needs no matching, and its loop has 75 to 85 degrees.

**Settling 1.98 us at ss, 85 C.** A 5 pF summing-node capacitor slowed the output loop to 0.33 MHz at
x = -2.5. The follower sink went from 1.5 to 2.5 uA, which lifts the gate-line pole, and the capacitor to
3.2 pF; settling is 1.23 us and the margin 52 to 56 degrees.

**Mean supply 63 uA at tt.** The second follower and the reference squarers added about 1.5 uA. The dump
follower runs at 0.76 uA and the input follower at 3.2 uA instead of 4 uA; the mean is 62.1 uA (111.9 uW).

**Stability judged at an untrimmed code.** At ff with the passives high the untrimmed master is 0.84 uA,
so at code 16 the input device carried 0.04 uA at x = -2.5 and the input loop read 37 degrees. The bench now
finds the code by an exhaustive sweep on the trim comparator, as the calibration would (57 degrees there).

**Fold devices of the concave pieces in triode at ss.** A sweep of every device over its piece's range at
ss, -20 C and the calibrated code showed the fold diode and folded copy of i3 (0.5/4 pfet units, cascoded
by 0.5/1 units) out of saturation by up to 0.17 V, because at 0.8 uA the narrow cascode's vsg took the unit
headroom. Both are now 1/2 units with 1/1 cascodes, as the i4 diode, and keep 50 mV or more over the segment;
the fold stayed accurate before only because both devices sat at one vsd. The wider devices slowed the
settling at ss, 85 C from 1.83 to 1.89 us (leaves extracted).

## Segment controller

These notes come from the comparator and transfer benches on the schematic.

**Second stage stuck at ff, 1.98 V.** The input level of the second gain stage followed vdd, and its tail
rose above the output levels. The pair currents are now mirrored onto ground-referenced output stacks.

**Lower steering switches out of saturation at x = 0.** At balance the upper gates pass their common level,
0.13 V under the high level, which left the lower switches at -0.015 V (ss) and -0.028 V (ff at 1.62 V). The
middle comparator's stacks stand 0.24 V higher (base_mid), and the piece nodes sit lower.

**Dump cascode gate 30 mV low.** The half-current replica diode for vh had another length than the
comparator's output diode. It is now one finger of the same device, and the error at tt fell from 1.92% to
1.49%.

**Switching points read with the ramp's lag.** The first comparator bench took one ramp direction and the
untrimmed master. It now averages an up and a down ramp and scales x by the master current.

**Comparator offset under-estimated (third revision).** The budget of the second revision counted the
controller copies and thresholds and estimated the diodes and pair at about 0.4 of x. The samples moved the
breakpoints by up to 0.76 of x (tt sample 1 of a transfer run with the leaves extracted, midway through this
revision with the diodes at 1/4 and the pair at 4/4: the comparator at +1.2 switched at x = 0.44), and the first stage's mirror load, 0.5/4 lvt PMOS at gm/ID 11, added 5.6 mV at the pair's gates, more than
the diodes. design/mismatch.py now counts the diodes, the pair and the load referred to the pair's gates
by gm load / gm pair, all read from cells/segment_cmp.spice. The diodes are 1/8 (four units, gm/ID 9.3 at
ss), the pair 4/4 and the load 0.42/8 (gm/ID 8.5): 0.10 of x at tt from the comparator, 0.13 to 0.20 with the
controller copies. The delay of the schematic comparator grew from 0.08 to 0.11 us to 0.09 to 0.15 us.

## Bias start-up

**Weak bleeder.** Eight pfets in series with their gates on ground started the bias in 10.6 us at ss. One
pfet gated by the core's own node, fully on only while the core is stopped, replaced them.

**Weak kick.** An nmos follower as the kick lifted the core's node only to about 1 V. An inverter and a pmos
kick, as in the first start-up, replaced it.

**Model checks at ss.** nfet_01v8 of w = 0.42 with l = 4 or 20, pfet_01v8 of l = 20 and pfet_01v8_hvt of
l >= 8 stop with "Pclm is not positive". Those sizes are avoided.

**Ringing in the start-up bench.** The raw probe rang by 1.3% at constant node voltages under the
trapezoidal method; the bench uses gear, as the others do.

## Layout

**p-well of m2 unlabelled.** The li that ties the body to its ring stopped 5 nm short of the column at
w = 0.42. It runs to mid-diffusion.

**Implant spacing in KLayout.** The first tap strip sat 0.35 um from the ring's implant. No strip is placed
before the first row next to a ring.

**Junction areas inflated.** Magic gives a shorted dummy the whole diffusion of its net, taps included (43.6
um2 on s), and the merge added it. Dummies are left out of the area sums.

**Unlabelled unused port.** The inner pieces do not use vbn, which then had no label and failed LVS. An
unused port gets a met3 pin.

**Third odd bank.** The reference bias added a third odd count to the vbp bank of a piece. Odd twins get a
strip of their own with alternating drains.

**Capacitors between two squarers.** With two squarers a piece's inner nets couple to each other, which the
merge refused. Such capacitors stay at the piece level, and each squarer instance gets its own subcircuit.

**Pieces 390 um wide.** The two quads side by side raised the capacitance on s, g and out by 40 to 80%. Four
nested rows, signal outside and reference inside, brought the width to 214 to 277 um.

**Netlists differed between builds.** Magic writes its capacitors in no fixed order; the merge sorts them.

## Measurement

**Crossings taken at the wrong level.** The comparator outputs swing to the gate level, not to vdd, and
1 us before a crossing could already lie inside the slow handover. `measure.transfer` cuts each output at
the middle of its own swing and reads the error 5 us before and 10 us after each crossing.

**Headroom judged at code 16.** The headroom bench held the trim pins at code 16, the untrimmed bias. At
ss with the passives low the untrimmed master is 1.22 uA and the calibration takes code 4, so the bench
judged a state 22% above the calibrated one: the ib cascodes of the outer pieces read 4 mV there, and 64 mV
at code 4. At the ss sign-off corner the calibration takes code 23, above 16, and the bench read 68 mV
where the calibrated circuit keeps 37. The bench now finds the code by trying all 32 on the trim comparator,
as the stability bench does, and judges the ib sources and the reference squarers' ib cascodes as well
(`signoff sim signoff/copixeltanh.toml headroom --corner C`, leaves extracted).

**b copy cascodes at 48 mV.** With the bench at the calibrated code, the b copy cascodes of the concave
pieces kept 48 mV at x = +1.2, ff on 1.62 V, and the b copy units under them 0.18 V (`signoff sim
signoff/copixeltanh.toml headroom --corner ff --at vdd=1.62`, leaves extracted). The cascode gate line
gic comes from a narrow diode; at l = 3 instead of 4 it sits about 30 mV lower, and the cascodes keep 86 mV
and the units at least 0.11 V at each corner and crossing of the bench.

**Benches without the source impedance.** The pins and comparator benches drove iin and iref from ideal
current sources, where the other benches have the 100 Mohm and 1 pF of the specification's source, and the
pins bench loaded the output without the 0.5 pF of MIM. Both now have them. The pin levels moved by under
1 mV and the comparator's switching points by under 0.01 of x (`signoff sim signoff/copixeltanh.toml pins`
and the model bench, which runs the comparator bench, at tt, ss and ff); the model's figures did not move.
The model's own dc deck keeps an ideal source, because the pieces and breakpoints are fitted against the
source current of benches that have the 100 Mohm, so the model already holds that loss.

**CI took 39 minutes.** The whole `.ci/run` on 59fdb30 took 39 minutes against the 30 it aims at: after the
sign-off, sixteen runs of the own benches went one after another, and the headroom bench now tries 32 codes
before its sweep. Each ngspice run is one thread, so `.ci/run` now runs them side by side on the machine's
cores, each in its own folder, and prints their output in a fixed order; the whole run on 0771157 took 18
minutes and gave the same table.

## Build

**The main command failed on a fresh clone.** `make transfer-tt` built the python packages and the search
logic but not the drawn leaves, whose extracted netlists the transfer bench simulates, so on a fresh clone
every row of the bench read "there is no file build/netlists/piece_outer_neg.spice". The sessions before
had always run `make all` first. The target now depends on the extracted netlists, and `.ci/run` runs it on
its clean checkout before anything else is built, so that a missing prerequisite fails CI.

## Runs of the sign-off

Each whole run below is `.ci/run` on a fresh clone of the commit, with the drawn leaves extracted.

| commit | time on 8 cores | what changed in the run |
|---|---|---|
| 59fdb30 | 39 min | the third revision; the own benches one after another |
| 0771157 | 18 min | the same design, the own benches side by side; the same table |
| 7682614 | 27 min | the model bench added |
| ca94098 | 24.4 min | the pins bench added; the same table |
| 71958df | 24.3 min | `make transfer-tt` first on the clean checkout, the steps and power before calibration printed; the same table |
| 80cb7d6 | 29.3 min | the headroom bench judges every device of the pieces, and the pins and comparator benches have the source impedance; the same table |

The commits after 80cb7d6 changed the README, the datasheet and its plots, these notes, and the model
sweeps with their generator, which now names its commit. The commits after 59fdb30 up to ca94098 changed the documents, the pending list, a reader in
`design/mismatch.py`, `.ci/run`, the model and its bench, the pins bench and the flow's hold margin, and no
cell of the circuit.

## Fourth revision, halves (first cut, schematic)

**Devices longer than 20 um did not simulate.** The plan of `design/mismatch.py` gave half-line units,
quads and static units lengths of 24 to 48 um, and ngspice stopped with "could not find a valid modelname":
the kit's binned models of nfet_01v8, pfet_01v8 and their lvt types end at l = 20 um. Every longer device is
drawn as two or three devices of one gate in series (a half-line unit is two nfet_01v8 of w=1 l=12), and
the budget keeps the whole length for its area.

**One half on the output carried the splitter's quiescent current.** The budget first chose to steer only the
half that the splitter's sign named, which leaves one inner zero on the output at x = 0. With the splitter's
class-AB followers, each half line carries its quiescent current q at x = 0 (50 to 100 nA referred to the
input), so the active half read u = q / 2 uA rather than 0, and the output stepped by 2 g(q) at the sign
change: 4.7% of 2 uA at ff on a testbench with the real splitter and stand-in pieces (a deck in the working
tree that was not kept). Both inner pieces now stay on the output below the handovers, so the two halves'
q cancel in g(u+) - g(u-), and a half leaves the output only while the other half is past its handover.
Each handover comparator has a second output stack on base_mid for that. The sign stage of the splitter
was removed. `python3 -m design.mismatch` prints both choices.

**The fold that takes the negative half away sat in triode at ss.** The nfet fold diode of output_halves
was driven by an nfet_01v8_lvt follower from the fold node, which put the fold node a threshold and a
follower Vgs above ground, 1.44 V at ss, and left the pmos copy that feeds it 0.18 V of Vsd: the negative
half was taken away 30% short at x = -2.5. The fold diode and its copy are nfet_01v8_lvt now, the follower
runs in weak inversion (w = 20, l = 0.5), and both diode and copy are cascoded from vcn so that the copy's
drain does not follow iout. The fold node sits at 1.1 to 1.3 V.

**The splitter has no loop.** The plan holds the pin with an amplifier loop biased by the specification's
6 uA. Three first attempts failed: an amplifier driving the half lines inside the pin's loop needed over
10 pF of compensation for the 6 pF gate lines, a slow loop trimming the pin level leaked displacement
current through the pin's 1 pF for about 1 us after each step, and a fast loop could not beat the pin's own
pole at q = 0.1 uA (about 0.9 MHz). The pin is held open loop by a pmos and an nmos follower whose gates a
replica stack sets (q of 51 to 103 nA a side), it moves from 0.53 to 0.97 V over the input, and the 6 uA is
not used. The half line that turns on settles in 0.7 to 1.4 us (`signoff sim signoff/copixeltanh.toml
splitter`, schematic), against well under 1 us that the 2 us of the whole circuit wants.

**Piece diodes of standard-vt pmos left m4 no room.** A pfet_01v8 i4 diode puts d4 near 1.62 - 1.19 = 0.43 V
at ss, under the quad's s node, so m4 cannot saturate. The i4 diode, the fold diode and the reference diode
of each piece take their gate one lvt follower's Vgs below their drain. Those follower loops rang on the first
ramp (the run took six minutes); a series RC of about 1 pF of MIM and 200 to 600 kohm on each high node
damps them. Their loop margin was not measured.

**A trim comparator on the trim mirror's own output moved the model at ff.** The comparator was changed to
compare the trim mirror's own output with iref / 4 plus half a step, with a replica of the trim mirror holding
the master lines while en is high. Over ten samples at tt the calibrated master spread by sigma 0.52% (0.988
to 1.003 uA) against 1.19% before, and the search matched the exhaustive sweep at tt, ss and ff. In the whole
run of `.ci/run` on a fresh clone of ef7b3ea the trim mirror's fixed part read 1.07% higher at ff than before
and the calibrated master came out at 1.0135 uA at code 9, 1.35% over iref / 4 where half a step is 0.88%.
The model then read 4.27% at x = 2.38 against 2.58% worst of the transistors, so model_agreement missed at ff
(1.69% of 2 uA against 1.5). The cause of the offset at ff was not found in the session, and the change was
reverted; it stays in the history of main (merge 116ded2).

**The splitter bench counted five measurements that no longer exist.** When the sign stage was taken out of
the splitter, its measurements left the deck but stayed in the list that the deck checks for failed
measurements, so every run printed missing_measurements = 5 (in .ci/run on 51e19bd too) and nothing read it.
The list now holds only the deck's own measurements, and the count reads 0 (`signoff sim
signoff/copixeltanh.toml splitter --corner tt`, schematic).

**The static lines carried the master's spread past the calibration.** Ten samples of the halves missed by two to
three times the budget, and the block benches showed the outer piece and the positive half spreading about three
times their Pelgrom figures. `python3 -m design.dcmatch --corner tt` (schematic, code 16) shifts the threshold
of each of the 440 MOS of the halves' signal path by its own sigma from the kit's models, one at a time in a
dc sweep, and reads iout at 13 inputs. It gives a sigma of 2.1 to 3.5% of 2 uA, and the static lines alone
2.4 to 3.4%: vsp is made by three master units of nfet_01v8_lvt (w=0.5 l=16, 1.1 mV) into a diode of two
static units, which moves iout by 3.24% at x = +1.2, and vsn by nine master units of pfet_01v8_lvt (1.8 mV),
1.23% at |x| of 1.6 and more. Every static current of the circuit follows these two copies, and the trim
comparator reads a replica of the master, so the calibration does not see them. Without the static lines the
halves read 0.5 to 0.7%, near the budget's 0.45 to 0.82%. The budget of `design/mismatch.py` treats the static
lines as exact copies of the master and has no term for them.

The fix lets the calibration measure the copy itself. line_cmp compares the current of the eighteen master
units that make vsn, steered to it while en is high, with 9/50 of iref, vsp is copied from vsn by static
units, and a stand-in copy on the untrimmed line holds vsn while calibrating. The linear mismatch after
calibration falls to 0.6 to 1.2% of 2 uA at tt (`python3 -m design.dcmatch --corner tt`, which now takes out
the calibration's ratio). The copy units of line_cmp are half a trim step shorter than its diode's, so that
the search ends on the nearest code rather than the one below. Four things failed on the way:

- An lvt pmos switch with its source at vdd leaked 5 nA into vsn at tt, so the switches are standard-vt.
- Without the stand-in the lines fell while en was high, and the ramp after calibration started 19.6% off.
- At ff the search ended on code 7 where the dc comparison gives 8. The output followers' bias hung on vbn as
  144 master units, about 10 pF, which slowed the master lines to a time constant near 0.5 us, so the
  comparator decided on lines that had not settled. The followers now take their bias from a local line,
  vfl, made by three static pfet units into a short diode, and the lines settle in about 0.15 us.
- At ff the output oscillated on the rising ramp below x = -0.4, already while calibrating at x = -2.5
  (`signoff sim signoff/copixeltanh.toml dev_osc --corner ff`, a probe deck that was not kept). The fold
  moved between 0.15 and 1.3 V with a period near 6 us. With the followers' new bias the fold loop of
  output_halves had lost its margin; 120 kohm behind a fold capacitor of 2.3 pF, which the settling work
  chose for the loop margin at ff, stops it.

**Handover glitches from the steering pairs' offsets.** With the static lines calibrated, ten samples at tt
read 3.1 to 9.0% of 2 uA, and the worst point of most samples was a glitch of 4 to 9% lasting about 4 us at
a handover (sample 8 at x = +1.29, for example). Each piece of a half has its own steering pair, so during a
handover the inner piece's share of the output and the outer piece's share add up to one only as far as the
two pairs' offsets agree. At w=3 l=0.35 an lvt switch has 5.3 mV of threshold sigma, so the two pairs differ by
about 10.6 mV, which in weak inversion, at a slope near 1/(4 n UT), leaves some 8% of a piece off the output
in mid-handover. The dc sweep of design/dcmatch.py does not see this, since none of its points lies inside a
handover. The lower pairs are now w=24 l=2.8, 0.67 mV, with the same w/l, and the glitches are gone: ten
samples at tt read 2.9 to 6.0% of 2 uA, with the worst points near x = 0 (Still failing).

## Still failing

**Mismatch.** The mismatch samples miss the 5% limit after three recorded attempts, and the row stays
pending with its best figure.

| attempt | commit | samples | range, % of 2 uA | worst sample |
|---|---|---|---|---|
| first cut | e5cf3c2 | 30, schematic | 10.1 to 35.1 | whole pieces moved, tt sample 1 |
| second revision | 7b3c1a3 | 30, leaves extracted | 9.8 to 70.1 | ss sample 7, middle comparator at x = +1.24 |
| third revision | 59fdb30 | 30, leaves extracted | 4.9 to 26.3 | tt sample 8, upper comparator at x = +0.79 |
| fourth revision, first cut | 4b867b7 | 10 at tt only, schematic | 3.8 to 10.2 | tt sample 8, at x = -1.26 by the negative half's handover |
| fourth revision, calibrated static lines | 8f2c1fe | 30, schematic | 2.5 to 6.0 | tt sample 9, at x = 0 |

The third revision's figures are from the whole sign-off run of the README on commit 59fdb30, with the
drawn leaves extracted: 5.4 to 26.3% at tt, 9.1 to 25.9% at ss and 4.9 to 23.8% at ff, one sample of the
thirty (ff sample 4) within the limit. The worst sample is sample 8 at every corner: its upper comparator
switches at x = +0.79 (tt), +0.67 (ss) and +0.95 (ff), so the inner positive piece stops early and the
outer one is read from below its segment. Over the thirty samples the switching points lie up to 0.44 of x
from their nominal places at the same corner (upper comparator of sample 5 at ss), two to three of the
budget's sigmas.

The budget of the third revision (`python3 -m design.mismatch`, tt; sigma in % of 2 uA):

| term | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|
| standing 6 uA on the input gate line | 0.09 | 1.07 | 3.52 | 1.07 | 0.09 |
| input to the squarer copy | 0.13 | 0.45 | 2.38 | 3.16 | 1.25 |
| input to the b copy | 0.26 | 0.88 | 4.29 | 5.76 | 2.48 |
| centring source | 0.18 | 0.18 | 1.04 | 1.43 | 0.58 |
| squarer bias, quad loops, i3 and fold | 0.38 | 0.53 | 0.98 | 0.99 | 0.44 |
| i4 copy | 0.27 | 1.42 | 1.62 | 1.63 | 1.42 |
| reference quad and 2 a i4 copy | 1.33 | 1.33 | 1.70 | 0.72 | 0.30 |
| c term static units | 0.37 | 0.37 | 1.00 | 0.68 | 1.27 |
| output mirror | 0.38 | 0.46 | 0.77 | 0.98 | 1.01 |
| total (rss) | 1.55 | 2.54 | 6.74 | 7.20 | 3.61 |

and each breakpoint moves by a sigma of 0.13 (at -1.2), 0.17 (at 0) and 0.21 (at +1.2) of x, 0.10 of it
from the comparator's diodes, pair and load, for an error at three sigma of 7.3, 15.7 and 14.5% of 2 uA.
The second revision's budget gave 10.0 to 11.4% near x = 0 and +1.2 and left the comparator's input stage
out (about 0.4 of x, which the samples showed).

The same budget at each corner beside the samples of the sign-off in `.ci/run` on 71958df (the same design
as 59fdb30) follows. The budget is evaluated at the nominal master (`python3 -m design.mismatch --corner C`),
not at each corner's own code, and it does not count the calibrated master's spread. That spread is given
below as its own term from the samples: the master after calibration over the ten samples of each corner,
times (3 uA + 2 uA·(tanh x − x·sech² x)) / 2 uA. The samples' worst is the largest error of the ten samples
within 0.05 of x on the calibrated ramp. Sigma and errors are in % of 2 uA.

| corner | figure | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|---|
| tt, code 16 | budget sigma | 1.55 | 2.54 | 6.74 | 7.20 | 3.61 |
| | calibrated master, sigma 1.19% | 0.69 | 1.23 | 1.78 | 2.34 | 2.88 |
| | samples' worst of ten | 1.8 | 7.9 | 17.4 | 13.0 | 6.7 |
| ss, code 23 | budget sigma | 1.76 | 2.90 | 7.59 | 7.94 | 3.98 |
| | calibrated master, sigma 1.31% | 0.76 | 1.35 | 1.97 | 2.58 | 3.17 |
| | samples' worst of ten | 2.6 | 8.8 | 20.4 | 11.5 | 6.1 |
| ff, code 9 | budget sigma | 1.37 | 2.24 | 5.92 | 6.37 | 3.22 |
| | calibrated master, sigma 1.19% | 0.69 | 1.23 | 1.78 | 2.34 | 2.88 |
| | samples' worst of ten | 2.1 | 7.5 | 18.0 | 10.0 | 6.7 |

The master after calibration lies between 0.988 and 1.023 uA at tt, 0.979 and 1.024 uA at ss and 0.980 and
1.020 uA at ff, with codes from 10 to 21, 15 to 29 and 4 to 12. Within 0.05 of x = 0 and +1.2 the samples
read the breakpoints' handover, which the budget's 3-sigma error of the breakpoints (15.7 and 14.5% at tt)
covers. At x = -2.5 and +2.5, away from the breakpoints, the worst of ten samples is 1.1 to 1.6 times the
budget's sigma with the master term added in quadrature, which ten draws give, so the samples show no term
there larger than the budget and the master term together. At x = +2.5 the calibrated master, which the
budget leaves out, is larger than any of the budget's own terms (the b copy, 2.48% at tt).

Analysis. The limit, 5% of 2 uA in every sample of every corner, asks for a total sigma near 1.7% at the
worst x (three sigma), and of the breakpoints below about 0.05 of x. The leading terms are copies of the whole
input current, the 6 uA that stands on the input gate line included: the b copy (5.8%) and the squarer
copy (3.2%) take a few units of the input mirror, whose area is set by the follower loop of the gate line.
The gate line holds twice the area of the second revision now, with the follower at 3.2 uA, crossing at
about 5.4 MHz at x = +2.5 and 49.9 degrees of margin at ff; shrinking those two terms to a third takes nine
times the area and, at the same margin, about nine times the follower current, some 29 uA, against the 62.5
uA mean that the circuit already draws of the 66.7 uA that 120 uW allows at 1.8 V. The breakpoints need
the comparators' input devices and the controller copies some fifteen times larger in area, with the delay of the
handover growing with them. The calibration trims one master for the whole circuit and leaves the spread
of each piece and of each breakpoint as it is; the trim's own step on the master is a
term the budget does not count. A fourth attempt needs another architecture rather than larger
devices: a class-AB input that carries no standing current on its gate line, and a trim for each piece and
breakpoint, which is the programmable-coefficient work that the specification leaves to later.

The fourth attempt is the fourth revision's first cut, the signal path in halves, simulated as a schematic with
`signoff sim signoff/copixeltanh.toml transfer_halves --corner tt --samples 10` on 4b867b7 (a row of the
working tree that was not kept gave the bench its samples; the calibrated ramp, 4105 to 8100 us). Eight of the
ten samples miss, from 3.8 to 10.2% of 2 uA, against 5.4 to 26.3% of the third revision at tt; the nominal run
reads 2.82% at tt, 3.11% at ss and 5.23% at ff. The mismatch was not run at ss and ff. The budget of the
fourth revision (`python3 -m design.mismatch --corner tt`, code 16) beside the worst of the ten samples within
0.05 of each x, in % of 2 uA:

| figure | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|
| budget sigma | 0.45 | 0.82 | 0.72 | 0.78 | 0.45 |
| residual at code 16, bound | 0.34 | 0.81 | 1.17 | 1.53 | 2.01 |
| nominal error of the bench at tt | 0.8 | 0.5 | 2.6 | 0.6 | 0.7 |
| samples' worst of ten | 5.7 | 5.3 | 7.5 | 5.5 | 7.4 |

The samples are two to three times what the budget with its residual and the nominal error allows, away from
the handovers too. The block benches point at the terms that the budget holds too small: five samples of
bench `piece_halves` at tt spread the outer piece's worst error by sigma 1.09% of 2 uA against 0.32% in the
budget, and five samples of bench `splitter` spread the positive half's gain about three times wider than
its Pelgrom figure. Both come from the static lines, which every static current of the pieces and the
output follows: `python3 -m design.dcmatch --corner tt` gives them 2.4 to 3.4% of 2 uA, more than the rest of
the halves together (0.5 to 0.7%), and the budget has no term for them (Fourth revision, halves, above). The worst samples (8, 1, 4, 10) miss within 0.04 of the
handovers at u = 1.26 to 1.29, where the budget's handover sigma (0.044 of x) reads the third revision's
comparator input stage, not half_cmp's. Near x = 0 the nominal run lags by about 9 us (2.2% each way on the
ramp), because the half lines run at the splitter's quiescent current there. The row stays pending.

The fourth attempt continued on 8f2c1fe, with the static lines calibrated through line_cmp and the lower
steering pairs enlarged (Fourth revision, halves, above), again as a schematic with `signoff sim
signoff/copixeltanh.toml transfer_halves --corner C --samples 10` for tt, ss and ff. The nominal runs read
3.02 / 3.04 / 3.69% of 2 uA at tt / ss / ff at codes 16 / 23 / 8. Twenty-six of the thirty samples hold the
limit: 2.9 to 6.0% at tt, 3.0 to 5.2% at ss and 2.5 to 5.2% at ff, one, two and one missing. The budget of
`python3 -m design.mismatch --corner C` at each corner's own code beside the worst of the ten samples within
0.05 of each x, and the nominal run's error within 0.05 of each x on both ramps, in % of 2 uA:

| corner | figure | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|---|
| tt, code 16 | budget: residual, systematic allowance and 3 sigma | 2.84 | 4.34 | 4.33 | 4.88 | 4.17 |
| | nominal error of the bench | 1.0 | 0.7 | 3.0 | 0.5 | 0.6 |
| | samples' worst of ten | 2.5 | 2.7 | 6.0 | 3.0 | 3.8 |
| ss, code 23 | budget | 2.97 | 4.51 | 4.43 | 4.96 | 4.11 |
| | nominal error of the bench | 1.9 | 0.9 | 3.0 | 1.1 | 1.3 |
| | samples' worst of ten | 3.5 | 3.2 | 5.2 | 3.6 | 3.7 |
| ff, code 8 | budget | 2.74 | 4.21 | 4.28 | 4.86 | 4.29 |
| | nominal error of the bench | 0.7 | 0.6 | 3.7 | 2.3 | 3.1 |
| | samples' worst of ten | 2.3 | 2.7 | 5.2 | 4.2 | 4.0 |

Away from x = 0 the samples lie within the budget, except at x = -2.5 at ss (3.5 against 2.97), where the
nominal error alone is 1.9% against the allowance of 1.0%. All four misses lie within 0.02 of x = 0, and the term
that the samples show larger than the budget is not a mismatch term: the nominal error there is 3.0 to 3.7%,
against the budget's systematic allowance of 1.0%, and the samples add their spread on top of it. It is the
lag of the half lines on the slow ramp. A probe of the currents at tt, code 16, with the input ramped over
+-0.6 uA at the bench's rate (a deck that was not kept), found the class-AB followers themselves without lag,
the positive half-line diode 9 nA behind its follower at x = 0, and the negative half-line diode, behind the
pmos diode and its copy, 16 nA behind on the rising ramp and 27 nA on the falling one. Each half line carries
83 units of 24 um2 and runs at the quiescent 80 nA there, so its time constant is near 2 us, and the negative
side has two such poles in series. The inner pieces' outputs then differ by 31 to 43 nA from their values on a
dc sweep, 1.6 to 2.2% of 2 uA. A fix needs the half lines to be driven faster near zero current (a follower
on each half-line diode, for which the pin leaves the pmos side no room as drawn, or fewer and smaller
copies on the lines) or a larger quiescent current than the plan's 0.1 uA a side. Two probes at tt on 698c285
with the same deck read the lag as half the difference between the ramps at x = 0: 2.13% of 2 uA as built,
1.97% with the pmos diode and its copy at half their length, and 1.15% with q doubled to 160 nA. The lag
follows q, and the pmos side's capacitance hardly matters, so the nmos half lines with their 83 units are
the slow nodes. The plan keeps q at 0.1 uA for the off side's term 2|A|·(q / 2 uA)², which is 0.41% at
160 nA; q was not raised, since the plan's limit on it stands. The row stays pending
(`doc/halves_mismatch.png`).

**Cascoded PMOS diodes of the pieces out of saturation.** The headroom bench judged a chosen list of devices
(the squarers' m4, the b copies, the ib pairs, the folds of the concave pieces, the comparators' input pairs
and the steering pairs), and every listed device kept its 50 mV. A sweep of every MOS of the circuit over 101
inputs at ss (code 23) and at ff on 1.62 V (code 9), with the drawn leaves extracted, showed pieces whose
cascoded pfet_01v8_lvt diodes have no room within their own segment. It was a copy of the headroom deck
that was not kept. The bench now judges every device of each piece and its two squarers over the piece's
own segment, and gives the same figures. In mV of Vds − Vdsat, worst over the four pieces
(`signoff sim signoff/copixeltanh.toml headroom --corner C`, leaves extracted):

| device | tt | ss | ff | ff on 1.62 V |
|---|---|---|---|---|
| i4 diode xp4 | −13 | 26 | −64 | −62 |
| its cascode xp4c | above 50 | above 50 | −106 | −106 |
| i4 copy xa4 | −6 | 27 | −53 | −55 |
| fold cascode xf3c of the concave pieces | 1 | above 50 | −172 | −174 |
| reference i4 cascode xr4c | above 50 | above 50 | −10 | −11 |

A diode and its cascode of pfet_01v8_lvt must share one gate-source voltage, and the shared cascode line vcp
gives the cascode the same gate voltage as the static sources' cascodes. The low threshold of the lvt PMOS
at ff and 85 C leaves less than the two saturation voltages, so the supply does not matter (ff at 1.98 V and
at 1.62 V read alike). The copies sit at the same levels as their diodes, so part of the error cancels. How
much of the transfer error at ff (2.75%) this costs was not measured. The fix needs a cascode gate for the
diode stacks of its own, a few hundred mV below vcp, or standard-vt diodes. It changes the drawn pieces and
was not made in the third revision. The row stays pending as headroom_piece_devices.

**Bandwidth at x = 0 (stretch).** The small-signal bandwidth at ss fell from 1.65 MHz (sign-off on
7b3c1a3) to 0.79 MHz (sign-off on 59fdb30), against the 2 MHz stretch target. The ac bench biases the input
at x = 0, which is the middle breakpoint, so its small signal also passes through the middle comparator and
its steering pair. The same deck with the input at x = +0.1 gives 1.50 MHz, and commit 67a09d1, with the
gate line of 0.5/1 units, gives 0.78 MHz at x = 0 (both `signoff sim signoff/copixeltanh.toml ac --corner
ss`, leaves extracted, the first from a copy of the deck that is not kept), and the same commit with the second revision's
segment_cmp gives 1.26 MHz. The third revision's comparator input stage, enlarged for matching, takes most
of the drop, and its other changes (the gate line in nfet_01v8, the i4 banks) the rest, which was not
separated further. The row stays pending.
