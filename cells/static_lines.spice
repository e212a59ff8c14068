* standard-vt static lines from the master lines: vsp / vspc bias pfet_01v8 units of w=1 l=40 at 60 na, and
* vsn / vsnc nfet_01v8 units of w=1 l=48 at 180 na, each unit with its cascode of w=1 l=1. the kit's models
* stop at l = 20 um, so a unit is two or three segments in series
.subckt static_lines vdd vss vbn vcn vbp vcp vsp vspc vsn vsnc

* vsp: two units at 0.12 ua from three master units
xspa sp_1 vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two static units
xspb nsp vsp sp_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsp
xspcas vsp vspc nsp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit
xspm nspm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three master units
xspmc vsp vcn nspm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit

* vspc: a diode near the unit's vsg, so that the units keep about their vdsat and 60 mv
xpca pc_1 vspc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tuned length
xpcb pc_2 vspc pc_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcc pc_3 vspc pc_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcd vspc vspc pc_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcm npcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one master unit
xpcmc vspc vcn npcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit

* vsn: two units at 0.36 ua from nine master units
xsna sn_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two static units
xsnb sn_2 vsn sn_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsn
xsnc nsn vsn sn_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsn
xsncas vsn vsnc nsn vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit
xsnm nsnm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=9 mult=9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nine master units
xsnmc vsn vcp nsnm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit

* vsnc: as vspc
xnca nc_1 vsnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tuned length
xncb nc_2 vsnc nc_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xncc nc_3 vsnc nc_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xncd nc_4 vsnc nc_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xnce nc_5 vsnc nc_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xncf nc_6 vsnc nc_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xncg nc_7 vsnc nc_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xnch vsnc vsnc nc_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xnc
xncm nncm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three master units
xncmc vsnc vcp nncm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit

* estimated wire loads
cw1 vsp vss 10f
cw2 vspc vss 10f
cw3 vsn vss 10f
cw4 vsnc vss 10f
cw5 nsp vss 2f
cw6 nsn vss 2f
.ends static_lines
