* a mirror bank and its diode
.subckt pair vdd vss in out
xd in in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xo out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bank
.ends pair
