copixeltanh comparator halves: switching points and handover widths of the two half comparators on a slow ramp
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/static_lines.spice
.include ../cells/splitter.spice
.include ../cells/half_cmp.spice
.include ../cells/steer_halves.spice

vdd vdd 0 {vdd}

* x from -2.5 to +2.5 in 400 us after 20 us at -2.5, and back; then full-scale steps up at 840 us and down
* at 860 us
iin 0 isn pwl(0 -5u 20u -5u 420u 5u 820u -5u 840u -5u 840.005u 5u 860u 5u 860.005u -5u)
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p

* code 16
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1

xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac
xlines vdd 0 vbp_raw vcp_raw vbn vcn vbp vcp 0 0 vsp vspc vsn vsnc static_lines
xsplit vdd 0 vbn vcn vbp vcp iin hp hn splitter
xcp vdd 0 vbn vcn vbp vsn vsnc hp hp qp qpb qpm qpmb base base_mid half_cmp
xcn vdd 0 vbn vcn vbp vsn vsnc hn hn qn qnb qnm qnmb base base_mid half_cmp
xst vdd 0 vbp qp qpb qn qnb qpm qpmb qnm qnmb p0 p1 p2 p3 sum_p sum_n dump base base_mid steer_halves

* pieces replaced by fixed sinks, inner 1 ua and outer 2 ua in each half, so that a summing node steps by
* 1 ua at its own handover
ip0 p0 0 2u
ip1 p1 0 1u
ip2 p2 0 1u
ip3 p3 0 2u

* the output holds the summing nodes and the dump near 1.2 v
vsump sum_p 0 1.2
vsumn sum_n 0 1.2
vdump dump 0 1.2

.control
set num_threads=1

* the handovers scale with the master current, which is not trimmed here, so x is taken against it
op
let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 880u 0 20n
let master = op1.master
print master
let isum_p = -i(vsump)
let isum_n = -i(vsumn)

* a failed measurement keeps the value it had before, so every one starts negative and is counted
foreach name pos_up pos_up_10 pos_up_90 pos_down pos_down_10 pos_down_90 pos_in_rise pos_out_rise pos_in_fall pos_out_fall neg_up neg_up_10 neg_up_90 neg_down neg_down_10 neg_down_90 neg_in_rise neg_out_rise neg_in_fall neg_out_fall
  let $name = -1
end

* on the ramps iin = -5 ua + 25 na/us (t - 20 us) up and 5 ua - 25 na/us (t - 420 us) down, and x is
* iin / (2 ua master / 1 ua). the switching point is the mean of both ramps, which cancels the lag. the
* delay runs on the steps from the line copy meeting its threshold to q meeting qb

* positive half, inner 1 ua to outer 2 ua at x = +1.3
meas tran pos_up when v(qp)=v(qpb) rise=1 td=20u
meas tran pos_up_10 when isum_p=1.1u rise=1 td=220u
meas tran pos_up_90 when isum_p=1.9u rise=1 td=220u
meas tran pos_down when v(qp)=v(qpb) fall=1 td=420u
meas tran pos_down_10 when isum_p=1.1u fall=1 td=420u
meas tran pos_down_90 when isum_p=1.9u fall=1 td=420u
meas tran pos_in_rise when v(xcp.c)=v(xcp.t) fall=1 td=840u
meas tran pos_out_rise when v(qp)=v(qpb) rise=1 td=840u
meas tran pos_in_fall when v(xcp.c)=v(xcp.t) rise=1 td=860u
meas tran pos_out_fall when v(qp)=v(qpb) fall=1 td=860u
let up_x = (-5u + 0.025*(pos_up - 20u))/(2*master)
let down_x = (5u - 0.025*(pos_down - 420u))/(2*master)
let cmp_pos_switch_x = (up_x + down_x)/2
let cmp_pos_lag_x = (up_x - down_x)/2
let up_width = 0.025*(pos_up_90 - pos_up_10)/(2*master)
let down_width = 0.025*(pos_down_10 - pos_down_90)/(2*master)
let cmp_pos_width_x = up_width
if down_width gt up_width
  let cmp_pos_width_x = down_width
end
let cmp_pos_delay_us = 1e6*(pos_out_rise - pos_in_rise)
if pos_out_fall - pos_in_fall gt pos_out_rise - pos_in_rise
  let cmp_pos_delay_us = 1e6*(pos_out_fall - pos_in_fall)
end
print cmp_pos_switch_x cmp_pos_lag_x cmp_pos_width_x cmp_pos_delay_us

* negative half, outer 2 ua to inner 1 ua at x = -1.3 on the rising ramp
meas tran neg_up when v(qn)=v(qnb) fall=1 td=20u
meas tran neg_up_10 when isum_n=1.9u fall=1 td=20u
meas tran neg_up_90 when isum_n=1.1u fall=1 td=20u
meas tran neg_down when v(qn)=v(qnb) rise=1 td=520u
meas tran neg_down_10 when isum_n=1.9u rise=1 td=520u
meas tran neg_down_90 when isum_n=1.1u rise=1 td=520u
meas tran neg_in_rise when v(xcn.c)=v(xcn.t) rise=1 td=840u
meas tran neg_out_rise when v(qn)=v(qnb) fall=1 td=840u
meas tran neg_in_fall when v(xcn.c)=v(xcn.t) fall=1 td=860u
meas tran neg_out_fall when v(qn)=v(qnb) rise=1 td=860u
let up_x = (-5u + 0.025*(neg_up - 20u))/(2*master)
let down_x = (5u - 0.025*(neg_down - 420u))/(2*master)
let cmp_neg_switch_x = (up_x + down_x)/2
let cmp_neg_lag_x = (up_x - down_x)/2
let up_width = 0.025*(neg_up_90 - neg_up_10)/(2*master)
let down_width = 0.025*(neg_down_10 - neg_down_90)/(2*master)
let cmp_neg_width_x = up_width
if down_width gt up_width
  let cmp_neg_width_x = down_width
end
let cmp_neg_delay_us = 1e6*(neg_out_rise - neg_in_rise)
if neg_out_fall - neg_in_fall gt neg_out_rise - neg_in_rise
  let cmp_neg_delay_us = 1e6*(neg_out_fall - neg_in_fall)
end
print cmp_neg_switch_x cmp_neg_lag_x cmp_neg_width_x cmp_neg_delay_us

let width_max_x = cmp_pos_width_x
if cmp_neg_width_x gt width_max_x
  let width_max_x = cmp_neg_width_x
end
let delay_max_us = cmp_pos_delay_us
if cmp_neg_delay_us gt delay_max_us
  let delay_max_us = cmp_neg_delay_us
end
print width_max_x delay_max_us

let missing_measurements = 0
foreach name pos_up pos_up_10 pos_up_90 pos_down pos_down_10 pos_down_90 pos_in_rise pos_out_rise pos_in_fall pos_out_fall neg_up neg_up_10 neg_up_90 neg_down neg_down_10 neg_down_90 neg_in_rise neg_out_rise neg_in_fall neg_out_fall
  let missing_measurements = missing_measurements + ($name le 0)
end
print missing_measurements
.endc
.end
