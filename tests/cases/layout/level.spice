* a diode on a resistor
.subckt level vdd vss q base
xd q q r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
xr r base vss sky130_fd_pr__res_high_po_0p35 l=1100 $ bent resistor
.ends level
