* handover comparator of one half: a copy of the half line and a static threshold at u = 1.3 meet in two
* matched pmos diodes, whose voltages drive an nmos pair. q is high when the half is past its handover
.subckt half_cmp vdd vss vbn vcn vbp vsn vsnc h hc q qb qm qmb base base_mid

* half-line copy, 1.664 ua at u = 1.3
xc1a c1_1 h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 half-line units
xc1b nc h c1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ segment of xc1
xc2 c hc nc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-line cascode unit, as in the splitter

* threshold
xt1a t1_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=15.58 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nine static units shortened from three segments of 16 to give 1.664 ua
xt1b t1_2 vsn t1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=15.58 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xt1
xt1c nt vsn t1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=15.58 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xt1
xt2 t vsnc nt vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode

* current to voltage
xdc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times the third revision's diode for three times its current, at the same density
xdt t t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xdc

* first stage
xm1 d1 c s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair: 36 um2, so that the handover moves by under 0.045 of x
xm2 o1 t s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ see xm1
xs1 s1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.16 ua; no cascode, which would leave the pair no room at ss
xl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror load, narrow and long: low gm/id, so its offset reaches the pair's gates reduced
xl2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ see xl1

* second stage, as in segment_cmp
xm3 e3 o1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output pair, wide for a low vgs in weak inversion: s2 sits higher and leaves xs2 its vds at ss
xm4 e4 d1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see xm3
xs2 s2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.2 ua
xe3 e3 e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short: little gate load, and a fast mirror pole
xe4 e4 e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xe3
xmq q e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe4 into q
xmb qb e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe3 into qb
xmm qm e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe4 into qm
xmmb qmb e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of xe3 into qmb

* output levels, a diode and a resistor stacked on base, as in segment_cmp
xqs q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one static unit keeps the low level defined
xqd q q rq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two fingers: the density of a steering switch
xqr rq base vss sky130_fd_pr__res_high_po_0p35 l=1100 $ 1.1 mohm: 0.26 v over base when high, 0.04 v when low
xbs qb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xqs
xbd qb qb rb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd
xbr rb base vss sky130_fd_pr__res_high_po_0p35 l=1100 $ see xqr
xms qm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xqs
xmd qm qm rm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd
xmr rm base_mid vss sky130_fd_pr__res_high_po_0p35 l=1100 $ see xqr
xmbs qmb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xqs
xmbd qmb qmb rmb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd
xmbr rmb base_mid vss sky130_fd_pr__res_high_po_0p35 l=1100 $ see xqr

* estimated wire loads
cw1 c vss 10f
cw2 t vss 10f
cw3 q vss 10f
cw4 qb vss 10f
cw5 d1 vss 2f
cw6 o1 vss 2f
cw7 s1 vss 2f
cw8 s2 vss 2f
cw9 e3 vss 2f
cw10 e4 vss 2f
cw11 nc vss 2f
cw12 nt vss 2f
cw13 qm vss 10f
cw14 qmb vss 10f
cw15 rm vss 2f
cw16 rmb vss 2f
.ends half_cmp
