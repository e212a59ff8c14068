# Settling and loop margins of the halves

Failures met while the settling bench (`settle_halves`) and the loop bench (`stability_halves`) of the fourth
revision were built and run. Figures are from schematic simulations through `signoff sim`.

**The fold loop of output_halves was nearly unstable.** Broken at the gate line gf, the loop of the fold
diode kept 1.3 degrees of phase margin at tt and 9 to 17 degrees at ss (x = -2.5 to -0.65), crossing near
1.3 MHz. Its follower xff runs in weak inversion at 1 uA into about 9 pF of mirror gates, so the gate line's
pole sits near 0.5 MHz, under the crossing that 0.8 pF on the fold node gives. The fold capacitor is now
1.6 pF behind 80 kohm (xzf, xcf), which gives 57 to 58 degrees at ss. Raising the follower's bias to 2 or 3 uA
worked as well, but it lifts the fold by 25 to 40 mV, and the pmos copy into the fold has no room to give at ss.

**The summing-node loops of output_halves had 38 degrees.** The loops of the summing diodes (gate lines gpp
and gpn) kept 38 to 41 degrees at ss while their half carried the full piece current. Each summing capacitor
now sits behind 80 kohm (xzp, xzn), which puts a zero near 1.1 MHz beside the gate line's pole and gives 67 to
68 degrees at ss. 20 and 40 kohm gave 47 and 55 degrees.

**The fold loop of the inner piece had 40 degrees near u = 0.** With 600 kohm in series with its 1 pF, the
loop of xff3 kept 40 degrees at ss while its half sat at its quiescent current, crossing at 2.5 MHz. The
resistor times the fold diode's gm stayed above one, so the loop crossed only after the gate line's pole.
xz3 is now 300 kohm (66 degrees at ss); 200 kohm gave 62 degrees and 900 kohm 10 degrees.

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

**Steps that turn one half on and the other off settle in 5 to 11 us.** At ss the steps from x = +2.5 to -1.0,
from -1.0 to +1.0, from +2.5 to -2.5 and from -2.5 to +1.0 miss the specification's 2 us (figures in the
table below). The compensation is not the cause. In a run with the inner nodes saved (ss, -20 C, before the
changes above), the half line that turns on needs 1.5 to 2 us to reach its final level from its quiescent
current, and the half line that turns off decays towards its quiescent current for more than 15 us (hn fell
from 0.68 to 0.52 V over the window). While |x| < 1.3 the inner piece of the off half stays on the output,
so that slow decay reaches iout directly: the negative inner piece still carried 120 nA 5 us after the step
from -1.0 to +1.0 and 43 nA after 15 us, where the 1% band is 45 nA. The inner piece of the half that turns
off also undershoots to zero for about 3 us while its fold loop recovers from the large swing. Steps within
one half and across a handover settle in 1 to 4 us. The splitter's half lines are outside the compensation of
the pieces and the output, so this miss stays open.

| step | x | settle, -20 C, us | settle, 85 C, us | overshoot, -20 C, % | overshoot, 85 C, % |
|---|---|---|---|---|---|
