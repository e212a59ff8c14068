# Headroom of the halves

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
| static_lines' enable inverter, stand-in copy of the master and the switches to cal and to the stand-in | never, they conduct only while en is high |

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

**The calibration's devices in static_lines read hundreds of millivolts out of saturation.** With the trim
comparator line_cmp from main, static_lines holds an enable inverter and a stand-in copy of the master with
its switch, which carry current only while en is high. In normal operation they read -572, -228 and -339 mV
at ss (xinvenp, xsns, xsnsc), so the deck leaves them out, together with the two switches that are off.

## Fixed misses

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

## Transfer and splitter after the changes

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

## Still failing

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
