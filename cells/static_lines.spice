* standard-vt static lines: vsp / vspc bias pfet_01v8 units of w=1 l=40 at 60 na, and vsn / vsnc nfet_01v8
* units of w=1 l=48 at 180 na, each unit with its cascode of w=1 l=1. the kit's models stop at l = 20 um, so a
* unit is two or three segments in series. vsn takes its current from 18 master units, which line_cmp
* compares with iref while en is high, and vsp is copied from vsn by static units
.subckt static_lines vdd vss vbp_raw vcp_raw vbn vcn vbp vcp en cal vsp vspc vsn vsnc

* master copy, steered to cal while calibrating
* a copy of the master spreads by sigma 1 to 3%, far more than the static units, so the calibration
* measures this copy itself rather than a replica of the master
xinvenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xsnm nsnm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=18 mult=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 18 master units, 0.72 ua
xsnmc msn vcp nsnm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit
xsw1 vsn en msn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into vsn when idle; standard vt, since an off switch here leaks straight into the line
xsw2 cal en_b msn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into line_cmp while calibrating

* stand-in copy that holds vsn while calibrating
* without it the lines fall while en is high and take some 50 us to come back, since each static
* line carries tens of pf of unit gates
xsns nsns vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five units of the untrimmed line, 0.6 to 0.8 ua over the corners, so the stand-in does not load the trimmed master lines
xsnsc mss vcp_raw nsns vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode unit
xsw3 vsn en_b mss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only while calibrating; an lvt switch leaked 5 na into vsn at tt with its source at vdd

* vspc: a diode near the unit's vsg, so that the units keep about their vdsat and 60 mv
xpca pc_1 vspc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tuned length
xpcb pc_2 vspc pc_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcc pc_3 vspc pc_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcd vspc vspc pc_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xpc
xpcm npcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one master unit
xpcmc vspc vcn npcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master cascode unit

* vsn: four units at 0.72 ua
xsna sn_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four static units, 0.27% against the units they bias
xsnb sn_2 vsn sn_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsn
xsnc nsn vsn sn_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsn
xsncas vsn vsnc nsn vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit

* vsp: twelve units at 0.72 ua from four vsn units
xspa sp_1 vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twelve static units, 0.23% against the output's 50
xspb nsp vsp sp_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xsp
xspcas vsp vspc nsp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit
xspna spn_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four static units, 0.27% against vsn
xspnb spn_2 vsn spn_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xspn
xspnc nspn vsn spn_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xspn
xspncas vsp vsnc nspn vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static cascode unit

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
cw7 nspn vss 2f
cw8 msn vss 2f
cw9 en_b vss 2f
cw10 mss vss 2f
.ends static_lines
