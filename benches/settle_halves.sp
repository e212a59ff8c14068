copixeltanh halves settling: input steps in both directions after calibration, from and to each half's quiescent current and across both handovers
.include ../cells/halves.spice
.include include/trim_logic.spice
.option method=gear

vdd vdd 0 {vdd}

* x = -2.5 through calibration and while the static lines settle, then from 350 us, 5 ns edges:
* +2.5, -1.0, -1.6, -1.0, +1.0, +1.6, +1.0, +2.5, -2.5, +1.0
* the steps wait 280 us after calibration because the pmos static line vsp settles from power-up with a
* time constant of tens of us at ss, -20 c: the static 3 ua source still read 0.12 ua low 30 us after calibration.
* a step that hands the input from one half to the other gets 64 us, the others 20 us: the half line that
* turns off decays about as 1/t, and the measurement wants twice the settling time after each step
iin 0 isn pwl(0 -5u 350u -5u 350.005u 5u 414u 5u 414.005u -2u 478u -2u 478.005u -3.2u 498u -3.2u 498.005u -2u
+ 518u -2u 518.005u 2u 582u 2u 582.005u 3.2u 602u 3.2u 602.005u 2u 622u 2u 622.005u 5u 642u 5u 642.005u -5u
+ 706u -5u 706.005u 2u)
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* two clocks under reset load code 16; reset released at 50.3 us; 20 clocks of 1 mhz
vrst rstd 0 pwl(0 0 50.3u 0 50.305u {vdd})
rrst rstd rst_n 1k
vclk clkd 0 pwl(0.0000u 0 2.0000u 0 2.0050u {vdd} 2.5000u {vdd} 2.5050u 0 3.0000u 0 3.0050u {vdd} 3.5000u {vdd}
+ 3.5050u 0 50.0000u 0 50.0050u {vdd} 50.5000u {vdd} 50.5050u 0 51.0000u 0 51.0050u {vdd} 51.5000u {vdd}
+ 51.5050u 0 52.0000u 0 52.0050u {vdd} 52.5000u {vdd} 52.5050u 0 53.0000u 0 53.0050u {vdd} 53.5000u {vdd}
+ 53.5050u 0 54.0000u 0 54.0050u {vdd} 54.5000u {vdd} 54.5050u 0 55.0000u 0 55.0050u {vdd} 55.5000u {vdd}
+ 55.5050u 0 56.0000u 0 56.0050u {vdd} 56.5000u {vdd} 56.5050u 0 57.0000u 0 57.0050u {vdd} 57.5000u {vdd}
+ 57.5050u 0 58.0000u 0 58.0050u {vdd} 58.5000u {vdd} 58.5050u 0 59.0000u 0 59.0050u {vdd} 59.5000u {vdd}
+ 59.5050u 0 60.0000u 0 60.0050u {vdd} 60.5000u {vdd} 60.5050u 0 61.0000u 0 61.0050u {vdd} 61.5000u {vdd}
+ 61.5050u 0 62.0000u 0 62.0050u {vdd} 62.5000u {vdd} 62.5050u 0 63.0000u 0 63.0050u {vdd} 63.5000u {vdd}
+ 63.5050u 0 64.0000u 0 64.0050u {vdd} 64.5000u {vdd} 64.5050u 0 65.0000u 0 65.0050u {vdd} 65.5000u {vdd}
+ 65.5050u 0 66.0000u 0 66.0050u {vdd} 66.5000u {vdd} 66.5050u 0 67.0000u 0 67.0050u {vdd} 67.5000u {vdd}
+ 67.5050u 0 68.0000u 0 68.0050u {vdd} 68.5000u {vdd} 68.5050u 0 69.0000u 0 69.0050u {vdd} 69.5000u {vdd}
+ 69.5050u 0)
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
save i(vsn) i(vmo) v(xdut.qp) v(xdut.qn) v(xdut.vsp) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
tran 1n 770u 0 20n
let isrc = i(vsn)
let iout = i(vmo)
let qhi = v(xdut.qp)
let qlo = v(xdut.qn)
let vsp = v(xdut.vsp)
wrdata settle.dat isrc iout qlo qhi vsp
meas tran b4 find v(trim4) at=90u
meas tran b3 find v(trim3) at=90u
meas tran b2 find v(trim2) at=90u
meas tran b1 find v(trim1) at=90u
meas tran b0 find v(trim0) at=90u
meas tran vsup find v(vdd) at=90u
let code = 16*(b4 gt vsup/2) + 8*(b3 gt vsup/2) + 4*(b2 gt vsup/2) + 2*(b1 gt vsup/2) + (b0 gt vsup/2)
print code
.endc
.end
