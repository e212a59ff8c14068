* device subcircuits in the form of the kit's continuous/models_fet.spice, cut down to the threshold lines;
* written for the tests of design/mismatch.py
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}
+ delvto = {swx_vth*(0.020*8/l+0.980)*(0.017*7/w+0.983)*(0.0007*56/(w*l)+0.9993)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)*(0.005*8/l+0.995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*(0.0230*8/l+0.9770)}
.ends
