* device subcircuits for the tests of design/dcmatch.py, reduced to the mismatch lines in the kit's form
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.5/w+0.5)}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {swx_vth*1.5+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ mulu0 = 1
.ends sky130_fd_pr__pfet_01v8
