bias and trim_dac through a supply dip to 0.6 v for 10 us, code 16 held

.option method=gear

* supply up at 1 us, down to 0.6 v from 40 to 41 us, held, back up from 51 to 52 us
vdd vdd 0 pwl(0 0 1u {vdd} 40u {vdd} 41u 0.6 51u 0.6 52u {vdd})

xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac

* code 16 from tie cells, held through the dip as after calibration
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
save v(vdd) i(vraw)
tran 5n 100u 0 10n uic

* current before the dip, supply back at 52 us
meas tran iraw_before find i(vraw) at=39.9u
meas tran supply_back find v(vdd) at=52u
meas tran iraw_end find i(vraw) at=100u
let iraw_before_ua = iraw_before * 1e6
let iraw_end_ua = iraw_end * 1e6
let supply_back_v = supply_back
print iraw_before_ua iraw_end_ua supply_back_v

* last sample outside 1% once the supply is back
let error = abs(i(vraw) / iraw_before - 1)
let outside = (error gt 0.01) * (time ge 52u)
let last_out = vecmax(outside * time)
let brownout_us = 1e6 * (last_out - 52u)
if last_out le 52u
  let brownout_us = 0
end

* a bias that never started or never came back reads 1e6 us
meas tran error_end find error at=100u
if error_end ge 0.01
  echo "brownout: the raw current ends outside 1% of its value before the dip"
  let brownout_us = 1e6
end
if iraw_before lt 0.5u
  echo "brownout: the bias never started"
  let brownout_us = 1e6
end
print brownout_us
.endc
.end
