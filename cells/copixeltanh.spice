* copixeltanh: iout = 3 ua + 2 ua tanh(iin / 2 ua), four quadratic pieces steered by three comparators

.subckt copixeltanh vdd vss iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp

* bias and trim
xbias vdd vss vbp_raw vcp_raw bias
xdac vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp trim_dac
xcmp vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp trim_cmp

* input distribution
xin vdd vss vbn vcn vbp vcp iin gin gin gic clo cmid chi input_mirror

* pieces
xp0 vdd vss vbn vcn vbp vcp gin gic p0 piece_outer_neg
xp1 vdd vss vbn vcn vbp vcp gin gic p1 piece_inner_neg
xp2 vdd vss vbn vcn vbp vcp gin gic p2 piece_inner_pos
xp3 vdd vss vbn vcn vbp vcp gin gic p3 piece_outer_pos

* segment controller
xcl vdd vss vbn vcn vbp clo ql qlb base segment_cmp
xcm vdd vss vbn vcn vbp cmid qm qmb base_mid segment_cmp
xch vdd vss vbn vcn vbp chi qh qhb base segment_cmp

* steering and output
xst vdd vss vbp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump base base_mid steer
xout vdd vss vbn sum dump gp gp gd gd iout output_mirror
.ends copixeltanh
