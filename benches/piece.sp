copixeltanh piece: each piece alone behind the input mirror, its node held at the steering level
.include ../cells/copixeltanh.spice
* the four pieces hang on one input mirror and each sinks from its own held node, as the steering tree
* would hold it; the comparator inputs are held near their diode level. a slow input ramp

.param vpiece=0.6 vcompare=1.1

vdd vdd 0 {vdd}
iin 0 isn pwl(0 -5u 20u -5u 1020u 5u)
vsn isn iin 0
rin iin 0 100meg

* trim code on pins, found by an exhaustive sweep on the trim comparator before the input sweep
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven en 0 {vdd}
iref 0 iref 4u
rref iref 0 100meg

xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp trim_dac
xcmp vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp trim_cmp
xin vdd 0 vbn vcn vbp vcp iin gin gin gic clo cmid chi input_mirror

* comparator inputs and piece nodes held
vclo clo 0 {vcompare}
vcmid cmid 0 {vcompare}
vchi chi 0 {vcompare}
xp0 vdd 0 vbn vcn vbp vcp gin gic p0 piece_outer_neg
xp1 vdd 0 vbn vcn vbp vcp gin gic p1 piece_inner_neg
xp2 vdd 0 vbn vcn vbp vcp gin gic p2 piece_inner_pos
xp3 vdd 0 vbn vcn vbp vcp gin gic p3 piece_outer_pos
vp0 p0 0 {vpiece}
vp1 p1 0 {vpiece}
vp2 p2 0 {vpiece}
vp3 p3 0 {vpiece}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the search keeps the highest code at which the comparator still asks for more current. ngspice
* starts a new plot at every op, so the loop keeps its state in variables, not vectors
op
set vsup = "$&v(vdd)"
set code = 0
set k = 0
repeat 32
  let level = $vsup * (floor($k/16) - 2*floor($k/32))
  alter vt4 dc = $&level
  let level = $vsup * (floor($k/8) - 2*floor($k/16))
  alter vt3 dc = $&level
  let level = $vsup * (floor($k/4) - 2*floor($k/8))
  alter vt2 dc = $&level
  let level = $vsup * (floor($k/2) - 2*floor($k/4))
  alter vt1 dc = $&level
  let level = $vsup * ($k - 2*floor($k/2))
  alter vt0 dc = $&level
  op
  if v(cmp) gt $vsup/2
    set code = $k
  end
  let next = $k + 1
  set k = "$&next"
end

* slow ramp at that code with the comparator off, so that the dac feeds the master; dc sweeps fell back
* to gmin stepping at every point
alter ven dc = 0
let level = $vsup * (floor($code/16) - 2*floor($code/32))
alter vt4 dc = $&level
let level = $vsup * (floor($code/8) - 2*floor($code/16))
alter vt3 dc = $&level
let level = $vsup * (floor($code/4) - 2*floor($code/8))
alter vt2 dc = $&level
let level = $vsup * (floor($code/2) - 2*floor($code/4))
alter vt1 dc = $&level
let level = $vsup * ($code - 2*floor($code/2))
alter vt0 dc = $&level
tran 2u 1020u 0 2u
let isrc = i(vsn)
let ip0 = -i(vp0)
let ip1 = -i(vp1)
let ip2 = -i(vp2)
let ip3 = -i(vp3)
wrdata piece.dat isrc ip0 ip1 ip2 ip3
let code = $code
print code
.endc
.end
