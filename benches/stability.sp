copixeltanh stability of the gate-line follower loops of the input and output mirrors at x = -2.5 and +2.5, by double injection
* the blocks of the top are placed here, as in the copixeltanh cell, so that each follower output (NAME_drive)
* and the gate line it drives (NAME) are two nets with the probe sources of that loop between them. a loop is
* added by splitting its nets in the block line, adding its two probe sources and its name to the loop list.
.param ibias=-5u

vdd vdd 0 {vdd}
iin 0 isn dc {ibias}
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* trim code on pins; the control section finds it by an exhaustive sweep on the trim comparator, as the
* calibration would, then disables the comparator
.param b4=1 b3=0 b2=0 b1=0 b0=0 enable=1
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
ven en 0 {enable*vdd}

* bias and trim
xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp trim_dac
xcmp vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp trim_cmp

* input distribution, its follower loop broken at gin
xin vdd 0 vbn vcn vbp vcp iin gin_drive gin gic clo cmid chi input_mirror

* pieces
xp0 vdd 0 vbn vcn vbp vcp gin gic p0 piece_outer_neg
xp1 vdd 0 vbn vcn vbp vcp gin gic p1 piece_inner_neg
xp2 vdd 0 vbn vcn vbp vcp gin gic p2 piece_inner_pos
xp3 vdd 0 vbn vcn vbp vcp gin gic p3 piece_outer_pos

* segment controller
xcl vdd 0 vbn vcn vbp clo ql qlb base segment_cmp
xcm vdd 0 vbn vcn vbp cmid qm qmb base_mid segment_cmp
xch vdd 0 vbn vcn vbp chi qh qhb base segment_cmp

* steering and output
xst vdd 0 vbp ql qlb qm qmb qh qhb p0 p1 p2 p3 sum dump base base_mid steer
xout vdd 0 vbn sum dump gp_drive gp gd_drive gd iout output_mirror

* probes: a voltage in series and a current into the gate line, both silent until a run turns one on
vb_gin gin gin_drive dc 0 ac 0
ib_gin 0 gin dc 0 ac 0
vb_gp gp gp_drive dc 0 ac 0
ib_gp 0 gp dc 0 ac 0
vb_gd gd gd_drive dc 0 ac 0
ib_gd 0 gd dc 0 ac 0

* output into a transmission gate and diode, as the next stage would take it
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcload ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1

* the highest code at which the comparator still asks for more current; ngspice starts a new plot at every
* op, so the search keeps its state in variables
set code = 0
set k = 0
repeat 32
  let bit = floor($k/16) - 2*floor($k/32)
  alterparam b4 = $&bit
  let bit = floor($k/8) - 2*floor($k/16)
  alterparam b3 = $&bit
  let bit = floor($k/4) - 2*floor($k/8)
  alterparam b2 = $&bit
  let bit = floor($k/2) - 2*floor($k/4)
  alterparam b1 = $&bit
  let bit = $k - 2*floor($k/2)
  alterparam b0 = $&bit
  reset
  op
  if v(cmp) gt v(vdd)/2
    set code = $k
  end
  let next = $k + 1
  set k = "$&next"
end
let bit = floor($code/16) - 2*floor($code/32)
alterparam b4 = $&bit
let bit = floor($code/8) - 2*floor($code/16)
alterparam b3 = $&bit
let bit = floor($code/4) - 2*floor($code/8)
alterparam b2 = $&bit
let bit = floor($code/2) - 2*floor($code/4)
alterparam b1 = $&bit
let bit = $code - 2*floor($code/2)
alterparam b0 = $&bit
alterparam enable = 0
setplot const
let worst = 1000
let worst_fc = 0
set side = low
foreach bias -5u 5u
  alterparam ibias=$bias
  reset
  foreach loop gin gp gd

    * voltage injection: tv = -v(drive) / v(line)
    alter @vb_{$loop}[acmag] = 1
    alter @ib_{$loop}[acmag] = 0
    ac dec 40 1 10g
    let tv = -v({$loop}_drive) / v({$loop})
    set voltage_plot = $curplot

    * current injection: ti = -i(drive side) / i(line side), with 1 a injected
    alter @vb_{$loop}[acmag] = 0
    alter @ib_{$loop}[acmag] = 1
    ac dec 40 1 10g
    let ti = i(vb_{$loop}) / (1 - i(vb_{$loop}))
    alter @ib_{$loop}[acmag] = 0

    * loop gain, its crossover and margin
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let gain = mag(loop_gain)
    let phase = 180 / pi * cph(loop_gain)
    meas ac t0_{$loop}_{$side} find gain at=1
    meas ac p0_{$loop}_{$side} find phase at=1
    meas ac fc_{$loop}_{$side} when gain=1 fall=1
    meas ac pc_{$loop}_{$side} find phase at=fc_{$loop}_{$side}
    let t0_db = 20 * log10(t0_{$loop}_{$side})
    let pm = 180 + pc_{$loop}_{$side}
    let fc_mhz = fc_{$loop}_{$side} / 1e6
    let p0 = p0_{$loop}_{$side}
    echo "{$loop} at the $side x: loop gain $&t0_db db at 1 hz, phase $&p0 degrees"

    * a loop whose gain is not a positive real at low frequency is not negative feedback
    if abs(p0) gt 30
      echo "stability: the {$loop} loop starts at $&p0 degrees, not near 0"
      let pm = -1000
    end
    let pm_{$loop}_{$side}_x = pm
    let fc_{$loop}_{$side}_x_mhz = fc_mhz
    print pm_{$loop}_{$side}_x fc_{$loop}_{$side}_x_mhz
    if pm lt worst
      let worst = pm
      let worst_fc = fc_mhz
    end
  end
  set side = high
end
let phase_margin_deg = worst
let code = $code
print code
let crossover_mhz = worst_fc
print phase_margin_deg crossover_mhz
.endc
.end
