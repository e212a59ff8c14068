copixeltanh headroom: vds - vdsat of the devices that run out first, worst of x = -2.5, -1.2, 0, +1.2, +2.5
.include ../cells/copixeltanh.spice
.param ibias=0

vdd vdd 0 {vdd}
iin 0 isn dc {ibias}
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* code 16, comparator disabled
xt4 0 0 vdd vdd trim4 nc4 sky130_fd_sc_hd__conb_1
xt3 0 0 vdd vdd nc3 trim3 sky130_fd_sc_hd__conb_1
xt2 0 0 vdd vdd nc2 trim2 sky130_fd_sc_hd__conb_1
xt1 0 0 vdd vdd nc1 trim1 sky130_fd_sc_hd__conb_1
xt0 0 0 vdd vdd nc0 trim0 sky130_fd_sc_hd__conb_1
xten 0 0 vdd vdd nce en sky130_fd_sc_hd__conb_1

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh

vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

PROBES
.control
set num_threads=1
let m4_0 = 10
let bcopy_0 = 10
let centring_0 = 10
let m4_1 = 10
let bcopy_1 = 10
let centring_1 = 10
let m4_2 = 10
let bcopy_2 = 10
let centring_2 = 10
let m4_3 = 10
let bcopy_3 = 10
let centring_3 = 10
let out_copy = 10
let out_cascode = 10
let in_source = 10
let in_cascode = 10
foreach bias -5u -2.4u 0 2.4u 5u
  alterparam ibias=$bias
  reset
  op
  let m4_0 = min(m4_0, @m.xdut.xp0.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp0.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bcopy_0 = min(bcopy_0, @m.xdut.xp0.xbc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp0.xbc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let centring_0 = min(centring_0, -@m.xdut.xp0.xce2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xp0.xce2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4_1 = min(m4_1, @m.xdut.xp1.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp1.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bcopy_1 = min(bcopy_1, @m.xdut.xp1.xbc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp1.xbc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let centring_1 = min(centring_1, -@m.xdut.xp1.xce2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xp1.xce2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4_2 = min(m4_2, @m.xdut.xp2.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp2.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bcopy_2 = min(bcopy_2, @m.xdut.xp2.xbc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp2.xbc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let centring_2 = min(centring_2, -@m.xdut.xp2.xce2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xp2.xce2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4_3 = min(m4_3, @m.xdut.xp3.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp3.xsq.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bcopy_3 = min(bcopy_3, @m.xdut.xp3.xbc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xp3.xbc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let centring_3 = min(centring_3, -@m.xdut.xp3.xce2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xp3.xce2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let out_copy = min(out_copy, -@m.xdut.xout.xo1.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xout.xo1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let out_cascode = min(out_cascode, -@m.xdut.xout.xo2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xout.xo2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let in_source = min(in_source, -@m.xdut.xin.xps2.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xdut.xin.xps2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let in_cascode = min(in_cascode, @m.xdut.xin.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xin.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
print m4_0
print bcopy_0
print centring_0
print m4_1
print bcopy_1
print centring_1
print m4_2
print bcopy_2
print centring_2
print m4_3
print bcopy_3
print centring_3
print out_copy
print out_cascode
print in_source
print in_cascode
let margin_min_v = min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(m4_0, bcopy_0), centring_0), m4_1), bcopy_1), centring_1), m4_2), bcopy_2), centring_2), m4_3), bcopy_3), centring_3), out_copy), out_cascode), in_source), in_cascode)
print margin_min_v
alterparam ibias=0
reset
op
let iraw_ua = 1e6*i(vraw)
let master_ua = 1e6*i(vmaster)
print iraw_ua master_ua
.endc
.end
