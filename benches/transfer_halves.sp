copixeltanh halves transfer: ramp before calibration, calibration by the search logic, ramp after calibration
.include ../cells/halves.spice
.include include/trim_logic.spice
.option method=gear

vdd vdd 0 {vdd}

* input: -5 ua, ramp up and down at code 16 under reset, hold, ramp up and down after calibration
iin 0 isn pwl(0 -5u 20u -5u 2020u 5u 4020u -5u 4100u -5u 6100u 5u 8100u -5u)
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p

* reference current
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* two clocks under reset load code 16 for the ramp before calibration; reset released 50 us after that ramp;
* 20 clocks of 1 mhz, then the clock stops
vrst rstd 0 pwl(0 0 4050.3u 0 4050.305u {vdd})
rrst rstd rst_n 1k
vclk clkd 0 pwl(0 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0 4050u 0 4050.005u {vdd} 4050.5u {vdd} 4050.505u 0 4051u 0 4051.005u {vdd} 4051.5u {vdd}
+ 4051.505u 0 4052u 0 4052.005u {vdd} 4052.5u {vdd} 4052.505u 0 4053u 0 4053.005u {vdd} 4053.5u {vdd} 4053.505u
+ 0 4054u 0 4054.005u {vdd} 4054.5u {vdd} 4054.505u 0 4055u 0 4055.005u {vdd} 4055.5u {vdd} 4055.505u 0 4056u 0
+ 4056.005u {vdd} 4056.5u {vdd} 4056.505u 0 4057u 0 4057.005u {vdd} 4057.5u {vdd} 4057.505u 0 4058u 0 4058.005u
+ {vdd} 4058.5u {vdd} 4058.505u 0 4059u 0 4059.005u {vdd} 4059.5u {vdd} 4059.505u 0 4060u 0 4060.005u {vdd}
+ 4060.5u {vdd} 4060.505u 0 4061u 0 4061.005u {vdd} 4061.5u {vdd} 4061.505u 0 4062u 0 4062.005u {vdd} 4062.5u
+ {vdd} 4062.505u 0 4063u 0 4063.005u {vdd} 4063.5u {vdd} 4063.505u 0 4064u 0 4064.005u {vdd} 4064.5u {vdd}
+ 4064.505u 0 4065u 0 4065.005u {vdd} 4065.5u {vdd} 4065.505u 0 4066u 0 4066.005u {vdd} 4066.5u {vdd} 4066.505u
+ 0 4067u 0 4067.005u {vdd} 4067.5u {vdd} 4067.505u 0 4068u 0 4068.005u {vdd} 4068.5u {vdd} 4068.505u 0 4069u 0
+ 4069.005u {vdd} 4069.5u {vdd} 4069.505u 0)
rclk clkd clk 1k

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp halves
xlogic vdd 0 clk rst_n cmp trim4 trim3 trim2 trim1 trim0 done en trim_logic

* load: transmission gate into a diode-connected nfet with 0.5 pf of mim
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps of at most 0.5 us (0.00125 of x on this ramp) resolve the output inside a handover, which is narrower
* than 0.01 of x; steps of 0.2 us read the transfer bench's error within 0.018% of 2 ua of them at tt, ss and ff
tran 1u 8110u 0 0.5u
let isrc = i(vsn)
let iout = i(vmo)
let qlo = v(xdut.qn)
let qhi = v(xdut.qp)
let idd = -i(vdd)
wrdata transfer.dat isrc iout qlo qhi idd
meas tran b4 find v(trim4) at=4090u
meas tran b3 find v(trim3) at=4090u
meas tran b2 find v(trim2) at=4090u
meas tran b1 find v(trim1) at=4090u
meas tran b0 find v(trim0) at=4090u
meas tran vsup find v(vdd) at=4090u
let code = 16*(b4 gt vsup/2) + 8*(b3 gt vsup/2) + 4*(b2 gt vsup/2) + 2*(b1 gt vsup/2) + (b0 gt vsup/2)
print code
meas tran iref_pin_v find v(iref) at=4060u
meas tran done_v find v(done) at=4090u
.endc

.end
.control
let master_ua = 1e6 * @m.xdut.xdac.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
print master_ua
.endc
