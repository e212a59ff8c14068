copixeltanh calibration: the search logic on trim_cmp, then an exhaustive sweep of 32 codes on the same comparator
.include ../cells/copixeltanh.spice
.include include/trim_logic.spice
.option method=gear

vdd vdd 0 {vdd}

iin 0 isn -5u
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
vsw4 swd4 0 pwl(0.0000u 0 76.0000u 0 108.0000u 0 108.0050u {vdd})
vsw3 swd3 0 pwl(0.0000u 0 76.0000u 0 92.0000u 0 92.0050u {vdd} 108.0000u {vdd} 108.0050u 0 124.0000u 0
+ 124.0050u {vdd})
vsw2 swd2 0 pwl(0.0000u 0 76.0000u 0 84.0000u 0 84.0050u {vdd} 92.0000u {vdd} 92.0050u 0 100.0000u 0 100.0050u
+ {vdd} 108.0000u {vdd} 108.0050u 0 116.0000u 0 116.0050u {vdd} 124.0000u {vdd} 124.0050u 0 132.0000u 0
+ 132.0050u {vdd})
vsw1 swd1 0 pwl(0.0000u 0 76.0000u 0 80.0000u 0 80.0050u {vdd} 84.0000u {vdd} 84.0050u 0 88.0000u 0 88.0050u
+ {vdd} 92.0000u {vdd} 92.0050u 0 96.0000u 0 96.0050u {vdd} 100.0000u {vdd} 100.0050u 0 104.0000u 0 104.0050u
+ {vdd} 108.0000u {vdd} 108.0050u 0 112.0000u 0 112.0050u {vdd} 116.0000u {vdd} 116.0050u 0 120.0000u 0
+ 120.0050u {vdd} 124.0000u {vdd} 124.0050u 0 128.0000u 0 128.0050u {vdd} 132.0000u {vdd} 132.0050u 0 136.0000u
+ 0 136.0050u {vdd})
vsw0 swd0 0 pwl(0.0000u 0 76.0000u 0 78.0000u 0 78.0050u {vdd} 80.0000u {vdd} 80.0050u 0 82.0000u 0 82.0050u
+ {vdd} 84.0000u {vdd} 84.0050u 0 86.0000u 0 86.0050u {vdd} 88.0000u {vdd} 88.0050u 0 90.0000u 0 90.0050u {vdd}
+ 92.0000u {vdd} 92.0050u 0 94.0000u 0 94.0050u {vdd} 96.0000u {vdd} 96.0050u 0 98.0000u 0 98.0050u {vdd}
+ 100.0000u {vdd} 100.0050u 0 102.0000u 0 102.0050u {vdd} 104.0000u {vdd} 104.0050u 0 106.0000u 0 106.0050u
+ {vdd} 108.0000u {vdd} 108.0050u 0 110.0000u 0 110.0050u {vdd} 112.0000u {vdd} 112.0050u 0 114.0000u 0
+ 114.0050u {vdd} 116.0000u {vdd} 116.0050u 0 118.0000u 0 118.0050u {vdd} 120.0000u {vdd} 120.0050u 0 122.0000u
+ 0 122.0050u {vdd} 124.0000u {vdd} 124.0050u 0 126.0000u 0 126.0050u {vdd} 128.0000u {vdd} 128.0050u 0
+ 130.0000u 0 130.0050u {vdd} 132.0000u {vdd} 132.0050u 0 134.0000u 0 134.0050u {vdd} 136.0000u {vdd} 136.0050u
+ 0 138.0000u 0 138.0050u {vdd})
rclk clkd clk 1k

* the pins take the search's code, then from 75 us the sweep's: code k from 76 + 2 k us
vsel seld 0 pwl(0 0 75u 0 75.005u {vdd})
rsel seld sel 1k
rsw4 swd4 sw4 1k
rsw3 swd3 sw3 1k
rsw2 swd2 sw2 1k
rsw1 swd1 sw1 1k
rsw0 swd0 sw0 1k
xm4 lt4 sw4 sel 0 0 vdd vdd trim4 sky130_fd_sc_hd__mux2_1
xm3 lt3 sw3 sel 0 0 vdd vdd trim3 sky130_fd_sc_hd__mux2_1
xm2 lt2 sw2 sel 0 0 vdd vdd trim2 sky130_fd_sc_hd__mux2_1
xm1 lt1 sw1 sel 0 0 vdd vdd trim1 sky130_fd_sc_hd__mux2_1
xm0 lt0 sw0 sel 0 0 vdd vdd trim0 sky130_fd_sc_hd__mux2_1

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh
xlogic vdd 0 clk rst_n cmp lt4 lt3 lt2 lt1 lt0 done enl trim_logic

* the comparator stays enabled through the sweep
xen 0 0 vdd vdd en nc_en sky130_fd_sc_hd__conb_1
xenl enl 0 0 vdd vdd nc_enl sky130_fd_sc_hd__buf_1

* load
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 142u 0 20n
let clk = v(clk)
let rst_n = v(rst_n)
let done = v(done)
let cmp = v(cmp)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
wrdata calibration.dat clk rst_n done cmp trim4 trim3 trim2 trim1 trim0
meas tran iref_pin_v find v(iref) at=60u
.endc
.end
