bias and trim_dac start-up from supply ramps of 1 us and 100 us

.option method=gear
.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})

xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac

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

* master lines under their own unit loads
xnu nu_mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnuc nu_load vcn nu_mid 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnul nu_load nu_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu pu_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpuc pu_load vcp pu_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpul pu_load pu_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vraw)

* fast ramp
tran 5n 21u uic
let supply = v(vdd)
let iraw = i(vraw)
wrdata startup_fast.txt supply iraw

* slow ramp
alterparam ramp=100u
reset
tran 20n 130u uic
let supply = v(vdd)
let iraw = i(vraw)
wrdata startup_slow.txt supply iraw
.endc
.end
