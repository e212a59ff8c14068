.subckt bias vdd vss vbp_raw vcp_raw

* core mirror, cascoded from vcp_raw
xmp1 cas_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching at 0.13 ua
xmp1c follow vcp_raw cas_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mp1 drain at the unit headroom
xmp2 cas_2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to mp1
xmp2c pgate vcp_raw cas_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to mp1c

* ptat pair, weak inversion at 8:1 density
xmn1 follow vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 2 keeps 0.13 ua in weak inversion
xmn2 stack_2 vgs ptat_src vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x mn1 for n vt ln 8
xmn2c pgate follow stack_2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ fixes mn2 drain against supply
xr1 ptat_src vss vss sky130_fd_pr__res_high_po_0p35 l=537 $ 535 kohm sets the ptat current

* vgs across r2, driven by a flipped follower
xm6 vcp_raw follow vgs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries vgs/r2 into the output diode
xr2 vgs vss vss sky130_fd_pr__res_high_po_0p35 l=1932 $ 1.9 mohm, weighted against r1 for zero slope at 27 c

* ptat copy into the output diode
xm7 copy_src vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=9.04 l=2 ad=2.62 as=2.62 pd=18.66 ps=18.66 $ 2.26 x mn1 sets the ptat weight
xm7c vcp_raw follow copy_src vss sky130_fd_pr__nfet_01v8_lvt w=9.04 l=1 ad=2.62 as=2.62 pd=18.66 ps=18.66 $ cascode against supply

* output diode at iraw/2, two unit devices in series
xmo1 out_mid vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit geometry so that w=4 l=8 copies carry iraw
xmo2 out_src vbp_raw out_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair halves the diode current
xmoc vbp_raw vcp_raw out_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xrc vbp_raw vcp_raw vss sky130_fd_pr__res_high_po_0p35 l=230 $ 230 kohm, its i r drop sets vcp_raw for 0.3 v of unit headroom

* start-up
* a stopped core leaves follow low and xms off, so xmb pulls stopped high and xmk lifts follow. once the
* core runs, follow turns xmb nearly off and xms holds stopped low. it restarts from any state, not only
* from a rising supply.
xmb stopped follow vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard vt and long: 0.1 ua at ff and nearly off at tt and ss once follow is at its running level
xms stopped vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 x mn1, sinks about 0.5 ua once the core runs
xkn kick stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xkp kick stopped vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xmk follow kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to limit the kick current, standard vt so that no leakage reaches follow when hot

* estimated wire loads
cw1 vbp_raw vss 10f
cw2 vcp_raw vss 10f
cw3 pgate vss 2f
cw4 follow vss 2f
cw5 vgs vss 2f
cw6 cas_1 vss 2f
cw7 cas_2 vss 2f
cw8 stack_2 vss 2f
cw9 ptat_src vss 2f
cw10 copy_src vss 2f
cw11 out_mid vss 2f
cw12 out_src vss 2f
cw13 stopped vss 2f
cw14 kick vss 2f
.ends bias
