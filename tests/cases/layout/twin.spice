* two stacks of one master, the second on a net of its own
.subckt stack in vss
xd in in n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xr n in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its lower half
.ends stack

.subckt twin vdd vss in ref out
xs in vss stack
xt ref vss stack
xo out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy
.ends twin
