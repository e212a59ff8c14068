* copixeltanh, fourth revision: iout = 3 ua + 2 ua tanh(iin / 2 ua). the splitter parts the input into two
* half lines, each half runs an inner and an outer piece with a handover at u = 1.3, and the output adds the
* positive half's sum and takes the negative half's away
.subckt halves vdd vss iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp

* bias and trim
xbias vdd vss vbp_raw vcp_raw bias
* the halves calibrate on line_cmp, so the trim mirror's output feeds the master directly
xdac vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 vcn vbn vcn vbp vcp trim_dac
xcmp vdd vss vsnc iref en cal cmp line_cmp
xlines vdd vss vbp_raw vcp_raw vbn vcn vbp vcp en cal vsp vspc vsn vsnc static_lines

* halves
xsplit vdd vss vbn vcn vbp vcp iin hp hn splitter
xp3 vdd vss vsn vsnc vsp vspc vcn vcp hp hp p3 piece_outer
xp2 vdd vss vsn vsnc vsp vspc vcn vcp hp hp p2 piece_inner
xp1 vdd vss vsn vsnc vsp vspc vcn vcp hn hn p1 piece_inner
xp0 vdd vss vsn vsnc vsp vspc vcn vcp hn hn p0 piece_outer
xcp vdd vss vbn vcn vbp vsn vsnc hp hp qp qpb qpm qpmb base base_mid half_cmp
xcn vdd vss vbn vcn vbp vsn vsnc hn hn qn qnb qnm qnmb base base_mid half_cmp

* steering and output
xst vdd vss vbp qp qpb qn qnb qpm qpmb qnm qnmb p0 p1 p2 p3 sum_p sum_n dump base base_mid steer_halves
xout vdd vss vbn vcn vsp vspc vsn vsnc sum_p sum_n dump iout output_halves
.ends halves
