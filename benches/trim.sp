copixeltanh trim: master current at every code, the trip point of the trim comparator, and the output mirror's gain
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/trim_cmp.spice
.include ../cells/output_mirror.spice

vdd vdd 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven en 0 {vdd}
iref 0 iref 4u
* a slow ramp of 2 ua up and down on the reference, after the codes, for the trip point
iramp 0 iref pwl(0 0 20u 0 220u 2u 420u 0)
rref iref 0 100meg

xbias vdd 0 vbp_raw vcp_raw bias
xdac vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp trim_dac
xcmp vdd 0 vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp trim_cmp

* output mirror with the summing and dump nodes sunk as the steering tree sinks them, into the transfer
* bench's load
isum sum 0 3u
idump dump 0 9u
xout vdd 0 vbn sum dump gp gp gd gd iout output_mirror
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* ngspice starts a new plot at every op, so each result goes to the file at once
op
set vsup = "$&v(vdd)"
echo "trim_code master asks_more" > trim.dat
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
  let asks_more = v(cmp) gt $vsup/2
  set asks = "$&asks_more"

  * the master is read with the comparator off, when the dac itself feeds it
  alter ven dc = 0
  op
  let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
  alter ven dc = $vsup
  echo "$k $&master $asks" >> trim.dat
  if $k eq 0
    set master_first = "$&master"
  end
  if $k eq 16
    set master_mid = "$&master"
  end
  if $k eq 31
    set master_last = "$&master"
  end
  if $asks eq 1
    set code = $k
    set master_code = "$&master"
  end
  let next = $k + 1
  set k = "$&next"
end
let code = $code
let master_ua = 1e6 * $master_code
let lsb_pct = 100 * ($master_last - $master_first) / 31 / $master_mid
print code master_ua lsb_pct

* at that code, the trip point of the comparator as iref over the master, from a ramp up and down that
* cancels its delay, and the output mirror's slope over the piece range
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
alter ven dc = 0
alter iref dc = 3u
alter isum dc = 1u
op
let value = i(vmo)
set low = "$&value"
alter isum dc = 5u
op
let value = i(vmo)
set high = "$&value"
alter isum dc = 3u
op
let value = i(vmo)
set middle = "$&value"
let mirror_gain = ($high - $low) / 4e-6
let mirror_offset_na = 1e9 * ($middle - mirror_gain * 3e-6)
print mirror_gain mirror_offset_na

alter ven dc = $vsup
tran 1u 420u 0 1u
let up = -1
let down = -1
let half = $vsup / 2
meas tran up when v(cmp)=half cross=1 td=20u
meas tran down when v(cmp)=half cross=2 td=20u
let trip_up = 3e-6 + 2e-6 * (up - 20e-6) / 200e-6
let trip_down = 5e-6 - 2e-6 * (down - 220e-6) / 200e-6
let cmp_ratio = (trip_up + trip_down) / 2 / $master_code
let cmp_lag_pct = 100 * (trip_down - trip_up) / (trip_up + trip_down)
print cmp_ratio cmp_lag_pct
let missing_measurements = (up le 0) + (down le 0)
print missing_measurements
.endc
.end
