copixeltanh trim step: the dac current that the trim comparator reads, after each code change
.include ../cells/copixeltanh.spice
.option method=gear

vdd vdd 0 {vdd}
iin 0 isn 0
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p
ven en 0 {vdd}

* codes 16, 0, 31, 15, 16 from 20 us, 10 us each: the largest steps both ways, the middle step and one lsb
vb4 bd4 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u 0 50u 0 50.005u {vdd})
vb3 bd3 0 pwl(0 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u {vdd} 50u {vdd} 50.005u 0)
vb2 bd2 0 pwl(0 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u {vdd} 50u {vdd} 50.005u 0)
vb1 bd1 0 pwl(0 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u {vdd} 50u {vdd} 50.005u 0)
vb0 bd0 0 pwl(0 0 30u 0 30.005u {vdd} 40u {vdd} 40.005u {vdd} 50u {vdd} 50.005u 0)
rb4 bd4 trim4 1k
rb3 bd3 trim3 1k
rb2 bd2 trim2 1k
rb1 bd1 trim1 1k
rb0 bd0 trim0 1k

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp copixeltanh

* load
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
save @m.xdut.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.dac) v(xdut.xcmp.sum) v(cmp)
tran 5n 60u 0 5n
let idac = abs(@m.xdut.xcmp.xmsc.msky130_fd_pr__pfet_01v8_lvt[id])

* settled within 1 na (0.1% of the master) of the value at the end of each 10 us window
let tolerance = 1n
let worst = 0
let missing = 0
foreach edge 20 30 40 50
  let start = $edge * 1e-6
  let stop = start + 9.9e-6
  meas tran final find idac at=$&stop
  let error = abs(idac - final) - tolerance
  let last = -1
  meas tran last when error=0 fall=last from=$&start to=$&stop
  if last le 0
    let missing = missing + 1
  end
  let settle_ns = 1e9 * (last - start)
  print settle_ns
  if settle_ns gt worst
    let worst = settle_ns
  end
end
let settle_ns_max = worst
meas tran dac_v find v(xdut.dac) at=59u
meas tran sum_v find v(xdut.xcmp.sum) at=59u
print settle_ns_max dac_v sum_v missing
.endc
.end
