copixeltanh comparator: switching points and handover widths of the three segment comparators on a slow ramp
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/input_mirror.spice
.include ../cells/segment_cmp.spice
.include ../cells/steer.spice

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
xin vdd 0 vbn vcn vbp vcp iin gin gin gic clo cmid chi input_mirror

xcl vdd 0 vbn vcn vbp clo ql qlb base segment_cmp
xcm vdd 0 vbn vcn vbp cmid qm qmb base_mid segment_cmp
xch vdd 0 vbn vcn vbp chi qh qhb base segment_cmp
xst vdd 0 vbp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump base base_mid steer

* pieces replaced by fixed cascoded sinks of 1, 2, 4 and 5 ua, so that the summed current steps at each
* breakpoint by the handover of one pair
xs0 n0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=25 mult=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0 p0 vcn n0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 n1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=50 mult=50 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1 p1 vcn n1 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=50 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 n2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=100 mult=100 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2 p2 vcn n2 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=100 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 n3 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 m=125 mult=125 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3 p3 vcn n3 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=125 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the output mirror holds sum and dump between 0.95 v and 1.25 v; here both are held at the low end,
* where the upper switches have the least room
vsum sum 0 0.95
vdump dump 0 0.95

.control
set num_threads=1

* the breakpoints scale with the master current, which is not trimmed here, so x is taken against it
op
let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 880u 0 20n
let master = op1.master
print master
let isum = -i(vsum)

* a failed measurement keeps the value it had before, so every one starts negative and is counted
foreach name i_p0 i_p1 i_p2 i_p3 lo_up lo_up_10 lo_up_90 lo_down lo_down_10 lo_down_90 lo_in_rise lo_out_rise lo_in_fall lo_out_fall mid_up mid_up_10 mid_up_90 mid_down mid_down_10 mid_down_90 mid_in_rise mid_out_rise mid_in_fall mid_out_fall hi_up hi_up_10 hi_up_90 hi_down hi_down_10 hi_down_90 hi_in_rise hi_out_rise hi_in_fall hi_out_fall
  let $name = -1
end

* the summed current away from the handovers: p0, p1, p2 and p3
meas tran i_p0 find isum at=80u
meas tran i_p1 find isum at=160u
meas tran i_p2 find isum at=260u
meas tran i_p3 find isum at=340u

* on the ramps iin = -5 ua + 25 na/us (t - 20 us) up and 5 ua - 25 na/us (t - 420 us) down, and x is
* iin / (2 ua master / 1 ua). the switching point is the mean of both ramps, which cancels the lag. the
* delay runs on the steps from the copy meeting its threshold (c meets t, whose diodes match) to q meeting qb
* comparator lo
let level_10 = i_p0 + 0.1*(i_p1 - i_p0)
let level_90 = i_p0 + 0.9*(i_p1 - i_p0)
meas tran lo_up when v(ql)=v(qlb) rise=1 td=20u
meas tran lo_up_10 when isum=$&level_10 rise=1 td=20u
meas tran lo_up_90 when isum=$&level_90 rise=1 td=20u
meas tran lo_down when v(ql)=v(qlb) fall=1 td=420u
meas tran lo_down_10 when isum=$&level_10 fall=1 td=420u
meas tran lo_down_90 when isum=$&level_90 fall=1 td=420u
meas tran lo_in_rise when v(clo)=v(xcl.t) fall=1 td=840u
meas tran lo_out_rise when v(ql)=v(qlb) rise=1 td=840u
meas tran lo_in_fall when v(clo)=v(xcl.t) rise=1 td=860u
meas tran lo_out_fall when v(ql)=v(qlb) fall=1 td=860u
let up_x = (-5u + 0.025*(lo_up - 20u))/(2*master)
let down_x = (5u - 0.025*(lo_down - 420u))/(2*master)
let cmp_lo_switch_x = (up_x + down_x)/2
let cmp_lo_lag_x = (up_x - down_x)/2
let up_width = 0.025*(lo_up_90 - lo_up_10)/(2*master)
let down_width = 0.025*(lo_down_10 - lo_down_90)/(2*master)
let cmp_lo_width_x = up_width
if down_width gt up_width
  let cmp_lo_width_x = down_width
end
let cmp_lo_delay_us = 1e6*(lo_out_rise - lo_in_rise)
if lo_out_fall - lo_in_fall gt lo_out_rise - lo_in_rise
  let cmp_lo_delay_us = 1e6*(lo_out_fall - lo_in_fall)
end
print cmp_lo_switch_x cmp_lo_lag_x cmp_lo_width_x cmp_lo_delay_us
* comparator mid
let level_10 = i_p1 + 0.1*(i_p2 - i_p1)
let level_90 = i_p1 + 0.9*(i_p2 - i_p1)
meas tran mid_up when v(qm)=v(qmb) rise=1 td=20u
meas tran mid_up_10 when isum=$&level_10 rise=1 td=20u
meas tran mid_up_90 when isum=$&level_90 rise=1 td=20u
meas tran mid_down when v(qm)=v(qmb) fall=1 td=420u
meas tran mid_down_10 when isum=$&level_10 fall=1 td=420u
meas tran mid_down_90 when isum=$&level_90 fall=1 td=420u
meas tran mid_in_rise when v(cmid)=v(xcm.t) fall=1 td=840u
meas tran mid_out_rise when v(qm)=v(qmb) rise=1 td=840u
meas tran mid_in_fall when v(cmid)=v(xcm.t) rise=1 td=860u
meas tran mid_out_fall when v(qm)=v(qmb) fall=1 td=860u
let up_x = (-5u + 0.025*(mid_up - 20u))/(2*master)
let down_x = (5u - 0.025*(mid_down - 420u))/(2*master)
let cmp_mid_switch_x = (up_x + down_x)/2
let cmp_mid_lag_x = (up_x - down_x)/2
let up_width = 0.025*(mid_up_90 - mid_up_10)/(2*master)
let down_width = 0.025*(mid_down_10 - mid_down_90)/(2*master)
let cmp_mid_width_x = up_width
if down_width gt up_width
  let cmp_mid_width_x = down_width
end
let cmp_mid_delay_us = 1e6*(mid_out_rise - mid_in_rise)
if mid_out_fall - mid_in_fall gt mid_out_rise - mid_in_rise
  let cmp_mid_delay_us = 1e6*(mid_out_fall - mid_in_fall)
end
print cmp_mid_switch_x cmp_mid_lag_x cmp_mid_width_x cmp_mid_delay_us
* comparator hi
let level_10 = i_p2 + 0.1*(i_p3 - i_p2)
let level_90 = i_p2 + 0.9*(i_p3 - i_p2)
meas tran hi_up when v(qh)=v(qhb) rise=1 td=20u
meas tran hi_up_10 when isum=$&level_10 rise=1 td=20u
meas tran hi_up_90 when isum=$&level_90 rise=1 td=20u
meas tran hi_down when v(qh)=v(qhb) fall=1 td=420u
meas tran hi_down_10 when isum=$&level_10 fall=1 td=420u
meas tran hi_down_90 when isum=$&level_90 fall=1 td=420u
meas tran hi_in_rise when v(chi)=v(xch.t) fall=1 td=840u
meas tran hi_out_rise when v(qh)=v(qhb) rise=1 td=840u
meas tran hi_in_fall when v(chi)=v(xch.t) rise=1 td=860u
meas tran hi_out_fall when v(qh)=v(qhb) fall=1 td=860u
let up_x = (-5u + 0.025*(hi_up - 20u))/(2*master)
let down_x = (5u - 0.025*(hi_down - 420u))/(2*master)
let cmp_hi_switch_x = (up_x + down_x)/2
let cmp_hi_lag_x = (up_x - down_x)/2
let up_width = 0.025*(hi_up_90 - hi_up_10)/(2*master)
let down_width = 0.025*(hi_down_10 - hi_down_90)/(2*master)
let cmp_hi_width_x = up_width
if down_width gt up_width
  let cmp_hi_width_x = down_width
end
let cmp_hi_delay_us = 1e6*(hi_out_rise - hi_in_rise)
if hi_out_fall - hi_in_fall gt hi_out_rise - hi_in_rise
  let cmp_hi_delay_us = 1e6*(hi_out_fall - hi_in_fall)
end
print cmp_hi_switch_x cmp_hi_lag_x cmp_hi_width_x cmp_hi_delay_us

let width_max_x = cmp_lo_width_x
if cmp_mid_width_x gt width_max_x
  let width_max_x = cmp_mid_width_x
end
if cmp_hi_width_x gt width_max_x
  let width_max_x = cmp_hi_width_x
end
let delay_max_us = cmp_lo_delay_us
if cmp_mid_delay_us gt delay_max_us
  let delay_max_us = cmp_mid_delay_us
end
if cmp_hi_delay_us gt delay_max_us
  let delay_max_us = cmp_hi_delay_us
end
print width_max_x delay_max_us

let missing_measurements = 0
foreach name i_p0 i_p1 i_p2 i_p3 lo_up lo_up_10 lo_up_90 lo_down lo_down_10 lo_down_90 lo_in_rise lo_out_rise lo_in_fall lo_out_fall mid_up mid_up_10 mid_up_90 mid_down mid_down_10 mid_down_90 mid_in_rise mid_out_rise mid_in_fall mid_out_fall hi_up hi_up_10 hi_up_90 hi_down hi_down_10 hi_down_90 hi_in_rise hi_out_rise hi_in_fall hi_out_fall
  let missing_measurements = missing_measurements + ($name le 0)
end
print missing_measurements
.endc
.end
