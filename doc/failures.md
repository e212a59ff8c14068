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

**Inner pieces apart at x = 0 when ss is hot (third revision).** The step at x = 0 read 1.77 and 1.78% of
2 uA at ss, 85 C, on 1.62 and 1.98 V, against 1.5% (signoff sim transfer at ss with temp=85 and both
supplies, leaves extracted, on df1fb50). The sign-off corners never put the slow corner at 85 C, and each
inner piece's c term had been set midway in its own drift from ss at -20 C to ff at 85 C, not against its
neighbour. The gap between the two pieces at x = 0 moves over the corners (0.42 to 1.78% in the whole
circuit, 0.10 to 1.41% in bench piece, which holds the piece nodes at 0.6 V), and it sat near its top at tt.
Shifting whole pieces would have moved the steps at -1.2 and +1.2 by the same amount, so each inner piece is
tilted about its far breakpoint instead: its centring units move its centre by 0.007 of x, which tilts the
square term by 0.0046 of 2 uA per unit of x, and its c units take up the rest. The gap at x = 0 now spans
-0.71 to +0.68% over ss and ff at -20 and 85 C on 1.62 and 1.98 V and tt, with the other two breakpoints
unchanged (the same runs on the commit that carries this text).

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

**Wait before calibration taken from the raw bias.** The datasheet told the user to hold the search in
reset for the 6.4 us that bench `startup` gives, but that bench loads the bias with trim_dac and one raw
unit. In copixeltanh vbp_raw and vcp_raw also drive trim_cmp (its replica, half-LSB stack and iref
stacks), and the master current at the trim mirror's output, code 16 and en high, comes within 1% only
9.1, 12.1 and 10.2 us after a 1 us ramp at tt, ss and ff (bench `master_startup` on 8c61091, leaves
extracted). Released earlier, the search compares a master that is still rising. The datasheet now gives
that wait, and CI prints the bench at every corner.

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

**Step read inside the handover.** Read 5 us before and 10 us after a crossing, both points of a down ramp
fell inside the handover, where the output dips below both pieces. `measure.transfer` now fits a line to the
error over 0.03 to 0.18 of x on each side of the crossing and takes the gap of the two lines at it.

**Ramps stepped over the handover.** The transfer, sweep, supply and halves' transfer benches let ngspice
take steps of up to 5 us, 0.0125 of x on the transfer ramp, and the dip of the output inside the middle
handover is narrower than 0.01 of x, so the steps passed over it and the transfer errors read about a fifth
low: 1.00% at tt on 068812b, 1.12% with steps of at most 0.2 us on the same circuit (8c61091). The ramp
benches took steps of at most 0.2 us, 0.0005 of x. Each transfer run then took about 12 minutes where
eight ran side by side, the whole sign-off run 58.7 minutes on 8c61091 against 15.1 on 068812b, most of it
in the thirty mismatch samples, and `.ci/run` on 58081e4 74.6 minutes against the 30 that CI aims at.
Steps of at most 0.5 us (0.00125 of x) read the transfer error within 0.018% of 2 uA of the 0.2 us steps at
tt, ss and ff (1.11 / 2.39 / 2.80% against 1.12 / 2.41 / 2.82%, on the circuit of 58081e4) in less than
half the time, so the transfer and supply benches, and the halves' transfer bench on the same ramp, now
take those. The sweep bench ramps twice as fast and keeps 0.2 us, 0.001 of x.

**iref's level from an older circuit.** The pin table gave iref at 0.72 to 0.84 V, read before the trim
comparator's iref diode became stacks of nfet_01v8. Bench `pins` on 8c61091 reads 1.13 to 1.18 V, and a
source that complied only to 0.84 V would not deliver its 4 uA. The table takes its levels from that run.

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
(1.69% of 2 uA against 1.5). The cause of the offset at ff was not found then, and the change was reverted;
it stays in the history of main (merge 116ded2). The replica, switched off while en was low, leaked 8.8 nA
into vcn at ff through its lvt cascodes and switches. The change is back with those paths dumped to vss
(Trim comparator failures, first entry).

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

**Benches of the halves lost ports in merges.** When line_cmp came in, static_lines took vbp_raw and vcp_raw for
its stand-in, and the piece_halves deck kept its old instance, so the bench would not have run; it was found
by running the bench at tt before CI. When the headroom work was merged, its copies of the splitter and
piece_halves benches still gave trim_dac and trim_cmp the ports they had before the trim comparator read the
trim mirror's own output, and both benches stopped with "too few parameters" at tt. Both decks now take every
port of the cells they place, and a count of the ports of every instance against its subcircuit was run over
cells/ and benches/ after the merges.

**The datasheet's step plot broke on the new settle measure.** The settle measure of the halves names each
step and finds it by its slope, and returns (start, first, end) for an edge where it returned (start, first,
rising). tools/plot_datasheet.py still unpacked the old tuple and stopped with StopIteration in its tests. It
now takes the direction from the input before and after the edge. The third revision's settling row reads as
before with the new measure (1.6132 / 1.9206 us in `.ci/run` on 8480213).

## Trim comparator on the trim mirror's own output

While en is high, trim_cmp steers the trim mirror's own output (dac) onto its summing node against iref / 4
plus half a step, and a replica of the trim mirror holds the master lines. When en falls, dac returns to
vcn and the replica is switched off. Each entry below is a failure met on this comparator, its cause and the
fix. Figures are from `signoff sim` with the trim cells as schematics and the drawn leaves of the core
extracted, unless the entry says otherwise.

### Failures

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

### Results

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

### Mismatch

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

### Not run

The model bench with mismatch, the crossings, the headroom bench, bench ac at tt and ff, and the whole
`.ci/run` were not run on this comparator. Bench calibration was
run without mismatch only.
The trim cells are schematics in every run above, because they are not drawn.

## Headroom of the halves

The headroom_halves bench (`signoff sim signoff/copixeltanh.toml headroom_halves`, written by
`python3 -m design.headroom_halves_deck`) prints the least Vds - Vdsat of every device of the halves, in mV, at
the calibrated code, and the least of each block. It takes x = -2.5, -2.35, -2.0, -1.2, 0, +1.2, +2.0, +2.35
and +2.5 and both handovers, which it finds by bisection on each half's comparator outputs. The project's
target is 50 mV on every signal-path device at ss and at ff on 1.62 V (`--corner ff --at vdd=1.62`). Each
entry below is a failure met while the bench was built or the misses were fixed, its cause and its fix.
Figures are from schematic runs. A figure of the present circuit is from the bench on commit 7b16490, after
main was merged in, at ss (`--corner ss`) or at ff on 1.62 V, unless the entry names another run. A figure
of a state before a fix is from the same bench on the working tree of that time, which was not committed
unless a commit is named. Figures at single inputs, where the bench prints only each device's least margin,
are from a deck with the code fixed (23 at ss, 9 at ff on 1.62 V) and four to seven inputs that was not
kept.

### Counting rules

A device counts at every input, with these exceptions:

| devices | count at |
|---|---|
| lower segments of a device drawn as segments in series | never, the top segment stands for the stack |
| steering switches | inputs where their gate is the higher of the pair, or within 20 mV of it |
| splitter followers and half-line diodes, each comparator's half-line copy | inputs of their own sign, and x = 0 |
| switching devices of half_cmp (both pairs, the first stage's loads, the output mirror and its copies) | their own half's handover |
| inner pieces | x = -1.2, 0, +1.2 and both handovers |
| outer pieces | x = 1.2 and beyond on their own side, and their own handover |
| static_lines' enable inverter, stand-in copy of the master and the switches to cal and to the stand-in | never, they conduct only while en is high |

### Bench

**A dc sweep to find the handovers ran for over ten minutes.** Every point of a dc sweep of the whole halves
needed gmin stepping (about 8 s), so a sweep of 121 points over each handover region did not finish in
reasonable time. The deck finds each handover by bisection on operating points, seven steps over 2.0 to
3.2 uA, which leaves the handover within 9 nA of input (x within 0.005). A whole run takes about five
minutes.

**The off half line read hundreds of millivolts out of saturation.** The first cut counted every device at
every input. The class-AB followers leave the half line of the other sign with a current that falls from q
to tens of picoamperes, and the cascodes of its diode then read -40 to -500 mV (xmpc -502 mV at ff on
1.62 V). A copy error on almost no current does not reach the output, so the followers, the half-line
diodes and the comparator's half-line copy now count only on their own side and at x = 0.

**The calibration's devices in static_lines read hundreds of millivolts out of saturation.** With the trim
comparator line_cmp from main, static_lines holds an enable inverter and a stand-in copy of the master with
its switch, which carry current only while en is high. In normal operation they read -572, -228 and -339 mV
at ss (xinvenp, xsns, xsnsc), so the deck leaves them out, together with the two switches that are off.

### Fixed misses

**The upper steering switches sat in triode at ss.** xsp and xsn kept -36 mV at ss from |x| = 2.0 outward,
and -1 mV at ff on 1.62 V. A summing node sits one follower Vgs (0.61 V) above its gate line, and the
standard-vt pmos diode of the output mirror (|Vth| 1.12 V at ss, -20 C) pulls the gate line down to 0.14 V
at full scale, so sum_p fell to 0.75 V while np stayed at 0.72 V. The gate-line followers xfp and xfn are
standard-vt nfet_01v8 now, and so is the dump's follower xfd, so that the dump still moves with the
summing nodes. The summing nodes sit 0.1 V (ss) to 0.15 V (ff) higher. xsp and xsn keep 56 mV at ss and
117 mV at ff on 1.62 V, and the diodes of the output mirror keep 161 mV or more there (98 mV at ff on
1.98 V before the merge of main).

**The pmos copy into the fold kept 22 mV at ss.** The fold sits one follower Vgs (0.57 V) above the lvt
fold diode's gate (0.69 V at 2.3 uA), which left the copy xona/xonb 0.26 V of Vsd against a Vdsat of
0.24 V at x = -2.5. The follower xff has four fingers now, still in weak inversion at the same 1 uA, so its
gm is unchanged while the fold sits about 40 mV lower. The copy keeps 65 mV at ss and 230 mV at ff on
1.62 V.

**The tail of half_cmp's output pair left saturation.** xs2 kept 22 mV at the handover and -4 mV past it
at ss, because s2 sits one output-pair Vgs below d1, which the long, narrow first-stage load holds low.
The output pair xm3/xm4 is eight times wider (w = 8, still l = 0.5) and runs in weak inversion, so s2 sits
about 80 mV higher, and xs2 keeps 76 mV at ss. With the tail saturated its full 0.2 uA reaches the output
levels past the handover, so the static source of the upper high level (xms) keeps 37 mV at ss, where it
kept 61 mV.
The wider pair loads the first stage, and the comparators answer later: comparator_halves at tt on c931c4a
(`signoff sim signoff/copixeltanh.toml comparator_halves --corner tt`) reads a lag of 0.029 and 0.031 of x
between the ramp up and down and a delay of 0.83 and 0.82 us for the positive and the negative comparator,
against 0.019 and 0.021 of x and 0.75 us on main (9adcbd3). With the pair at w = 1 on this branch (a run not
kept) it reads 0.019 and 0.022 of x and 0.77 and 0.76 us, so the pair is the cause. At w = 3 xs2 kept only
40 mV past the handover at ss.

**The half-line cascodes left saturation between q and full scale.** The cascodes of the half lines had
fixed gate lines hpc and hnc, each a narrow diode at 0.2 uA, which cannot serve a half line from q to 2 uA.
At ff on 1.62 V the splitter's xmnc and xhnc kept -41 and -38 mV at x = 0 and the inner pieces' xic2 -28
and -21 mV, while the unit stacks kept only 69 mV at full scale, so the lines could not move down. Every
nmos half-line cascode now takes its gate from its half line: xmnc and xhnc of the splitter, xic2 and xbc2
of the pieces and xc2 of the comparators. The unit below then keeps the difference between the Vgs of the
standard-vt unit (l = 24) and that of the lvt cascode at every current, and diode and copies still see one
Vds. The generators of hpc and hnc are gone, and the pieces and comparators take hp or hn on both their h
and hc pins. With cascodes of w = 1 the unit stacks kept 32 to 39 mV at full scale (xic1b of the outer
pieces 31.7 mV at ff on 1.62 V and 35.3 mV at ss), so the cascodes are w = 2 now, which lowers their Vgs
by about 30 mV. The half-line units and their copies keep 68 mV or more at ss and 63 mV or more at ff on
1.62 V, and the cascodes 239 mV or more at ss and 57 mV or more at ff on 1.62 V (xic2 of the outer pieces,
57.6 mV). The splitter and piece_halves benches follow the cells.

**The cascode of the splitter's pmos diode left saturation away from full scale.** vpc came from the fixed
diode xvp, while gq follows the diode's Vsg from q to 5 uA, so xmpc kept 9 mV at x = 0 at ss, and at ff on
1.62 V -33 mV at x = -1.2, -22 mV at the negative handover and -295 mV at x = 0. vpc is now a follower's
Vgs below gq (xvf, nfet_01v8_lvt, w = 64, l = 0.5, in deep n-well with its body on its source, on the old
sink xvn1 without its cascode), so xmpc keeps its own Vsg less that shift at every current. A follower of
w = 4, l = 1 at 0.2 uA shifted vpc by 0.33 V at ff on 1.62 V, more than the cascode's Vsg there, and xmpc
read -53 to -95 mV. w = 64, l = 0.5 with the cascodes at w = 4 gave 71 mV at x = -2.5 and 32 and 27 mV at
the handover and at x = -1.2 at ff on 1.62 V. The cascodes xmpc and xmfc are w = 1 now, for a higher Vsg,
and the follower runs at 80 nA, which gives 90, 54 and 50 mV there. At ss xmpc keeps 144 mV and xmp
264 mV. The miss that stays at x = 0 is under Still failing.

### Transfer and splitter after the changes

The transfer, the pieces and the splitter were run again after the changes (`signoff sim
signoff/copixeltanh.toml BENCH --corner C`, schematic). The splitter's cells did not change in the merge of
main, so its runs on 3fd8b76 stand for 7b16490. dcmatch is `python3 -m design.dcmatch --corner tt`.

| bench, corner | figure | this branch | reference |
|---|---|---|---|
| transfer_halves, tt | max error after calibration, step | 2.91%, 0.09% of 2 uA on 7b16490 | 3.02% on 8f2c1fe (main) |
| transfer_halves, ss | max error after calibration, step | 3.12%, 0.20% on 7b16490 | 3.04% on 8f2c1fe (main) |
| transfer_halves, tt | max error after calibration, step | 2.69%, 0.29% on 3fd8b76 | 2.81% in .ci/run on 51e19bd |
| transfer_halves, ss | max error after calibration, step | 3.17%, 0.30% on 3fd8b76 | 3.11% in .ci/run on 51e19bd |
| piece_halves, tt | tanh error of the inner and the outer piece, handover step | 0.60, 0.76 and 0.70% on 7b16490 | 0.58, 0.70 and 0.71% on 53b1dce (main) |
| dcmatch, tt | linear mismatch after calibration, sigma over x | 0.64 to 1.18% on 7b16490, the splitter's share 0.31% or less | 0.6 to 1.2% on main (Design failures, Fourth revision, halves) |
| splitter, tt | sum error, half errors at x = -2.5 (+, -) | 0.48%, 0.05 and 0.53% on 3fd8b76 | 0.49%, 0.06 and 0.55% on 38bc715 |
| splitter, tt | step up, step down, recovery (+, -) | 1.45, 1.67, 1.36 and 1.66 us on 3fd8b76 | 1.32, 1.63, 1.31 and 1.63 us on 38bc715 |
| splitter, ss | step up, step down, recovery (+, -) | 1.40, 1.55, 1.29 and 1.56 us on 3fd8b76 | 1.23, 1.51, 1.25 and 1.53 us on 38bc715 |

The positive half line turns on 0.12 us (tt) to 0.17 us (ss) later than before, and the negative one
0.03 to 0.04 us later. The cause was not found. It is not the gate load of the wider cascodes: with the
splitter's cascodes and those of the bench's load at w = 1 (a run not kept) the step up took 1.43 us at tt.
The settling of the whole circuit at ss was not run. In piece_halves at tt the half-line copies of the inner piece (ic1, bc1) now dip
only at u = 0, where the bench's half line carries no current, and keep 79 mV or more from u = 0.02 up to
1.5, where on 38bc715 they fell to 15 mV at u = 1.5. The outer piece's copies keep 66 mV or more, where they
read -48 mV on 38bc715. The outer piece's tanh error at tt rose by 0.07% of 2 uA against main, and its cause
was not looked into.

### Reverted

**A wider static cascode moved the transfer.** xs1b, the top segment of the static 3 uA, keeps 47 mV at
ss, since its drain sits one static-cascode Vsg above vspc. A cascode xs2 four times wider gave 57 mV, but
the transfer error rose from 2.81 to 3.03% of 2 uA at tt and from 3.11 to 3.34% at ss: the copy's Vds then
differed from that of the reference in static_lines by about 50 mV and the 3 uA moved. The cascode is the
static unit cascode again. The room has to come from vspc, which the pieces' static units share (their
xce1b keep 48 mV at ss).

**A higher cascode line for the splitter's pmos diode cost the negative half its accuracy.** xmpc keeps
9 mV at x = 0 at ss and -33 mV at x = -1.2 at ff on 1.62 V, since vpc is fixed by the diode xvp while gq
follows the diode's Vsg from q to 5 uA. A shorter xvp (l = 12) lifted vpc by about 55 mV and gave xmpc
51 mV at x = 0 at ss and 14 mV at x = -1.2 at ff on 1.62 V, with 64 mV left to xmp at full scale there,
but the negative half's error at x = -2.5 in the splitter bench grew from 0.55 to 0.61% of 2 uA at tt and
from 0.73 to 0.85% at ff, because xmp then works closer to its Vdsat, where the Vds difference of the two
cascodes moves its current. With l = 8, xmp itself fell to -15 mV at ff on 1.62 V. xvp is l = 16 again.
The follower xvf replaced xvp later (Fixed misses).

**A wider pmos diode in the splitter slowed the negative half.** To give xxn room at ss, the diode xmp and
its copy xmf were made w = 2, 3 and 4 (l = 16, their cascodes at the same density), which lifts gq at
x = -2.5 at ss by 0.09, 0.14 and 0.16 V. xxn then kept 6, 48 and 74 mV (w = 4 from the bench at ss on
commit 5cb6dac). The gate of the diode and its copy grows with them, four times at w = 4, and the half line
that turns on near x = 0 lags behind the ramp: transfer_halves at tt on 5cb6dac (`signoff sim
signoff/copixeltanh.toml transfer_halves --corner tt`) read 4.66% of 2 uA on the down ramp at x = -0.013
(2.58% on the up ramp), where 3fd8b76, with w = 1, reads 2.69%, and the splitter bench at ss on 5cb6dac
read 1.86 us for the full-scale step down and 1.92 us for the recovery of the negative half, where 3fd8b76
reads 1.55 and 1.56 us. xmp and xmf are w = 1 again. A diode of the same area and a larger W/L
would lift gq as well, but the copy's mismatch grows with its gm/ID, which four times the W/L doubles in
strong inversion.

### Still failing

**The splitter's pmos diode at q, hot.** xmpc keeps -58 mV at x = 0 at ff on 1.62 V. At q (88 nA) the lvt
diode xmp needs only 0.22 V of Vsg at ff, 85 C, and that is all the room that xmp and its cascode share,
while their Vdsats are 79 and 59 mV, so no cascode gate can give both 50 mV there. A diode of higher Vsg
at q (standard vt, or a smaller W/L) would give the room, but it lowers gq at full scale, where xxn has
none (next entry).

**The splitter's conducting nmos follower runs in triode at ss.** xxn keeps -74 mV at x = -2.5 at ss, with
about 28 mV of Vds against 102 mV of Vdsat, because gq, one lvt pmos Vsg at 5 uA below vdd, sits only
30 mV above the pin. The follower is in series with the input, so its current still equals the input, and
only the pin moves: the splitter bench reads the pin at 0.63 to 1.01 V and a loss of 0.50% of 2 uA in the
source's 100 Mohm at ss. A wider diode lifts gq but slows the negative half (Reverted), and a lower pin
takes the room of xxp at x = +2.5 (92 mV at ss), so at most about 40 mV can come from there.

**The lower steering switches of the inner pieces at the other half's handover.** Since main's lower
steering pairs of w = 24, l = 2.8 were merged in, xa2 keeps 9.6 mV at ss at the negative handover and xa1
12 mV at the positive one (42 and 46 mV at ff on 1.62 V). There the other half's upper pair is balanced, so
the common node of the off half's lower pair falls, and xa2 or xa1 passes the near-zero value of its inner
piece, 7 to 9 nA. They stay saturated (46 mV of Vds against 36 mV of Vdsat), and an error on 9 nA is under
0.01% of 2 uA, but they count under the rules and were not changed here.

**Bias, level and dump devices under 50 mV.** These carry no signal current, and in triode they only shift
a bias or a level by a few millivolts:

| device | role | least margin |
|---|---|---|
| output_halves xflq | top segment of the static source of vfl, the followers' bias line | 48 mV at ss |
| half_cmp xms, xmbs | static sources of the upper output levels | 37 and 14 mV at ss |
| steer_halves xhs | source of the dump cascodes' gate level | -2 mV at ss |
| splitter xbb | sink of the followers' replica | 24 mV at ss |
| output_halves xdd | sink of the dump | 49 mV at ff on 1.98 V (before the merge of main), 111 mV at ff on 1.62 V |

**The pieces and the static lines.** The pieces' devices off the half lines were not changed. At ss they
keep 41 to 48 mV: the ib sources xib1b and xrb1b of the inner pieces 40.8 mV, the fold diodes xf3 and their
copies xb3 of the inner pieces 44 mV and the static units xce1b 48 mV, beside the static 3 uA of the output
(xs1b, 47.5 mV). All of these are standard-vt pmos units whose drain sits one cascode Vsg above vspc. At ff
on 1.62 V the cascodes on vspc keep 14 to 29 mV (the outer pieces' fold cascodes xf3c at |x| = 2.5,
14.1 mV, and the i4 diode cascodes xp4c, 24.9 mV), the squarers' m3 cascodes xm3c of the outer pieces 27 mV,
the static cascodes xk2 36 to 39 mV at the handovers and the inner pieces' i3 copies xa3b and their
squarers' m3 (xm3b) 40 to 44 mV. vspc would have to sit lower at ss for the units and higher at ff for the
cascodes, so one fixed line cannot serve both. Before main's static lines were merged in, xk2 read -29 to
-23 mV at ff on 1.62 V (on 3fd8b76). In static_lines itself the master cascode xpcmc reads -60 mV at ss,
and the cascode xspncas and segment xspnc that copy vsn into vsp read -37 and 40 mV at ss and 15 mV at ff on
1.62 V.

## Settling and loop margins of the halves

The notes below were written on branch rev4-settle5 while its benches, settle_halves and stability_halves,
were built. main carries the benches and the loop fixes of its first notes (fa76bf2), but not the keep-alive
on the half lines (half_keep and keep_line, 74ee105 to 985f180): it puts a standing 1.5 uA on every half
line and takes it away again in every copy, which the plan rules out for the copies of the input, costs about
19 uW at tt and 45 mV on the half-line copies that already lack headroom, and still leaves the steps at
6.25 / 6.77 us against the specification's 2 us. On main, with the half lines at half width and their
cascodes on their own lines (09b526b), `signoff sim signoff/copixeltanh.toml settle_halves --corner ss --at
temp=-20,85` reads 13.8 and 15.6 us worst (negative_on), 4.8 and 5.3 us for full_up and 7.1 and 7.7 us for
full_down. Bench stability_halves on 8a9b5ca keeps every follower loop at 58.6 degrees or more at ss
(the output's fold loop gf) and 54.1 degrees or more at ff (the negative summing loop gpn).

Failures met while the settling bench (`settle_halves`) and the loop bench (`stability_halves`) of the fourth
revision were built and run. Figures are from schematic simulations through `signoff sim`.

**The fold loop of output_halves was nearly unstable.** Broken at the gate line gf, the loop of the fold
diode kept 1.3 degrees of phase margin at tt and 9 to 17 degrees at ss (x = -2.5 to -0.65), crossing near
1.3 MHz. Its follower xff runs in weak inversion at 1 uA into about 9 pF of mirror gates, so the gate line's
pole sits near 0.5 MHz, under the crossing that 0.8 pF on the fold node gives. A first fix of 1.6 pF behind
80 kohm gave 57 to 58 degrees at ss but 39 degrees at ff, where the follower's gm is lower hot and the
resistor low. The fold capacitor is now 2.3 pF behind 120 kohm (xzf, xcf). Raising the follower's bias to 2
or 3 uA worked as well, but it lifts the fold by 25 to 40 mV, and the pmos copy into the fold has no room to
give at ss.

**The summing-node loops of output_halves had 38 degrees.** The loops of the summing diodes (gate lines gpp
and gpn) kept 38 to 41 degrees at ss while their half carried the full piece current. Each summing capacitor
now sits behind 80 kohm (xzp, xzn), which puts a zero near 1.1 MHz beside the gate line's pole and gives 67 to
68 degrees at ss. 20 and 40 kohm gave 47 and 55 degrees.

**The fold loop of the inner piece had 40 degrees near u = 0.** With 600 kohm in series with its 1 pF, the
loop of xff3 kept 40 degrees at ss while its half sat at its quiescent current, crossing at 2.5 MHz. The
resistor times the fold diode's gm stayed above one, so the loop crossed only after the gate line's pole.
xz3 is now 300 kohm (66 degrees at ss); 200 kohm gave 62 degrees and 900 kohm 10 degrees.

**The larger fold capacitor added lag on the transfer ramp.** After the changes above, transfer_halves reads
2.84 / 3.15 / 4.39% of 2 uA at tt / ss / ff against 2.81 / 3.11 / 4.43% before, and the step 0.28 / 0.28 /
0.44%. The difference at tt is direction dependent: near x = 0 the up ramp reads 0.04 points lower and the
down ramp 0.05 points higher, it is under 0.025 points for x < -0.5 and zero above x = +0.5. It is the fold
loop's lag on the 2 ms ramp where the fold carries little more than its keep-alive current, and it grows with
the fold capacitance (2.83% at tt with 1.6 pF). A fold capacitor that keeps 0.8 pF needs the follower's bias
raised, which the fold's headroom does not allow, so the lag is kept.

**The static lines were still settling when the steps began.** The third revision's settling bench steps the
input 30 us after the calibration is done. On the halves at ss, -20 C, the pmos static line vsp was then
still settling from power-up, and the static 3 uA source read 2.79 uA at 99 us and 2.91 uA at 135 us, which
showed up as a drift of 0.12 uA on every step. The output at x = -2.5 reached its final value within 1.5 nA
only after about 300 us. The settling bench now waits until 350 us before its first step. The slow start of
vsp is a start-up property of static_lines and is not covered by the start-up bench, which judges the raw
bias current only.

**A loop name in an ngspice condition was not replaced.** In a control block, `if` leaves `{$loop}` inside a
vector name as it stands, so a comparison with `pm_{$loop}_deg` read a vector that does not exist and every
loop kept its starting value of 1000 degrees. The loop bench copies such a vector into a plain one with `let`
before it compares, and its per-loop flags are read the same way.

**The loop bench took over an hour a corner.** Every ac run of the whole halves begins with an operating
point that needs gmin stepping (3 to 4 s), and each loop point takes two runs. Judging every loop at all 13
points (148 loop points) took about 20 s a point. The bench now judges each piece loop over its own range,
the output loops at seven points, and the reference squarer's loop once at x = 0, since its operating point
does not follow x: 76 loop points, about 27 minutes a corner on a shared machine.

**Steps that hand the input from one half to the other settled in 5 to 22 us.** At ss every step missed
the specification's 2 us, and the steps that move the input from one half to the other missed by far
(`signoff sim signoff/copixeltanh.toml settle_halves --corner ss --at temp=-20,85` on fa76bf2, schematic, code
23 at -20 C and 22 at 85 C). Settling is to 1% of the output at the end of the step's window, and overshoot
is in % of the step.

| step | x | settle, -20 C, us | settle, 85 C, us | overshoot, -20 C, % | overshoot, 85 C, % |
|---|---|---|---|---|---|
| full_up | -2.5 to +2.5 | 4.94 | 5.55 | 15.8 | 14.2 |
| negative_on | +2.5 to -1.0 | 19.57 | 22.43 | 3.8 | 4.3 |
| negative_over | -1.0 to -1.6 | 2.44 | 3.39 | 43.3 | 33.8 |
| negative_back | -1.6 to -1.0 | 3.46 | 4.07 | 28.8 | 27.0 |
| through_zero | -1.0 to +1.0 | 10.92 | 14.01 | 2.8 | 2.4 |
| positive_over | +1.0 to +1.6 | 1.01 | 1.14 | 53.0 | 46.4 |
| positive_back | +1.6 to +1.0 | 2.44 | 2.94 | 32.5 | 28.4 |
| positive_up | +1.0 to +2.5 | 1.62 | 2.90 | 65.7 | 51.5 |
| full_down | +2.5 to -2.5 | 7.24 | 7.64 | 15.7 | 14.3 |
| positive_on | -2.5 to +1.0 | 10.29 | 13.84 | 1.0 | 1.1 |

The compensation was not the main cause. The nodes were probed in a copy of the settling deck that holds the
trim code at 23, starts from the operating point and saves the half lines, the splitter's pmos diode gq, the
four piece currents and the gate lines of the pieces and the output (ss, -20 C, not kept). A half line that
turns off has no path but its own diode, so its current decays about as C n UT / t, and on the negative half
it does so twice, first on gq and then on hn. While |x| < 1.3 the inner piece of that half stays on the
output, so the decay reaches iout directly. After the step from -1.0 to +1.0 the negative inner piece still
carried 140 nA at 4 us, 73 nA at 8 us, 37 nA at 16 us and 21 nA at 30 us, where the 1% band is 45 nA, and gq
was still rising (1.04 V at 2 us, 1.18 V at 30 us). Such a tail never quite settles, and the figure grows with
the window. The line that turns on starts from wherever the decay has left it (hp at 0.44 to 0.47 V after
40 us), and its 2 uA takes about 2 us to bring it to 0.72 V. A diode cannot pull its own line down faster, so
each half line now keeps a current of its own (next note).

**A keep-alive on the half lines cut the handover steps to 1.7 to 6.3 us.** Each half line now takes 1.5 uA
from one static pmos unit for each of its diode's 25 units (half_keep), so the line that turns off decays only
to that level, with a time constant near C n UT / 1.5 uA (about 0.3 us), and the line that turns on starts
from it. Every copy of the line takes its share away again with as many static units as it has line units: 12
into the squarer input s and 15 or 3 into the output of each piece, 16 into the half-line node of half_cmp.
The keep-alive and the shares hang on one static line, so the share cancels at every corner but for the units'
mismatch. The splitter and its bench are unchanged. In the probe deck, ideal sources of 1.5 uA in their place
gave 1.65 us for the step through zero and 5.3 us for the worst handover step, with the line itself within 1
mV of its level 2 us after the step. The static units, on the line of their own described next (`signoff sim
signoff/copixeltanh.toml settle_halves --corner ss --at temp=-20,85` on 985f180, schematic), give the table
below. The keep-alive, its shares and their line add about 10 uA of supply.

| step | settle, -20 C, us | settle, 85 C, us | overshoot, -20 C, % | overshoot, 85 C, % |
|---|---|---|---|---|
| full_up | 5.29 | 5.75 | 20.5 | 19.9 |
| negative_on | 5.40 | 6.25 | 2.2 | 1.7 |
| negative_over | 2.43 | 3.31 | 47.9 | 38.6 |
| negative_back | 3.30 | 3.92 | 31.8 | 29.5 |
| through_zero | 1.67 | 2.84 | 1.9 | 1.0 |
| positive_over | 0.98 | 1.10 | 58.5 | 52.0 |
| positive_back | 2.39 | 2.88 | 35.7 | 31.0 |
| positive_up | 2.25 | 2.84 | 69.8 | 55.6 |
| full_down | 6.25 | 6.77 | 15.0 | 13.8 |
| positive_on | 4.90 | 5.46 | 0.7 | 1.1 |

**On vsp the keep-alive slowed vsp after calibration.** The first cut (74ee105) hung the keep-alive and its
shares on vsp, which added 166 static units, some 50 pF of gates, to a line whose diode carries 0.12 uA. In
the settling bench at ss, -20 C, vsp was still 1.8 mV from its level 300 us after power-up (0.0 mV before),
and the output at x = -2.5 read 1034 nA at 300 us against 1066 nA once settled. transfer_halves, whose ramp
starts soon after the calibration, read 4.54% of 2 uA at ss and 8.26% at ff at the start of the ramp (x =
-2.48), against 3.15% and 4.43% before. The keep-alive and its shares now hang on a line of their own, vsk,
from ten static units fed by fifteen master units (keep_line). Its offset moves the keep-alive and the shares
alike, so it does not reach the output.

The keep-alive leaves the transfer as it was or better. transfer_halves (`signoff sim
signoff/copixeltanh.toml transfer_halves --corner tt`, then `--corner ss,ff`, schematic) reads on 985f180:

| corner | error, % of 2 uA | at x | step, % | power, uW | before (65b80cd): error %, step %, power uW |
|---|---|---|---|---|---|
| tt | 1.36 | 0.67 | 0.21 | 107.5 | 2.84 at x = 0.01, 0.28, 88.5 |
| ss | 2.14 | -2.48 | 0.27 | 95.8 | 3.15 at x = 0.00, 0.28, 78.7 |
| ff | 4.36 | -2.48 | 0.44 | 120.7 | 4.39 and 0.44 on fa76bf2 (note above) |

In the piece_halves bench at tt, whose line now carries the same keep-alive, the fitted coefficients move by
under 0.004 (inner b from 0.5998 to 0.5980, outer a from -0.1163 to -0.1129), the fit error goes from 0.44 to
0.39% (inner) and from 0.13 to 0.18% (outer), the handover step from 0.82 to 0.92%, and the inner piece's
value at u = 0 from 0.38% to 0.00%. The linear mismatch at tt (`make dcmatch` on 985f180 against 65b80cd)
rises outside the static lines by about 0.1 point of sigma for |x| up to 1.2 (0.67 to 0.78% at x = 0), from
the splitter's diodes, which now carry the keep-alive, and the keep-alive units, and by 0.01 point beyond. The
total with the static lines rises by at most 0.03 point (2.72 to 2.75% at x = 0). The cost is headroom. The
line copies carry 60 nA more a unit under the same cascode line, so the copies xic1 and xbc1 lose about 45 mV
of vds - vdsat in the piece_halves bench (inner from +15 to -33 mV, outer from -48 to -93 mV).

**Faster piece followers broke the i4 loops.** The probe showed that the gate lines pg4 and pf3 of a piece fall
only at the 0.18 uA of the follower's static unit, so a piece that turns on slews its 3 pF of mirror gates
over 0.1 to 0.3 V for 1 to 3 us. Three static units under xf4 and xff3 in both pieces cut full_up to 2.65 us
and full_down to 5.08 us at ss, -20 C, in the probe deck, but the loop of xf4 then kept 35 degrees at x = -2.5
and 23 degrees at x = -1.3 at ss, 27 C, against 79 and 71 degrees with one unit (a reduced copy of the loop
bench with the piece loops at x = 0, ±0.65, ±1.3 and ±2.5, not kept). The follower's larger gm moves the
crossing from 1.2 to 4.6 MHz, past the zero of xz4 and xc4. Five units oscillated. The bias was left at one
unit, and a faster piece needs its series RC sized again with the loop bench.

**The steps still miss 2 us at ss.** After the keep-alive the probe deck names three slow parts. The pieces of
the half that turns on wait for their gate lines, as above (the negative outer piece's pg4 was still 40 mV
from its level 4 us after the step from +2.5 to -1.0). In full_down the negative outer piece is the last to
settle, and its fold line pf3 closes its last 30 mV with a time constant near 1.7 us, with one follower unit
as with three, after d4, s and g of its squarer have settled, presumably because the far end of the outer
piece leaves little current in its i3 branch. When the negative half leaves the output, the fold of
output_halves returns to its keep-alive current and its gate line gf falls at the 1 uA of xfbf over about 9
pF, 50 mV away from its level 3 us after the step from -2.5 to +1.0. The first two are the pieces' follower
bias and compensation, the third is the fold's follower bias, which the fold's headroom limits. full_down is
now the slowest step (6.25 us at -20 C and 6.77 us at 85 C on 985f180, against 5.29 and 5.99 us on 74ee105,
whose keep-alive hung on vsp). The difference was not probed. The miss stays open.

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
| fourth revision, half lines at half width | 2e817cf | 30, schematic | 1.6 to 5.03 | ff sample 1, at x = +1.29 |
| fourth revision, half-line cascodes on their own lines | 8bb0ebc | 30, schematic | 1.8 to 4.55, every sample within | tt sample 8, at x = 0 |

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
| ff, code 8 (budget at 9) | budget | 2.74 | 4.21 | 4.28 | 4.86 | 4.29 |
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
160 nA; q was not raised, since the plan's limit on it stands.

The half-line units were then halved in width, w=0.5 l=24 (two segments of l = 12), which halves the
capacitance of every half line at the same unit counts and keeps gm/ID at 6.6 at full scale, under the plan's
10. The same probe read the lag at 1.36%, and the transfer after calibration fell to 1.64 / 1.99 / 3.13% of
2 uA at tt / ss / ff (codes 16 / 23 / 8, 2e817cf, schematic). At ff the rest is the trim's residual: the
search ends on code 8, where the master copy lies 0.94% under its target and code 9 would put it 0.88% over,
and the static 3 uA and both halves follow it. The budget of `python3 -m design.mismatch` with the narrower
unit gives at most 4.95% at tt (x = +1.2). Ten samples at each corner now read 1.7 to 4.6% at tt, 2.5 to 4.5%
at ss and 1.6 to 5.03% at ff: twenty-nine of the thirty hold the limit, and the one that misses, ff sample 1,
sits at -4.35% in the inner piece's range below the positive handover and adds a glitch of 0.7 points in
mid-handover. The worst of the ten samples within 0.05 of each x, beside the budget and the nominal run, in %
of 2 uA:

| corner | figure | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|---|
| tt, code 16 | budget | 2.88 | 4.41 | 4.33 | 4.95 | 4.21 |
| | nominal error of the bench | 1.0 | 0.7 | 1.6 | 0.5 | 0.6 |
| | samples' worst of ten | 2.4 | 2.6 | 4.6 | 3.1 | 3.7 |
| ss | nominal error of the bench | 1.9 | 0.9 | 2.0 | 1.1 | 1.2 |
| | samples' worst of ten | 3.5 | 3.2 | 4.5 | 3.6 | 3.7 |
| ff | nominal error of the bench | 0.7 | 0.5 | 3.1 | 2.3 | 3.0 |
| | samples' worst of ten | 2.3 | 2.6 | 4.4 | 4.4 | 4.2 |

Larger lower steering pairs, w=34 l=4, were tried against the remaining glitch and made it worse: ten samples at
ff read 2.2 to 5.6%, ff sample 1 at -5.59% at x = +1.29, and the half comparator's delay at ss rose from 0.85 to
1.45 us (bench comparator_halves). The glitch then is mostly the time that the slower gates take to cross,
not the pairs' offsets, and the pairs stay at w=24 l=2.8.

After the headroom work was merged (every half-line cascode gated by its own half line, the splitter's pmos
cascode on a follower of gq, standard-vt output followers; Headroom of the halves, below), the thirty samples
were run once more on 8bb0ebc: 2.0 to 4.55% at tt, 2.4 to 4.5% at ss and 1.8 to 4.4% at ff, every sample within
the limit, with the nominal runs at 1.62 / 2.07 / 3.07%. The worst of the ten samples within 0.05 of each x, in
% of 2 uA, beside the budget at each corner's own code (`python3 -m design.mismatch --corner C`, with the splitter's
pmos side, its 1:1 fold and the code 8 at ff as built, from the review commit after 8480213):

| corner | figure | x = -2.5 | -1.2 | 0 | +1.2 | +2.5 |
|---|---|---|---|---|---|---|
| tt, code 16 | budget | 2.88 | 4.42 | 4.33 | 4.95 | 4.19 |
| | nominal error of the bench | 1.0 | 0.6 | 1.6 | 0.5 | 0.6 |
| | samples' worst of ten | 1.7 | 2.5 | 4.6 | 3.6 | 4.0 |
| ss, code 23 | budget | 3.01 | 4.60 | 4.43 | 5.03 | 4.14 |
| | nominal error of the bench | 1.2 | 0.5 | 2.1 | 1.0 | 1.2 |
| | samples' worst of ten | 2.1 | 2.3 | 4.5 | 3.1 | 4.4 |
| ff, code 8 | budget | 2.78 | 4.29 | 4.30 | 4.94 | 4.35 |
| | nominal error of the bench | 0.7 | 0.6 | 3.1 | 2.3 | 3.1 |
| | samples' worst of ten | 2.0 | 2.4 | 3.7 | 3.4 | 4.4 |

The samples lie within the budget at every x except x = 0 at tt (4.6 against 4.33), where the lag of the half
lines still exceeds the budget's systematic allowance. The budget's own sum reaches 5.03% at x = +1.2 at ss
with the narrower half-line unit, which the samples do not show. The row is met by the halves as a schematic,
but the halves are not the signed-off circuit: the row of the specification judges the third revision with its
leaves extracted, which still misses, so the row stays pending until the halves are drawn, modelled and signed
off (`doc/halves_mismatch.png`).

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

The fourth revision is far slower there. The same deck on the halves (bench ac_halves, code 16, schematic,
on 8bb0ebc) reads 0.047 MHz at tt and 0.041 MHz at ss. At x = 0 both half lines run at the splitter's
quiescent current, tens of nA, into 83 units each, a time constant near 3.5 us, which is the lag of the slow
ramp near x = 0 seen as a bandwidth. A faster line at q is the fix that both need.
