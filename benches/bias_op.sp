bias and trim_dac operating point at code 16; the master consumers are 25 static units each

vdd vdd 0 {vdd}
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0

xbias vdd_bias 0 vbp_raw vcp_raw bias
xdac vdd_dac 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac

* code 16 from tie cells
xtie4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xtie3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xtie2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xtie1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xtie0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1

* raw unit into an nmos diode
xraw raw_mid vbp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrawc raw_out vcp_raw raw_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vraw raw_out raw_load 0
xrawl raw_load raw_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos consumer of 25 static units from a pmos diode
xnu nu_mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnuc nu_out vcn nu_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
vnu nu_load nu_out 0
xnul nu_load nu_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos consumer of 25 static units into an nmos diode
xpu pu_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuc pu_out vcp pu_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
vpu pu_out pu_load 0
xpul pu_load pu_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let iraw_ua = i(vraw) * 1e6
let master_ua = i(vnu) * 1e6
let master_p_ua = i(vpu) * 1e6
let headroom_raw_v = v(vdd) - v(raw_mid)
let headroom_n_v = v(nu_mid)
let headroom_p_v = v(vdd) - v(pu_mid)
let bias_supply_ua = i(vbias_supply) * 1e6
let dac_supply_ua = i(vdac_supply) * 1e6
let supply_ua = bias_supply_ua + dac_supply_ua
print iraw_ua master_ua master_p_ua
print headroom_raw_v headroom_n_v headroom_p_v
print bias_supply_ua dac_supply_ua supply_ua
.endc
.end
