.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.o-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 0 ;  Pmos LowVt VT
