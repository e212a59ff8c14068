* output of the halves: iout = 3 ua + (sum_p - sum_n), where sum_p and sum_n are the currents that the steered
* pieces of the positive and the negative half sink. each summing node is a pmos diode whose gate line a
* follower drives, so the summing node sits a follower vgs above the line and the steering keeps its room
.subckt output_halves vdd vss vbn vcn vsp vspc vsn vsnc sum_p sum_n dump iout

* static 3 ua
xs1a s1_mid vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 static units of 60 na: gm/id 7.5, 2000 um2 for 0.1% of the 3 ua
xs1b ns vsp s1_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=20 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper half of xs1a: the kit's models stop at l = 20
xs2 iout vspc ns vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode

* positive half, added
xdpa dp_mid gpp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 640 um2 at gm/id 5.5 for 2.3 ua: 0.18% of ratio, and the gate line stays near 7 pf with its copy
xdpb sum_p gpp dp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xdpa: the kit's models stop at l = 20
xopa op_mid gpp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xdp
xopb iout gpp op_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xopa: the kit's models stop at l = 20
xfp vdd sum_p gpp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate-line follower, wide for gm at 2 ua
xfbp gpp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=50 mult=50 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 ua: the line falls at this current when the half turns on
xzp sum_p zp vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kohm: its zero with xcp, near 1.1 mhz, wins back the phase of the gate line's pole; 20 and 40 kohm left 47 and 55 degrees at ss
xcp zp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf: the summing node is the loop's dominant pole

* negative half, taken away through a fold into an nmos diode
xdna dn_mid gpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdp
xdnb sum_n gpn dn_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xdna: the kit's models stop at l = 20
xona on_mid gpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xdn into the fold
xonb fold gpn on_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xona: the kit's models stop at l = 20
xfn vdd sum_n gpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfp
xfbn gpn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=50 mult=50 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xfbp
xzn sum_n zn vss sky130_fd_pr__res_high_po_0p35 l=80 $ as xzp
xcn zn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xcp
xdfa df_mid gf vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 640 um2 for 2.3 ua; lvt, so that its gate and the fold a follower vgs above it leave the pmos copy its vsd at ss
xdfb df_top gf df_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xdfa: the kit's models stop at l = 20
xofa of_mid gf vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xdf, takes the negative half away
xofb of_top gf of_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper half of xofa: the kit's models stop at l = 20
xdfc fold vcn df_top vss sky130_fd_pr__nfet_01v8_lvt w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ cascode at the density of a master cascode unit, so the fold diode sees the vds of its copy
xofc iout vcn of_top vss sky130_fd_pr__nfet_01v8_lvt w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ as xdfc: iout moves by half a volt over the sweep, the copy's drain does not
xff vdd fold gf vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower in weak inversion: the fold sits only about 0.4 v above its line, which leaves the pmos copy its vsd at ss
xfbf gf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 ua: the nmos line is smaller than the pmos ones
xzf fold zf vss sky130_fd_pr__res_high_po_0p35 l=120 $ 120 kohm, as xzp: the weak-inversion follower puts the gate line's pole near 0.5 mhz, lower still hot, and 0.8 pf alone left 9 to 17 degrees at ss
xcf zf vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pf, the fold's loop pole: 1.6 pf behind 80 kohm kept 58 degrees at ss but 39 at ff

* keep-alive: equal static units in both summing nodes, so the 0.36 ua that each adds cancels at iout; the one
* in sum_n keeps the fold on too. the dump gets its own
xkp1a kp_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two static units, 0.36 ua
xkp1b kp_2 vsn kp_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkp1
xkp1c nkp vsn kp_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkp1
xkp2 sum_p vsnc nkp vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode
xkn1a kn_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xkp1
xkn1b kn_2 vsn kn_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkn1
xkn1c nkn vsn kn_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkn1
xkn2 sum_n vsnc nkn vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode
xkd1a kd_1 vsn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkp1
xkd1b kd_2 vsn kd_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkd1
xkd1c nkd vsn kd_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment of xkd1
xkd2 dump vsnc nkd vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static unit cascode

* dump, held at the level of the summing nodes: the steering pairs see equal drain voltages only then
xdd dump gd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 m=6 mult=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries up to three pieces and its keep-alive, 6.5 ua; short, since it needs no matching
xfd vdd dump gd vss sky130_fd_pr__nfet_01v8_lvt w=0.76 l=1 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ the density of xfp at its own bias, so the dump sits at the summing nodes' level
xfbd gd vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=19 mult=19 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.76 ua, enough for the small gate of xdd
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xcp

* estimated wire loads
cw1 sum_p vss 10f
cw2 sum_n vss 10f
cw3 dump vss 10f
cw4 iout vss 10f
cw5 gpp vss 10f
cw6 gpn vss 10f
cw7 gf vss 10f
cw8 fold vss 10f
cw9 gd vss 10f
cw10 ns vss 2f
cw11 nkp vss 2f
cw12 nkn vss 2f
cw13 nkd vss 2f
cw14 df_top vss 2f
cw15 of_top vss 2f
cw16 zp vss 2f
cw17 zn vss 2f
cw18 zf vss 2f
.ends output_halves
