* written by design/trim_netlists.py; edit that script, not this file
.subckt trim_dac vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp

* bit complements
xinv4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ standard vt for low leakage when hot
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinv4n
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinv4p
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinv4n
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinv4p
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinv4n
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinv4p
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xinv4n
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xinv4p

* fixed part
xmf mf_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=8 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ 0.75 iraw, width trimmed at tt
xmf_c dac vcp_raw mf_top vdd sky130_fd_pr__pfet_01v8_lvt w=2.92 l=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ cascode

* binary units
xmu16_1 mu16_top vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=8 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ single element, width trimmed at tt for 16 lsb
xmu16_c mu16_out vcp_raw mu16_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.91 l=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ cascode
xmu16_on dac trim4_b mu16_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu16_off vss trim4 mu16_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it so that it never turns off
xmu8_1 mu8_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ two in series, width trimmed at tt for 8 lsb
xmu8_2 mu8_top vbp_raw mu8_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=8 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ same as xmu8_1
xmu8_c mu8_out vcp_raw mu8_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ cascode
xmu8_on dac trim3_b mu8_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu8_off vss trim3 mu8_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it so that it never turns off
xmu4_1 mu4_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ four in series, width trimmed at tt for 4 lsb
xmu4_2 mu4_s2 vbp_raw mu4_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_3 mu4_s3 vbp_raw mu4_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_4 mu4_top vbp_raw mu4_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=8 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ same as xmu4_1
xmu4_c mu4_out vcp_raw mu4_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ cascode
xmu4_on dac trim2_b mu4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu4_off vss trim2 mu4_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it so that it never turns off
xmu2_1 mu2_s1 vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ eight in series, width trimmed at tt for 2 lsb
xmu2_2 mu2_s2 vbp_raw mu2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_3 mu2_s3 vbp_raw mu2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_4 mu2_s4 vbp_raw mu2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_5 mu2_s5 vbp_raw mu2_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_6 mu2_s6 vbp_raw mu2_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_7 mu2_s7 vbp_raw mu2_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_8 mu2_top vbp_raw mu2_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=8 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ same as xmu2_1
xmu2_c mu2_out vcp_raw mu2_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ cascode
xmu2_on dac trim1_b mu2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu2_off vss trim1 mu2_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it so that it never turns off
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
xmu1_c mu1_out vcp_raw mu1_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.965 l=1 ad=0.2798 as=0.2798 pd=2.51 ps=2.51 $ cascode
xmu1_on dac trim0_b mu1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the unit in
xmu1_off vss trim0 mu1_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps it so that it never turns off

* nmos master: 25 static units of 40 na
xmn master_mid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static unit, im / 25 each
xmnc vbn vcn master_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xrn vcn vbn vss sky130_fd_pr__res_high_po_0p35 l=260 $ i r drop sets vcn for the unit headroom

* pmos master: 25 static units of 40 na, fed by an nmos copy of im
xmcn copy_mid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nmos copy of im
xmcnc vcp vcn copy_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xmp pmaster_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static unit, im / 25 each
xmpc vbp vcp pmaster_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit cascode
xrp vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=120 $ i r drop sets vcp for the unit headroom

* estimated wire loads
cw1 vbp_raw vss 10f
cw2 vcp_raw vss 10f
cw3 dac vss 10f
cw4 vbn vss 10f
cw5 vcn vss 10f
cw6 vbp vss 10f
cw7 vcp vss 10f
cw8 trim4_b vss 2f
cw9 trim3_b vss 2f
cw10 trim2_b vss 2f
cw11 trim1_b vss 2f
cw12 trim0_b vss 2f
cw13 mf_top vss 2f
cw14 mu16_top vss 2f
cw15 mu16_out vss 2f
cw16 mu8_s1 vss 2f
cw17 mu8_top vss 2f
cw18 mu8_out vss 2f
cw19 mu4_s1 vss 2f
cw20 mu4_s2 vss 2f
cw21 mu4_s3 vss 2f
cw22 mu4_top vss 2f
cw23 mu4_out vss 2f
cw24 mu2_s1 vss 2f
cw25 mu2_s2 vss 2f
cw26 mu2_s3 vss 2f
cw27 mu2_s4 vss 2f
cw28 mu2_s5 vss 2f
cw29 mu2_s6 vss 2f
cw30 mu2_s7 vss 2f
cw31 mu2_top vss 2f
cw32 mu2_out vss 2f
cw33 mu1_s1 vss 2f
cw34 mu1_s2 vss 2f
cw35 mu1_s3 vss 2f
cw36 mu1_s4 vss 2f
cw37 mu1_s5 vss 2f
cw38 mu1_s6 vss 2f
cw39 mu1_s7 vss 2f
cw40 mu1_s8 vss 2f
cw41 mu1_s9 vss 2f
cw42 mu1_s10 vss 2f
cw43 mu1_s11 vss 2f
cw44 mu1_s12 vss 2f
cw45 mu1_s13 vss 2f
cw46 mu1_s14 vss 2f
cw47 mu1_s15 vss 2f
cw48 mu1_top vss 2f
cw49 mu1_out vss 2f
cw50 master_mid vss 2f
cw51 copy_mid vss 2f
cw52 pmaster_mid vss 2f
.ends trim_dac
