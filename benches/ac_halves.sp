copixeltanh halves small-signal bandwidth at x = 0
.include ../cells/halves.spice

vdd vdd 0 {vdd}
iin 0 isn dc 0 ac 1
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* code 16 and the comparator disabled, as after calibration
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1
xten 0 0 vdd vdd nce en sky130_fd_sc_hd__conb_1

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp halves

vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.control
set num_threads=1
ac dec 40 1k 1g
let gain = mag(i(vmo))
meas ac g0 find gain at=1k
let g3 = g0/sqrt(2)
meas ac f3 when gain=g3 fall=1
let bw_mhz = f3/1e6
print bw_mhz
.endc
.end
