* vth0 matching constants in the form of the kit's continuous/models_global.spice
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.0e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02 ;  Pmos LowVt VT
