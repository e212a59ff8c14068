copixeltanh master start-up: the trim mirror's output at code 16 and en high, from supply ramps of 1 us and 100 us

* the whole circuit as a user powers it, the search logic in reset: code 16, en high with the supply, no input,
* the reference on. The bias then carries trim_dac and trim_cmp (its replica, half-lsb stack and iref stacks) as
* copixeltanh wires them, where benches/startup.sp loads it with trim_dac and one raw unit only.
.include ../cells/copixeltanh.spice
.option method=gear
.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})

iin 0 iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* code 16 from tie cells; en is tied to the supply
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1
xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 vdd cmp copixeltanh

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
* with en high the trim mirror's whole output runs through the switch xmsc onto the comparator's sum node
save v(vdd) @m.xdut.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id]

* fast ramp
tran 5n 60u uic
let supply = v(vdd)
let imaster = @m.xdut.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_fast.txt supply imaster

* slow ramp
alterparam ramp=100u
reset
tran 20n 200u uic
let supply = v(vdd)
let imaster = @m.xdut.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_slow.txt supply imaster
.endc
.end
