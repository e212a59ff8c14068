.subckt trim_logic vdd vss clk rst_n cmp trim4 trim3 trim2 trim1 trim0 done en supply={vdd}

* input buffers and logic levels
* the buffers give the bench's clock and comparator a real gate load, and without them ngspice stopped on a too small timestep at a clock edge
xinclk clk vss vss vdd vdd bclk sky130_fd_sc_hd__buf_1
xinrst rst_n vss vss vdd vdd brst_n sky130_fd_sc_hd__buf_1
xincmp cmp vss vss vdd vdd bcmp sky130_fd_sc_hd__buf_1
abridge_in [bclk brst_n bcmp] [dclk drst_n dcmp] logic_in
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=100p fall_delay=100p

* verilated search
* Verilator starts every input at 0 and sees no falling edge on rst_n, so the reset takes effect on the first clock edge while rst_n is low
asearch [dclk drst_n dcmp] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone] search
.model search d_cosim simulation="$ROOT/build/cosim/trim_search_cosim.so" delay=300p

* logic levels to the cell inputs
abridge_out [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone] [a4 a3 a2 a1 a0 adone] logic_out
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} input_load=1f t_rise=200p t_fall=200p

* output buffers
xbuf4 a4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 a3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 a2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 a1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 a0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufdone adone vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xinven adone vss vss vdd vdd en sky130_fd_sc_hd__inv_2

.ends
