* converter under test: the core fixture with the controller

.include core.inc

* controller; the bench gives rst_n and arm
* d_cosim ties the first node of a list to the vector's msb
abridge_in [det_d cnf_d cnc_d arm rst_n] [d_detect d_cnf d_cnc d_arm d_rst_n] to_logic
acontroller [d_detect d_cnf d_cnc d_arm d_rst_n]
+ [d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] hestoa_cosim
abridge_out [d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [ovf done run_l dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

* run leaves the logic through a kit buffer
xrunbuf run_l 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
cw_run run 0 4f

.model to_logic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model hestoa_cosim d_cosim(simulation="$ROOT/build/cosim/hestoa_cosim.so" delay=10p)

.save v(run) v(done) v(ovf)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
