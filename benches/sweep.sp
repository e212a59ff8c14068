copixeltanh sweep: the whole circuit at the code of an exhaustive search on the trim comparator, a slow ramp up and down
.include ../cells/copixeltanh.spice
.option method=gear

vdd vdd 0 {vdd}
iin 0 isn pwl(0 -5u 20u -5u 1020u 5u 2020u -5u)
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* trim code on pins
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven en 0 {vdd}

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh

* load of the transfer bench
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
  end
  let next = $k + 1
  set k = "$&next"
end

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

* the ramp runs with the comparator off, as after calibration, so that the dac itself feeds the master
alter ven dc = 0
* steps of at most 0.2 us (0.001 of x on this ramp, twice as fast as the transfer bench's) resolve the output inside
* a handover, which is narrower than 0.01 of x
tran 1u 2020u 0 0.2u
let isrc = i(vsn)
let iout = i(vmo)
wrdata sweep.dat isrc iout
let code = $code
print code
.endc
.end
