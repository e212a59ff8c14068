copixeltanh supply change: calibration at the corner supply, then ramps at 50 mv above it and 50 mv below it
.include ../cells/copixeltanh.spice
.include include/trim_logic.spice
.option method=gear

vdd vdd 0 pwl(0 {vdd} 80u {vdd} 81u {vdd+0.05} 4150u {vdd+0.05} 4152u {vdd-0.05})

iin 0 isn pwl(0 -5u 100u -5u 2100u 5u 4100u -5u 4200u -5u 6200u 5u 8200u -5u)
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

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh
xlogic vdd 0 clk rst_n cmp trim4 trim3 trim2 trim1 trim0 done en trim_logic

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
tran 1u 8210u 0 0.5u
let isrc = i(vsn)
let iout = i(vmo)
let qlo = v(xdut.ql)
let qmid = v(xdut.qm)
let qhi = v(xdut.qh)
let idd = -i(vdd)
wrdata supply.dat isrc iout qlo qmid qhi idd
.endc
.end
