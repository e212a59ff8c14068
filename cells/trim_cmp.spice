* written by design/trim_netlists.py; edit that script, not this file
.subckt trim_cmp vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 iref en cmp

* enable
xinvenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinvenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xmtn cas en vcp_raw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vcp_raw when enabled, no pmos so that nothing leaks onto it
xmtoff cas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, so that its leakage stays off vcp_raw when hot

* switch gates, all off when disabled
* every replica path then has an off switch in series with its off cascode, which keeps
* the leakage of the lvt cascodes out of the supply when hot.
xinv4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xnin4n1 in4_b trim4 nin4_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnin4n2 nin4_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin4p1 in4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xnin4p2 in4_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout4n1 out4_b trim4_b nout4_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout4n2 nout4_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout4p1 out4_b trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout4p2 out4_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin3n1 in3_b trim3 nin3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin3n2 nin3_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin3p1 in3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin3p2 in3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout3n1 out3_b trim3_b nout3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout3n2 nout3_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout3p1 out3_b trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout3p2 out3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin2n1 in2_b trim2 nin2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin2n2 nin2_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin2p1 in2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin2p2 in2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout2n1 out2_b trim2_b nout2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout2n2 nout2_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout2p1 out2_b trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout2p2 out2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin1n1 in1_b trim1 nin1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin1n2 nin1_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin1p1 in1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin1p2 in1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout1n1 out1_b trim1_b nout1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout1n2 nout1_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout1p1 out1_b trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout1p2 out1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin0n1 in0_b trim0 nin0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin0n2 nin0_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnin0p1 in0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnin0p2 in0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout0n1 out0_b trim0_b nout0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout0n2 nout0_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinvenn
xnout0p1 out0_b trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp
xnout0p2 out0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinvenp

* x4 replica of the master, fixed part
xmf1 mf1_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ 0.75 iraw, width trimmed at tt
xmf1_c fixed_out cas mf1_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ cascode
xmf2 mf2_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1
xmf2_c fixed_out cas mf2_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1_c
xmf3 mf3_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1
xmf3_c fixed_out cas mf3_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1_c
xmf4 mf4_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1
xmf4_c fixed_out cas mf4_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ same as xmf1_c
xmfen sum en_b fixed_out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, wide for 3 ua

* x4 replica, binary units
xmu16_1_1 mu16_1_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ single element, width trimmed at tt for 16 lsb
xmu16_1_c mu16_1_out cas mu16_1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ cascode
xmu16_1_on sum in4_b mu16_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu16_1_off vss out4_b mu16_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it while enabled
xmu16_2_1 mu16_2_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_1
xmu16_2_c mu16_2_out cas mu16_2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_c
xmu16_2_on sum in4_b mu16_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu16_2_off vss out4_b mu16_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu16_3_1 mu16_3_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_1
xmu16_3_c mu16_3_out cas mu16_3_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_c
xmu16_3_on sum in4_b mu16_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu16_3_off vss out4_b mu16_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu16_4_1 mu16_4_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_1
xmu16_4_c mu16_4_out cas mu16_4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ same as xmu16_1_c
xmu16_4_on sum in4_b mu16_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu16_4_off vss out4_b mu16_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_1_1 mu8_1_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ two in series, width trimmed at tt for 8 lsb
xmu8_1_2 mu8_1_top vbp_raw mu8_1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_1_c mu8_1_out cas mu8_1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ cascode
xmu8_1_on sum in3_b mu8_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu8_1_off vss out3_b mu8_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it while enabled
xmu8_2_1 mu8_2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_2_2 mu8_2_top vbp_raw mu8_2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_2_c mu8_2_out cas mu8_2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_c
xmu8_2_on sum in3_b mu8_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_2_off vss out3_b mu8_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_3_1 mu8_3_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_3_2 mu8_3_top vbp_raw mu8_3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_3_c mu8_3_out cas mu8_3_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_c
xmu8_3_on sum in3_b mu8_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_3_off vss out3_b mu8_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_4_1 mu8_4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_4_2 mu8_4_top vbp_raw mu8_4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_1
xmu8_4_c mu8_4_out cas mu8_4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1_c
xmu8_4_on sum in3_b mu8_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu8_4_off vss out3_b mu8_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_1_1 mu4_1_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ four in series, width trimmed at tt for 4 lsb
xmu4_1_2 mu4_1_s2 vbp_raw mu4_1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_1_3 mu4_1_s3 vbp_raw mu4_1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_1_4 mu4_1_top vbp_raw mu4_1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_1_c mu4_1_out cas mu4_1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ cascode
xmu4_1_on sum in2_b mu4_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu4_1_off vss out2_b mu4_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it while enabled
xmu4_2_1 mu4_2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_2_2 mu4_2_s2 vbp_raw mu4_2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_2_3 mu4_2_s3 vbp_raw mu4_2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_2_4 mu4_2_top vbp_raw mu4_2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_2_c mu4_2_out cas mu4_2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_c
xmu4_2_on sum in2_b mu4_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_2_off vss out2_b mu4_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_3_1 mu4_3_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_3_2 mu4_3_s2 vbp_raw mu4_3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_3_3 mu4_3_s3 vbp_raw mu4_3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_3_4 mu4_3_top vbp_raw mu4_3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_3_c mu4_3_out cas mu4_3_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_c
xmu4_3_on sum in2_b mu4_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_3_off vss out2_b mu4_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_4_1 mu4_4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_4_2 mu4_4_s2 vbp_raw mu4_4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_4_3 mu4_4_s3 vbp_raw mu4_4_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_4_4 mu4_4_top vbp_raw mu4_4_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_1
xmu4_4_c mu4_4_out cas mu4_4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1_c
xmu4_4_on sum in2_b mu4_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu4_4_off vss out2_b mu4_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_1_1 mu2_1_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ eight in series, width trimmed at tt for 2 lsb
xmu2_1_2 mu2_1_s2 vbp_raw mu2_1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_3 mu2_1_s3 vbp_raw mu2_1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_4 mu2_1_s4 vbp_raw mu2_1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_5 mu2_1_s5 vbp_raw mu2_1_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_6 mu2_1_s6 vbp_raw mu2_1_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_7 mu2_1_s7 vbp_raw mu2_1_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_8 mu2_1_top vbp_raw mu2_1_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_1_c mu2_1_out cas mu2_1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ cascode
xmu2_1_on sum in1_b mu2_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu2_1_off vss out1_b mu2_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it while enabled
xmu2_2_1 mu2_2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_2 mu2_2_s2 vbp_raw mu2_2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_3 mu2_2_s3 vbp_raw mu2_2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_4 mu2_2_s4 vbp_raw mu2_2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_5 mu2_2_s5 vbp_raw mu2_2_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_6 mu2_2_s6 vbp_raw mu2_2_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_7 mu2_2_s7 vbp_raw mu2_2_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_8 mu2_2_top vbp_raw mu2_2_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_2_c mu2_2_out cas mu2_2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_c
xmu2_2_on sum in1_b mu2_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_2_off vss out1_b mu2_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_3_1 mu2_3_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_2 mu2_3_s2 vbp_raw mu2_3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_3 mu2_3_s3 vbp_raw mu2_3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_4 mu2_3_s4 vbp_raw mu2_3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_5 mu2_3_s5 vbp_raw mu2_3_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_6 mu2_3_s6 vbp_raw mu2_3_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_7 mu2_3_s7 vbp_raw mu2_3_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_8 mu2_3_top vbp_raw mu2_3_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_3_c mu2_3_out cas mu2_3_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_c
xmu2_3_on sum in1_b mu2_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_3_off vss out1_b mu2_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_4_1 mu2_4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_2 mu2_4_s2 vbp_raw mu2_4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_3 mu2_4_s3 vbp_raw mu2_4_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_4 mu2_4_s4 vbp_raw mu2_4_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_5 mu2_4_s5 vbp_raw mu2_4_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_6 mu2_4_s6 vbp_raw mu2_4_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_7 mu2_4_s7 vbp_raw mu2_4_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_8 mu2_4_top vbp_raw mu2_4_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmu2_4_c mu2_4_out cas mu2_4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_c
xmu2_4_on sum in1_b mu2_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu2_4_off vss out1_b mu2_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_1_1 mu1_1_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ sixteen in series, width trimmed at tt for 1 lsb
xmu1_1_2 mu1_1_s2 vbp_raw mu1_1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_3 mu1_1_s3 vbp_raw mu1_1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_4 mu1_1_s4 vbp_raw mu1_1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_5 mu1_1_s5 vbp_raw mu1_1_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_6 mu1_1_s6 vbp_raw mu1_1_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_7 mu1_1_s7 vbp_raw mu1_1_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_8 mu1_1_s8 vbp_raw mu1_1_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_9 mu1_1_s9 vbp_raw mu1_1_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_10 mu1_1_s10 vbp_raw mu1_1_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_11 mu1_1_s11 vbp_raw mu1_1_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_12 mu1_1_s12 vbp_raw mu1_1_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_13 mu1_1_s13 vbp_raw mu1_1_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_14 mu1_1_s14 vbp_raw mu1_1_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_15 mu1_1_s15 vbp_raw mu1_1_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_16 mu1_1_top vbp_raw mu1_1_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_1_c mu1_1_out cas mu1_1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ cascode
xmu1_1_on sum in0_b mu1_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu1_1_off vss out0_b mu1_1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it while enabled
xmu1_2_1 mu1_2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_2 mu1_2_s2 vbp_raw mu1_2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_3 mu1_2_s3 vbp_raw mu1_2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_4 mu1_2_s4 vbp_raw mu1_2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_5 mu1_2_s5 vbp_raw mu1_2_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_6 mu1_2_s6 vbp_raw mu1_2_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_7 mu1_2_s7 vbp_raw mu1_2_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_8 mu1_2_s8 vbp_raw mu1_2_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_9 mu1_2_s9 vbp_raw mu1_2_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_10 mu1_2_s10 vbp_raw mu1_2_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_11 mu1_2_s11 vbp_raw mu1_2_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_12 mu1_2_s12 vbp_raw mu1_2_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_13 mu1_2_s13 vbp_raw mu1_2_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_14 mu1_2_s14 vbp_raw mu1_2_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_15 mu1_2_s15 vbp_raw mu1_2_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_16 mu1_2_top vbp_raw mu1_2_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_2_c mu1_2_out cas mu1_2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_c
xmu1_2_on sum in0_b mu1_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_2_off vss out0_b mu1_2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_3_1 mu1_3_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_2 mu1_3_s2 vbp_raw mu1_3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_3 mu1_3_s3 vbp_raw mu1_3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_4 mu1_3_s4 vbp_raw mu1_3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_5 mu1_3_s5 vbp_raw mu1_3_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_6 mu1_3_s6 vbp_raw mu1_3_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_7 mu1_3_s7 vbp_raw mu1_3_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_8 mu1_3_s8 vbp_raw mu1_3_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_9 mu1_3_s9 vbp_raw mu1_3_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_10 mu1_3_s10 vbp_raw mu1_3_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_11 mu1_3_s11 vbp_raw mu1_3_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_12 mu1_3_s12 vbp_raw mu1_3_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_13 mu1_3_s13 vbp_raw mu1_3_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_14 mu1_3_s14 vbp_raw mu1_3_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_15 mu1_3_s15 vbp_raw mu1_3_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_16 mu1_3_top vbp_raw mu1_3_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_3_c mu1_3_out cas mu1_3_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_c
xmu1_3_on sum in0_b mu1_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_3_off vss out0_b mu1_3_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_4_1 mu1_4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_2 mu1_4_s2 vbp_raw mu1_4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_3 mu1_4_s3 vbp_raw mu1_4_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_4 mu1_4_s4 vbp_raw mu1_4_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_5 mu1_4_s5 vbp_raw mu1_4_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_6 mu1_4_s6 vbp_raw mu1_4_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_7 mu1_4_s7 vbp_raw mu1_4_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_8 mu1_4_s8 vbp_raw mu1_4_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_9 mu1_4_s9 vbp_raw mu1_4_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_10 mu1_4_s10 vbp_raw mu1_4_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_11 mu1_4_s11 vbp_raw mu1_4_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_12 mu1_4_s12 vbp_raw mu1_4_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_13 mu1_4_s13 vbp_raw mu1_4_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_14 mu1_4_s14 vbp_raw mu1_4_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_15 mu1_4_s15 vbp_raw mu1_4_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_16 mu1_4_top vbp_raw mu1_4_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=8 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_1
xmu1_4_c mu1_4_out cas mu1_4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ same as xmu1_1_c
xmu1_4_on sum in0_b mu1_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on
xmu1_4_off vss out0_b mu1_4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmu16_1_on

* half a replica lsb sunk beside iref, so that the search ends on the nearest code
xmh_1 mh_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same stack as the 2 lsb unit
xmh_2 mh_s2 vbp_raw mh_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_3 mh_s3 vbp_raw mh_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_4 mh_s4 vbp_raw mh_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_5 mh_s5 vbp_raw mh_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_6 mh_s6 vbp_raw mh_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_7 mh_s7 vbp_raw mh_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_8 mh_top vbp_raw mh_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1_1
xmh_c half_out cas mh_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ cascode
xmhen half_gate en_b half_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable switch
xmhd half_gate half_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode of the half lsb
xmhs sum half_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 copy sinks it from sum

* iref diode and copy
xmr ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large for matching at 4 ua
xmrc ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
xrr iref ref_gate vss sky130_fd_pr__res_high_po_0p35 l=60 $ keeps the pin low, so the 100 mohm source loses little
xmrcopy copy_mid ref_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy sinks iref from sum
xmrcopyc sum iref copy_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode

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
cw3 iref vss 10f
cw4 cmp vss 10f
cw5 en_b vss 2f
cw6 cas vss 2f
cw7 trim4_b vss 2f
cw8 in4_b vss 2f
cw9 nin4_mid vss 2f
cw10 out4_b vss 2f
cw11 nout4_mid vss 2f
cw12 trim3_b vss 2f
cw13 in3_b vss 2f
cw14 nin3_mid vss 2f
cw15 out3_b vss 2f
cw16 nout3_mid vss 2f
cw17 trim2_b vss 2f
cw18 in2_b vss 2f
cw19 nin2_mid vss 2f
cw20 out2_b vss 2f
cw21 nout2_mid vss 2f
cw22 trim1_b vss 2f
cw23 in1_b vss 2f
cw24 nin1_mid vss 2f
cw25 out1_b vss 2f
cw26 nout1_mid vss 2f
cw27 trim0_b vss 2f
cw28 in0_b vss 2f
cw29 nin0_mid vss 2f
cw30 out0_b vss 2f
cw31 nout0_mid vss 2f
cw32 sum vss 2f
cw33 fixed_out vss 2f
cw34 mf1_top vss 2f
cw35 mf2_top vss 2f
cw36 mf3_top vss 2f
cw37 mf4_top vss 2f
cw38 mu16_1_top vss 2f
cw39 mu16_1_out vss 2f
cw40 mu16_2_top vss 2f
cw41 mu16_2_out vss 2f
cw42 mu16_3_top vss 2f
cw43 mu16_3_out vss 2f
cw44 mu16_4_top vss 2f
cw45 mu16_4_out vss 2f
cw46 mu8_1_s1 vss 2f
cw47 mu8_1_top vss 2f
cw48 mu8_1_out vss 2f
cw49 mu8_2_s1 vss 2f
cw50 mu8_2_top vss 2f
cw51 mu8_2_out vss 2f
cw52 mu8_3_s1 vss 2f
cw53 mu8_3_top vss 2f
cw54 mu8_3_out vss 2f
cw55 mu8_4_s1 vss 2f
cw56 mu8_4_top vss 2f
cw57 mu8_4_out vss 2f
cw58 mu4_1_s1 vss 2f
cw59 mu4_1_s2 vss 2f
cw60 mu4_1_s3 vss 2f
cw61 mu4_1_top vss 2f
cw62 mu4_1_out vss 2f
cw63 mu4_2_s1 vss 2f
cw64 mu4_2_s2 vss 2f
cw65 mu4_2_s3 vss 2f
cw66 mu4_2_top vss 2f
cw67 mu4_2_out vss 2f
cw68 mu4_3_s1 vss 2f
cw69 mu4_3_s2 vss 2f
cw70 mu4_3_s3 vss 2f
cw71 mu4_3_top vss 2f
cw72 mu4_3_out vss 2f
cw73 mu4_4_s1 vss 2f
cw74 mu4_4_s2 vss 2f
cw75 mu4_4_s3 vss 2f
cw76 mu4_4_top vss 2f
cw77 mu4_4_out vss 2f
cw78 mu2_1_s1 vss 2f
cw79 mu2_1_s2 vss 2f
cw80 mu2_1_s3 vss 2f
cw81 mu2_1_s4 vss 2f
cw82 mu2_1_s5 vss 2f
cw83 mu2_1_s6 vss 2f
cw84 mu2_1_s7 vss 2f
cw85 mu2_1_top vss 2f
cw86 mu2_1_out vss 2f
cw87 mu2_2_s1 vss 2f
cw88 mu2_2_s2 vss 2f
cw89 mu2_2_s3 vss 2f
cw90 mu2_2_s4 vss 2f
cw91 mu2_2_s5 vss 2f
cw92 mu2_2_s6 vss 2f
cw93 mu2_2_s7 vss 2f
cw94 mu2_2_top vss 2f
cw95 mu2_2_out vss 2f
cw96 mu2_3_s1 vss 2f
cw97 mu2_3_s2 vss 2f
cw98 mu2_3_s3 vss 2f
cw99 mu2_3_s4 vss 2f
cw100 mu2_3_s5 vss 2f
cw101 mu2_3_s6 vss 2f
cw102 mu2_3_s7 vss 2f
cw103 mu2_3_top vss 2f
cw104 mu2_3_out vss 2f
cw105 mu2_4_s1 vss 2f
cw106 mu2_4_s2 vss 2f
cw107 mu2_4_s3 vss 2f
cw108 mu2_4_s4 vss 2f
cw109 mu2_4_s5 vss 2f
cw110 mu2_4_s6 vss 2f
cw111 mu2_4_s7 vss 2f
cw112 mu2_4_top vss 2f
cw113 mu2_4_out vss 2f
cw114 mu1_1_s1 vss 2f
cw115 mu1_1_s2 vss 2f
cw116 mu1_1_s3 vss 2f
cw117 mu1_1_s4 vss 2f
cw118 mu1_1_s5 vss 2f
cw119 mu1_1_s6 vss 2f
cw120 mu1_1_s7 vss 2f
cw121 mu1_1_s8 vss 2f
cw122 mu1_1_s9 vss 2f
cw123 mu1_1_s10 vss 2f
cw124 mu1_1_s11 vss 2f
cw125 mu1_1_s12 vss 2f
cw126 mu1_1_s13 vss 2f
cw127 mu1_1_s14 vss 2f
cw128 mu1_1_s15 vss 2f
cw129 mu1_1_top vss 2f
cw130 mu1_1_out vss 2f
cw131 mu1_2_s1 vss 2f
cw132 mu1_2_s2 vss 2f
cw133 mu1_2_s3 vss 2f
cw134 mu1_2_s4 vss 2f
cw135 mu1_2_s5 vss 2f
cw136 mu1_2_s6 vss 2f
cw137 mu1_2_s7 vss 2f
cw138 mu1_2_s8 vss 2f
cw139 mu1_2_s9 vss 2f
cw140 mu1_2_s10 vss 2f
cw141 mu1_2_s11 vss 2f
cw142 mu1_2_s12 vss 2f
cw143 mu1_2_s13 vss 2f
cw144 mu1_2_s14 vss 2f
cw145 mu1_2_s15 vss 2f
cw146 mu1_2_top vss 2f
cw147 mu1_2_out vss 2f
cw148 mu1_3_s1 vss 2f
cw149 mu1_3_s2 vss 2f
cw150 mu1_3_s3 vss 2f
cw151 mu1_3_s4 vss 2f
cw152 mu1_3_s5 vss 2f
cw153 mu1_3_s6 vss 2f
cw154 mu1_3_s7 vss 2f
cw155 mu1_3_s8 vss 2f
cw156 mu1_3_s9 vss 2f
cw157 mu1_3_s10 vss 2f
cw158 mu1_3_s11 vss 2f
cw159 mu1_3_s12 vss 2f
cw160 mu1_3_s13 vss 2f
cw161 mu1_3_s14 vss 2f
cw162 mu1_3_s15 vss 2f
cw163 mu1_3_top vss 2f
cw164 mu1_3_out vss 2f
cw165 mu1_4_s1 vss 2f
cw166 mu1_4_s2 vss 2f
cw167 mu1_4_s3 vss 2f
cw168 mu1_4_s4 vss 2f
cw169 mu1_4_s5 vss 2f
cw170 mu1_4_s6 vss 2f
cw171 mu1_4_s7 vss 2f
cw172 mu1_4_s8 vss 2f
cw173 mu1_4_s9 vss 2f
cw174 mu1_4_s10 vss 2f
cw175 mu1_4_s11 vss 2f
cw176 mu1_4_s12 vss 2f
cw177 mu1_4_s13 vss 2f
cw178 mu1_4_s14 vss 2f
cw179 mu1_4_s15 vss 2f
cw180 mu1_4_top vss 2f
cw181 mu1_4_out vss 2f
cw182 mh_s1 vss 2f
cw183 mh_s2 vss 2f
cw184 mh_s3 vss 2f
cw185 mh_s4 vss 2f
cw186 mh_s5 vss 2f
cw187 mh_s6 vss 2f
cw188 mh_s7 vss 2f
cw189 mh_top vss 2f
cw190 half_out vss 2f
cw191 half_gate vss 2f
cw192 ref_mid vss 2f
cw193 ref_gate vss 2f
cw194 copy_mid vss 2f
cw195 amp_vdd vss 2f
cw196 amp vss 2f
cw197 amp_b vss 2f
cw198 nor_mid vss 2f
.ends trim_cmp
