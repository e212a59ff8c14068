* written by design/trim_netlists.py; edit that script, not this file
.subckt trim_cmp vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp

* enable
xinvenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xmtn cas en vcp_raw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vcp_raw when enabled, no pmos so that nothing leaks onto it
xmtoff cas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, so that its leakage stays off vcp_raw when hot

* the dac itself is compared while enabled, and the master runs on the replica meanwhile
xmsm vcn en dac vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac into the master when disabled, wide for 1.25 ua
xmsc sum en_b dac vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac onto sum while enabled

* switch gates
* a replica path that is not steered into vcn is dumped, also while disabled. Its off lvt
* cascode and switch in series leak about 1 nA a unit into vcn at ff otherwise, 0.9% of the master.
xnin4n1 in4_b trim4 nin4_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnin4n2 nin4_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin4p1 in4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xnin4p2 in4_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinvout4n out4_b in4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinvout4p out4_b in4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin3n1 in3_b trim3 nin3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin3n2 nin3_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin3p1 in3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin3p2 in3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinvout3n out3_b in3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinvout3p out3_b in3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin2n1 in2_b trim2 nin2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin2n2 nin2_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin2p1 in2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin2p2 in2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinvout2n out2_b in2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinvout2p out2_b in2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin1n1 in1_b trim1 nin1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin1n2 nin1_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin1p1 in1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin1p2 in1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinvout1n out1_b in1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinvout1p out1_b in1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin0n1 in0_b trim0 nin0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin0n2 nin0_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin0p1 in0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin0p2 in0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinvout0n out0_b in0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinvout0p out0_b in0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp

* replica of the dac into vcn
xmf mf_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ 0.75 iraw, width trimmed at tt
xmf_c fixed_out cas mf_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ cascode
xmfen vcn en_b fixed_out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, wide for 0.75 ua
xmfoff vss en fixed_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds fixed_out low while disabled
xmu16_1 mu16_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ single element, width trimmed at tt for 16 lsb
xmu16_c mu16_out cas mu16_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ cascode
xmu16_on vcn in4_b mu16_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu16_off vss out4_b mu16_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it whenever it is not steered in
xmu8_1 mu8_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ two in series, width trimmed at tt for 8 lsb
xmu8_2 mu8_top vbp_raw mu8_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1
xmu8_c mu8_out cas mu8_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ cascode
xmu8_on vcn in3_b mu8_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu8_off vss out3_b mu8_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it whenever it is not steered in
xmu4_1 mu4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ four in series, width trimmed at tt for 4 lsb
xmu4_2 mu4_s2 vbp_raw mu4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_3 mu4_s3 vbp_raw mu4_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_4 mu4_top vbp_raw mu4_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_c mu4_out cas mu4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ cascode
xmu4_on vcn in2_b mu4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu4_off vss out2_b mu4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it whenever it is not steered in
xmu2_1 mu2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ eight in series, width trimmed at tt for 2 lsb
xmu2_2 mu2_s2 vbp_raw mu2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_3 mu2_s3 vbp_raw mu2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_4 mu2_s4 vbp_raw mu2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_5 mu2_s5 vbp_raw mu2_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_6 mu2_s6 vbp_raw mu2_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_7 mu2_s7 vbp_raw mu2_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_8 mu2_top vbp_raw mu2_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_c mu2_out cas mu2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ cascode
xmu2_on vcn in1_b mu2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu2_off vss out1_b mu2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it whenever it is not steered in
xmu1_1 mu1_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ sixteen in series, width trimmed at tt for 1 lsb
xmu1_2 mu1_s2 vbp_raw mu1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_3 mu1_s3 vbp_raw mu1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_4 mu1_s4 vbp_raw mu1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_5 mu1_s5 vbp_raw mu1_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_6 mu1_s6 vbp_raw mu1_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_7 mu1_s7 vbp_raw mu1_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_8 mu1_s8 vbp_raw mu1_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_9 mu1_s9 vbp_raw mu1_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_10 mu1_s10 vbp_raw mu1_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_11 mu1_s11 vbp_raw mu1_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_12 mu1_s12 vbp_raw mu1_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_13 mu1_s13 vbp_raw mu1_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_14 mu1_s14 vbp_raw mu1_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_15 mu1_s15 vbp_raw mu1_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_16 mu1_top vbp_raw mu1_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmu1_c mu1_out cas mu1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ cascode
xmu1_on vcn in0_b mu1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu1_off vss out0_b mu1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it whenever it is not steered in

* half an lsb sunk beside iref, so that the search ends on the nearest code
xmh_1 mh_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same stack as the 1 lsb unit
xmh_2 mh_s2 vbp_raw mh_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_3 mh_s3 vbp_raw mh_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_4 mh_s4 vbp_raw mh_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_5 mh_s5 vbp_raw mh_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_6 mh_s6 vbp_raw mh_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_7 mh_s7 vbp_raw mh_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_8 mh_s8 vbp_raw mh_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_9 mh_s9 vbp_raw mh_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_10 mh_s10 vbp_raw mh_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_11 mh_s11 vbp_raw mh_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_12 mh_s12 vbp_raw mh_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_13 mh_s13 vbp_raw mh_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_14 mh_s14 vbp_raw mh_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_15 mh_s15 vbp_raw mh_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_16 mh_top vbp_raw mh_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1
xmh_c half_out cas mh_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ cascode
xmhen half_gate en_b half_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable switch
xmhd1 half_gate half_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two diodes against one copy halve it, large so that the half lsb holds to 3%
xmhd2 half_gate half_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmhd1
xmhs sum half_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmhd1

* iref diode and its quarter
* both are long stacks in strong inversion, which keeps the 4:1 ratio within 0.1% (sigma);
* a wider device at the same area would sit nearer weak inversion and match worse.
xmr_1 mr_s1 ref_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series, four units of the quarter
xmr_2 mr_s2 ref_gate mr_s1 vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmr_1
xmr_3 mr_s3 ref_gate mr_s2 vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmr_1
xmr_4 mr_s4 ref_gate mr_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmr_1
xmr_5 mr_s5 ref_gate mr_s4 vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmr_1
xmr_6 ref_mid ref_gate mr_s5 vss sky130_fd_pr__nfet_01v8 w=6 l=16 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmr_1
xmrc ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
xrr iref ref_gate vss sky130_fd_pr__res_high_po_0p35 l=60 $ keeps the pin low, so the 100 mohm source loses little
xmq_1 mq_s1 ref_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit, sinks iref / 4 from sum
xmq_2 mq_s2 ref_gate mq_s1 vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmq_1
xmq_3 mq_s3 ref_gate mq_s2 vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmq_1
xmq_4 mq_s4 ref_gate mq_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmq_1
xmq_5 mq_s5 ref_gate mq_s4 vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmq_1
xmq_6 copy_mid ref_gate mq_s5 vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmq_1
xmqc sum iref copy_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the density of xmrc

* current comparator
* sum is held near the trip point of the amplifier by the two followers, so that a small
* difference current only has to swing the amplifier output, not the large sum node.
xmah amp_vdd en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt supply switch, low leakage when hot
xman amp sum vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the crossover current
xmap amp sum amp_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the width of xman, so the trip point sits near mid-supply
xmaoff amp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds amp low when disabled
xmfn vdd amp sum vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sources the deficit
xmfp vss amp sum vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sinks the excess

* output, cmp = en and not sum
xinvampn amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvampp amp_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xmnor1 cmp amp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xmnor2 cmp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xmnor3 nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the width for the series pair
xmnor4 cmp amp_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as xmnor3

* estimated wire loads
cw1 vbp_raw vss 10f
cw2 vcp_raw vss 10f
cw3 dac vss 10f
cw4 vcn vss 10f
cw5 iref vss 10f
cw6 cmp vss 10f
cw7 en_b vss 2f
cw8 cas vss 2f
cw9 sum vss 2f
cw10 in4_b vss 2f
cw11 nin4_mid vss 2f
cw12 out4_b vss 2f
cw13 in3_b vss 2f
cw14 nin3_mid vss 2f
cw15 out3_b vss 2f
cw16 in2_b vss 2f
cw17 nin2_mid vss 2f
cw18 out2_b vss 2f
cw19 in1_b vss 2f
cw20 nin1_mid vss 2f
cw21 out1_b vss 2f
cw22 in0_b vss 2f
cw23 nin0_mid vss 2f
cw24 out0_b vss 2f
cw25 fixed_out vss 2f
cw26 mf_top vss 2f
cw27 mu16_top vss 2f
cw28 mu16_out vss 2f
cw29 mu8_s1 vss 2f
cw30 mu8_top vss 2f
cw31 mu8_out vss 2f
cw32 mu4_s1 vss 2f
cw33 mu4_s2 vss 2f
cw34 mu4_s3 vss 2f
cw35 mu4_top vss 2f
cw36 mu4_out vss 2f
cw37 mu2_s1 vss 2f
cw38 mu2_s2 vss 2f
cw39 mu2_s3 vss 2f
cw40 mu2_s4 vss 2f
cw41 mu2_s5 vss 2f
cw42 mu2_s6 vss 2f
cw43 mu2_s7 vss 2f
cw44 mu2_top vss 2f
cw45 mu2_out vss 2f
cw46 mu1_s1 vss 2f
cw47 mu1_s2 vss 2f
cw48 mu1_s3 vss 2f
cw49 mu1_s4 vss 2f
cw50 mu1_s5 vss 2f
cw51 mu1_s6 vss 2f
cw52 mu1_s7 vss 2f
cw53 mu1_s8 vss 2f
cw54 mu1_s9 vss 2f
cw55 mu1_s10 vss 2f
cw56 mu1_s11 vss 2f
cw57 mu1_s12 vss 2f
cw58 mu1_s13 vss 2f
cw59 mu1_s14 vss 2f
cw60 mu1_s15 vss 2f
cw61 mu1_top vss 2f
cw62 mu1_out vss 2f
cw63 mh_s1 vss 2f
cw64 mh_s2 vss 2f
cw65 mh_s3 vss 2f
cw66 mh_s4 vss 2f
cw67 mh_s5 vss 2f
cw68 mh_s6 vss 2f
cw69 mh_s7 vss 2f
cw70 mh_s8 vss 2f
cw71 mh_s9 vss 2f
cw72 mh_s10 vss 2f
cw73 mh_s11 vss 2f
cw74 mh_s12 vss 2f
cw75 mh_s13 vss 2f
cw76 mh_s14 vss 2f
cw77 mh_s15 vss 2f
cw78 mh_top vss 2f
cw79 half_out vss 2f
cw80 half_gate vss 2f
cw81 ref_mid vss 2f
cw82 ref_gate vss 2f
cw83 mr_s1 vss 2f
cw84 mr_s2 vss 2f
cw85 mr_s3 vss 2f
cw86 mr_s4 vss 2f
cw87 mr_s5 vss 2f
cw88 copy_mid vss 2f
cw89 mq_s1 vss 2f
cw90 mq_s2 vss 2f
cw91 mq_s3 vss 2f
cw92 mq_s4 vss 2f
cw93 mq_s5 vss 2f
cw94 amp_vdd vss 2f
cw95 amp vss 2f
cw96 amp_b vss 2f
cw97 nor_mid vss 2f
.ends trim_cmp
