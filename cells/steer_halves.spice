* steering of the halves: in each half a lower pair, driven by that half's comparator, passes the inner or the
* outer piece and sends the other to the dump; an upper pair, driven by the other half's comparator, sends the
* half's sum to the dump while the other half is past its handover. below the handovers both inner pieces stay
* on the output, so the quiescent current that the splitter leaves in both halves cancels. p2, p3 are the
* inner and outer pieces of the positive half, p1, p0 those of the negative half
.subckt steer_halves vdd vss vbp qp qpb qn qnb qpm qpmb qnm qnmb p0 p1 p2 p3 sum_p sum_n dump base base_mid

* every switch is the same lvt device, and each pair shares its source, so its two shares always add up to one.
* the upper levels stand on base_mid, so the upper gates sit higher by the lift and the lower switches keep
* that much vds whatever the corner and the current

* positive half
xa2 np qpb p2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 67 um2 for 0.67 mv of vt: the two pairs of a half hand over together only as far as their offsets agree, and w=3 l=0.35 left 4 to 9% glitches in the samples; w/l kept for about 0.1 v of vdsat at 2 ua
xb2 ndp qp p2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xa3 np qp p3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xb3 ndp qpb p3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xsp sum_p qnmb np vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short for little load on the other comparator; it moves a half that carries only its quiescent current
xdp dump qnm np vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xsp
xcp dump vh ndp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds ndp at the level of np, so both sides of a lower pair see one vds

* negative half
xa1 nn qnb p1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xb1 ndn qn p1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xa0 nn qn p0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xb0 ndn qnb p0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2.8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xa2
xsn sum_n qpmb nn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xsp
xdn dump qpm nn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xsp
xcn dump vh ndn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xcp

* gate level of the dump cascodes: half a comparator output stack on base_mid, the high level of an upper output
xhs vh vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.12 ua, half of a comparator load
xhd vh vh rh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one finger of the comparator diode
xhr rh base_mid vss sky130_fd_pr__res_high_po_0p35 l=2200 $ twice the comparator resistor

* levels under the output stacks: 1.24 ua in all, 0.68 ua of it from base_mid
xbase base vss vss sky130_fd_pr__res_high_po_0p35 l=250 $ 250 kohm: base near 0.31 v, so a high level puts the piece nodes near 0.5 v
xlift base_mid base vss sky130_fd_pr__res_high_po_0p35 l=353 $ 353 kohm: the upper gates 0.24 v above the lower ones

* estimated wire loads
cw1 np vss 2f
cw2 nn vss 2f
cw3 ndp vss 2f
cw4 ndn vss 2f
cw5 vh vss 2f
.ends steer_halves
