* trim comparator of the halves: the master copy that makes the static lines, steered to cal, against 9/50
* of iref
.subckt line_cmp vdd vss vsnc iref en cal cmp

* enable
xinvenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot

* iref diode and its 9/50 copy, nfet units of the static geometry at 80 na
* the copy units are 0.88% shorter than the diode's, half a trim step, so that the search ends on the
* nearest code rather than the one below
xrda rd_1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 units, 0.1%
xrdb rd_2 iref rd_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xrd
xrdc rd_3 iref rd_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xrd
xrdd iref vsnc rd_3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode
xrca rc_1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=15.86 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nine units for the 0.72 ua of the master copy, 0.23%
xrcb rc_2 iref rc_1 vss sky130_fd_pr__nfet_01v8 w=1 l=15.86 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xrc
xrcc rc_3 iref rc_2 vss sky130_fd_pr__nfet_01v8 w=1 l=15.86 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xrc
xrcd cal vsnc rc_3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode

* current comparator, as in trim_cmp
* cal is held near the trip point of the amplifier by the two followers, so that a small
* difference current only has to swing the amplifier output, not the large cal node
xmah amp_vdd en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt supply switch, low leakage when hot
xman amp cal vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crossover current
xmap amp cal amp_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the width of xman, so the trip point sits near mid-supply
xmaoff amp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds amp low when disabled
xmfn vdd amp cal vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sources the deficit
xmfp vss amp cal vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sinks the excess

* output, cmp = en and not cal
xinvampn amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvampp amp_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xmnor1 cmp amp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmnor2 cmp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmnor3 nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the width for the series pair
xmnor4 cmp amp_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ see xmnor3

* estimated wire loads
cw1 iref vss 10f
cw2 cmp vss 10f
cw3 cal vss 10f
cw4 en_b vss 2f
cw5 amp vss 2f
.ends line_cmp
