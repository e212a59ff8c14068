* pmos copy of the summing node to iout; an nmos follower drives the shared gate line, so the summing node
* sits a follower vgs above it and the steering tree keeps its headroom at 1.62 v
.subckt output_mirror vdd vss vbn sum dump gpf gp gdf gd iout

* summing device and its copy, standard vt for their smaller matching constant
xd1 sum gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers of 5/10: 200 um2 a device, long for a low output conductance without a cascode
xo1 iout gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy of xd1

* gate-line followers; each drives its line through a pair of pins (gpf to gp, gdf to gd) that the top joins
xf gpf sum vdd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long: sum sits about 0.6 v above the gate line, inside the steering window at ss
xfb1 gpf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=62 mult=62 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 ua: the line falls at this current on a step up, and the follower's gm sets the gate-line pole. no cascode, because the line sits at 0.27 v at ss and only sets the follower vgs

* the summing node is the dominant pole of the follower loop, as the input pin is in input_mirror
xcc sum vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pf: the loop crosses near 1.3 mhz at x = +2.5, under the gate-line pole

* dump side, a copy of the summing side at three times its width: the upper steering pairs see equal drain
* voltages only if the dump sits at the voltage of the summing node at every corner
xdd dump gd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the w/l of xd1 for three times its current; short, since it needs no matching and a small gate keeps its loop fast
xfd gdf dump vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the current density of xf at its own bias, so the dump sits at the summing node's voltage
xfdb gdf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=19 mult=19 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.76 ua, enough for the small gate of xdd
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ as xcc

* estimated wire loads
cw1 sum vss 10f
cw2 dump vss 10f
cw3 iout vss 10f
cw4 gp vss 10f
cw5 gd vss 10f
.ends output_mirror
