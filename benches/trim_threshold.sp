copixeltanh trim threshold: the currents that the trim comparator weighs, at the code of its own search
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/trim_cmp.spice

vdd vdd 0 {vdd}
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

.control
set num_threads=1

* the search keeps the highest code at which the comparator still asks for more current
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
    let compared = @m.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id]
    let quarter = @m.xcmp.xmqc.msky130_fd_pr__nfet_01v8_lvt[id]
    let half = @m.xcmp.xmhs.msky130_fd_pr__nfet_01v8_lvt[id]
    let reference = @m.xcmp.xmrc.msky130_fd_pr__nfet_01v8_lvt[id]
    set compared_at = "$&compared"
    set quarter_at = "$&quarter"
    set half_at = "$&half"
    set reference_at = "$&reference"
    alter ven dc = 0
    op
    let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
    set master_at = "$&master"
    alter ven dc = $vsup
  end

  * the master at both ends of the range, for the mean step
  if $k eq 31
    alter ven dc = 0
    op
    let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
    set master_last = "$&master"
    alter ven dc = $vsup
  end
  if $k eq 0
    alter ven dc = 0
    op
    let master = @m.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
    set master_first = "$&master"
    alter ven dc = $vsup
  end
  let next = $k + 1
  set k = "$&next"
end

* where the search turns, in master terms, against iref / 4 at the pin plus half a step
let code = $code
let lsb = ($master_last - $master_first) / 31
let master_ua = 1e6 * $master_at
let quarter_pct = 100 * ($quarter_at / ($reference_at / 4) - 1)
let half_lsb = $half_at / lsb
let level_pct = 100 * ($master_at / $compared_at - 1)
let threshold_pct = 100 * (($quarter_at + $half_at - lsb / 2 + $master_at - $compared_at) / ($reference_at / 4) - 1)
let pin_loss_pct = 100 * (1 - $reference_at / 4e-6)
print code master_ua quarter_pct half_lsb level_pct threshold_pct pin_loss_pct
.endc
.end
