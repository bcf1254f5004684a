* the logic through d_cosim; the bench gives rst_n and arm, this file the system side

.include codes.inc

* system clock and reset; the trim codes ctl_s and ctl_f are written on the
* third clock edge, at 21 ns, so the bench must not raise arm before 22 ns.
* The clock passes 200 ohm and 10 fF, because ngspice stopped with a time
* step too small when the pulse source fed its bridge directly.
vsysclk sysclk_src 0 pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
rsysclk sysclk_src sysclk 200
cw_sysclk sysclk 0 10f
vsys_rst_n sys_rst_n 0 pwl(0 0 0.5n 0 0.6n {vddd})
vreg_write reg_write 0 pwl(0 0 15n 0 15.1n {vddd} 25n {vddd} 25.1n 0)
vreg_address reg_address 0 0
xdata_s data0 data1 data2 data3 code word={ctl_s}
xdata_f data4 data5 data6 data7 code word={ctl_f}

* d_cosim ties the first node of a list to the vector's msb
abridge_in [data7 data6 data5 data4 data3 data2 data1 data0 reg_address reg_address reg_write sys_rst_n sysclk
+ det_d cnf_d cnc_d arm rst_n]
+ [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_address1 d_address0 d_write d_sys_rst_n d_sysclk
+ d_detect d_cnf d_cnc d_arm d_rst_n] to_logic
acontroller [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_address1 d_address0 d_write
+ d_sys_rst_n d_sysclk d_detect d_cnf d_cnc d_arm d_rst_n]
+ [d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1 d_ctl_s0
+ d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] hestoa_cosim
abridge_out [d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1 d_ctl_s0
+ d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [ctl_f3_l ctl_f2_l ctl_f1_l ctl_f0_l ctl_s3_l ctl_s2_l ctl_s1_l ctl_s0_l
+ ovf done run_l dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

* run leaves the logic through a kit buffer
xrunbuf run_l 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
cw_run run 0 4f

.model to_logic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model hestoa_cosim d_cosim(simulation="$ROOT/build/cosim/hestoa_cosim.so" delay=10p)
