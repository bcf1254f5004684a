* alignment detector driven like the dco pair, with the controller

.include ../circuits/align_detector.spice

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* oscillator outputs through a copy of the dco output buffer; the bench gives drive_s and drive_f
xdrive_sp oscs drive_s vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_sn oscs drive_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrive_fp oscf drive_f vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_fn oscf drive_f 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* estimated wire on each dco output, as inside the dco cell
cw_oscs oscs 0 4f
cw_oscf oscf 0 4f

xdetector oscs oscf run cnc cnf detect vdda 0 align_detector

* detector outputs into the controller's input cells
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2
cw_cnc cnc_d 0 2f
cw_cnf cnf_d 0 2f
cw_det det_d 0 2f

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
