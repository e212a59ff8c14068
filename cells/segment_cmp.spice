* current comparator: controller copy c (sink) against a 0.6 ua threshold, switching at 0.604 ua rising and 0.596 ua falling;
* its outputs swing from ground to the steering gate level, two standard nmos diode drops and 0.2 v
.subckt segment_cmp vdd vss vbn vbp vcp c q qb

* threshold 0.6 ua
xt1 nt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.6 ua, 15 static units
xt2 c vcp nt vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode

* hysteresis: 8 na more while q is low (a low)
xh1 nh1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five static units in series, 8 na
xh2 nh2 vbp nh1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh3 nh3 vbp nh2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh4 nh4 vbp nh3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xh5 nh5 vbp nh4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xh1
xhs c a nh5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size; driven from a, which swings the full supply

* centring: 8 na less threshold puts the hysteresis about the breakpoint
xs1 ns1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five static units in series, 8 na
xs2 ns2 vbn ns1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xs1
xs3 ns3 vbn ns2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xs1
xs4 ns4 vbn ns3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xs1
xs5 c vbn ns4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xs1

* decision
xi1p a c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate limits the crowbar current on a slow input
xi1n a c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi1p
xi2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2n b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xi2p

* ratioed nand outputs: a source from vdd lifts an output into its own stack of two diodes and a resistor,
* the steering gate level, and a starved pull-down of 1.25 times that current pulls it low. the edges are
* ramps of about 0.7 us up and 2 us down, drawn from no shared rail. each nand sees the other output through
* a delay longer than the rise, so both outputs are high while the steering pairs hand over and the piece
* nodes hardly move
xqs q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 160 na, 4 static units; no cascode, which would clip the 1.55 v level
xqr q nqr vss sky130_fd_pr__res_high_po_0p35 l=1250 $ 1.25 mohm: 0.2 v more, so the sinks of the pieces stay saturated
xqd2 nqr nqr nqd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the density of a lower steering device at 3 ua
xqd1 nqd nqd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard too: two standard drops and the resistor put the piece nodes near 0.63 v
xq3n q vst nq1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=5 mult=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 200 na against 160 na: a fall of about 1 us, slow through the handover; on top, so the stack below cannot share charge with q
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff slows the edges through the handover
xq1n nq1 b nq2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ q = nand(b, qbd)
xq2n nq2 qbd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1n
xbs qb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xqs
xbr qb nbr vss sky130_fd_pr__res_high_po_0p35 l=1250 $ see xqr
xbd2 nbr nbr nbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd2
xbd1 nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xqd1
xb3n qb vst nb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=5 mult=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq3n
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ see xcq
xb1n nb1 a nb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qb = nand(a, qd)
xb2n nb2 qd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xq1n

* starving bias of its own, so that the edges kick no shared bias line
xsb1 nsb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 80 na, 2 static units
xsb2 vst vcp nsb vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xsd vst vst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two starving devices: 40 na each
xcst vst vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf absorbs the kicks of the starving gates

* feedback delays of about 1 us on a rising output. the first stage is a starved pull-down against a
* unit source from vdd and the second a plain inverter on vdd, so neither loads an output stack
xdqs nqs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 40 na, one static unit
xdqc qx vcp nqs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xdq1n qx q nqx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdq1s nqx vst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 80 na against 40 na: qx falls at 40 na
xcqx qx vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 ff: with the wire and gates about 1 us at 40 na, longer than a rise
xdq2p qd qx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: a slow edge couples little into the output stack
xdq2n qd qx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq2p
xdbs nbs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xdqs
xdbc qbx vcp nbs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ see xdqc
xdb1n qbx qb nqbx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq1n
xdb1s nqbx vst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq1s
xcqbx qbx vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ see xcqx
xdb2p qbd qbx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq2p
xdb2n qbd qbx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ see xdq2n

* estimated wire loads
cw1 c vss 10f
cw2 q vss 10f
cw3 qb vss 10f
cw5 a vss 2f
cw6 b vss 2f
cw4 nt vss 2f
cw7 nq1 vss 2f
cw8 nb1 vss 2f
cw13 nqd vss 2f
cw21 nqr vss 2f
cw22 nbr vss 2f
cw14 nbd vss 2f
cw19 nq2 vss 2f
cw20 nb2 vss 2f
cw9 qx vss 10f
cw10 qd vss 2f
cw11 qbx vss 10f
cw12 qbd vss 2f
cw17 nqs vss 2f
cw18 nbs vss 2f
cw15 vst vss 2f
cw16 nsb vss 2f
.ends segment_cmp
