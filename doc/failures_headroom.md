# Headroom of the halves

The headroom_halves bench (`signoff sim signoff/copixeltanh.toml headroom_halves`, written by
`python3 -m design.headroom_halves_deck`) prints the least Vds - Vdsat of every device of the halves, in mV, at
the calibrated code, and the least of each block. It takes x = -2.5, -2.35, -2.0, -1.2, 0, +1.2, +2.0, +2.35
and +2.5 and both handovers, which it finds by bisection on each half's comparator outputs. The project's
target is 50 mV on every signal-path device at ss and at ff on 1.62 V (`--corner ff --at vdd=1.62`). Each
entry below is a failure met while the bench was built or the misses were fixed, its cause and its fix.
Figures are from schematic runs.

## Counting rules

A device counts at every input, with these exceptions:

| devices | count at |
|---|---|
| lower segments of a device drawn as segments in series | never, the top segment stands for the stack |
| steering switches | inputs where their gate is the higher of the pair, or within 20 mV of it |
| splitter followers and half-line diodes, each comparator's half-line copy | inputs of their own sign, and x = 0 |
| switching devices of half_cmp (both pairs, the first stage's loads, the output mirror and its copies) | their own half's handover |
| inner pieces | x = -1.2, 0, +1.2 and both handovers |
| outer pieces | x = 1.2 and beyond on their own side, and their own handover |

## Bench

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

## Fixed misses

**The upper steering switches sat in triode at ss.** xsp and xsn kept -36 mV at ss from |x| = 2.0 outward,
and -1 mV at ff on 1.62 V. A summing node sits one follower Vgs (0.61 V) above its gate line, and the
standard-vt pmos diode of the output mirror (|Vth| 1.12 V at ss, -20 C) pulls the gate line down to 0.14 V
at full scale, so sum_p fell to 0.75 V while np stayed at 0.72 V. The gate-line followers xfp and xfn are
standard-vt nfet_01v8 now, and so is the dump's follower xfd, so that the dump still moves with the
summing nodes. The summing nodes sit 0.1 V (ss) to 0.15 V (ff) higher. xsp and xsn keep 60 mV at ss and
120 mV at ff on 1.62 V, and the diodes of the output mirror keep 161 mV or more there (98 mV at ff on
1.98 V).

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

## Reverted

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

## Still failing

**The splitter's cascodes near x = 0.** With fixed cascode lines the half-line diodes cannot hold their
cascodes in saturation from q to full scale. At ff on 1.62 V xmnc and xhnc keep -41 and -38 mV at x = 0,
where the bottom units keep only 69 mV at full scale, so the line cannot move down, and xmpc reads -295 mV
at x = 0, -33 mV at x = -1.2 and -23 mV at the negative handover. At ss xmpc keeps 9 mV at x = 0. The fix
is a cascode line that follows the half line (for example hpc and vpc taken from a level shift of hp and
gq), which has not been tried.

**The splitter's conducting nmos follower runs in triode at ss.** xxn keeps -75 mV at x = -2.5 at ss, with
28 mV of Vds against 102 mV of Vdsat, because gq, one lvt pmos Vsg at 5 uA below vdd, sits only 30 mV
above the pin. It was left as it is. The follower is in series with the input, so its current still equals
the input, and only the pin moves: the splitter bench reads the pin at 0.63 to 1.01 V and a loss of 0.50% of
2 uA in the source's 100 Mohm at ss, as it did. Lowering the pin's level by the 0.15 V that xxn would need
takes the room of xxp at x = +2.5 (92 mV at ss).

**Bias, level and dump devices under 50 mV.** These carry no signal current, and in triode they only shift
a bias or a level by a few millivolts:

| device | role | least margin |
|---|---|---|
| output_halves xfbp, xfbn | sinks of the gate-line followers, 2 uA | 40 mV at ss, full scale |
| half_cmp xms, xmbs | static sources of the upper output levels | 37 and 14 mV at ss |
| steer_halves xhs | source of the dump cascodes' gate level | -2 mV at ss |
| splitter xbb | sink of the followers' replica | 24 mV at ss |
| output_halves xdd | sink of the dump | 49 mV at ff on 1.98 V, 109 mV at ff on 1.62 V |

**The pieces and the static lines.** They are printed and were not changed. At ss the pieces keep 41 to
45 mV (the ib sources xib1b and xrb1b of the inner pieces, 40.7 mV) and static_lines' master cascodes
xpcmc and xspmc read -60 and -36 mV. At ff on 1.62 V the pieces read -31 to -27 mV (the static cascodes
xk2 of every piece, then the half-line cascodes xic2 of the inner pieces).
