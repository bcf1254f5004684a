* the logic through d_cosim, with the run buffer and the rings' codes; the
* including deck gives rst_n, arm, cnc_d, cnf_d, det_d and the register
* port (reg_write, reg_address0 to 3 and reg_data0 to 15)

* system clock and reset. The clock passes 200 ohm and 10 fF, because ngspice
* stopped with a time step too small when the pulse source fed its bridge
* directly.
vsysclk sysclk_src 0 pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
rsysclk sysclk_src sysclk 200
cw_sysclk sysclk 0 10f
vsys_rst_n sys_rst_n 0 pwl(0 0 0.5n 0 0.6n {vddd})

* d_cosim ties the first node of a list to the vector's msb
abridge_in [reg_data15 reg_data14 reg_data13 reg_data12 reg_data11 reg_data10 reg_data9 reg_data8 reg_data7
+ reg_data6 reg_data5 reg_data4 reg_data3 reg_data2 reg_data1 reg_data0 reg_address3 reg_address2 reg_address1
+ reg_address0 reg_write sys_rst_n sysclk det_d cnf_d cnc_d arm rst_n]
+ [d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4
+ d_data3 d_data2 d_data1 d_data0 d_address3 d_address2 d_address1 d_address0 d_write d_sys_rst_n d_sysclk
+ d_detect d_cnf d_cnc d_arm d_rst_n] to_logic
acontroller [d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5
+ d_data4 d_data3 d_data2 d_data1 d_data0 d_address3 d_address2 d_address1 d_address0 d_write d_sys_rst_n
+ d_sysclk d_detect d_cnf d_cnc d_arm d_rst_n]
+ [d_read15 d_read14 d_read13 d_read12 d_read11 d_read10 d_read9 d_read8 d_read7 d_read6 d_read5 d_read4
+ d_read3 d_read2 d_read1 d_read0 d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1 d_ctl_s0
+ d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] hestoa_cosim
abridge_out [d_read15 d_read14 d_read13 d_read12 d_read11 d_read10 d_read9 d_read8 d_read7 d_read6 d_read5
+ d_read4 d_read3 d_read2 d_read1 d_read0 d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1
+ d_ctl_s0 d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 ctl_f3_l ctl_f2_l ctl_f1_l ctl_f0_l
+ ctl_s3_l ctl_s2_l ctl_s1_l ctl_s0_l ovf done run_l dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0] to_analog

* run and the rings' codes leave the logic through kit buffers; the read data
* drives nothing but the record
xrunbuf run_l 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
cw_run run 0 4f
xctl_s0 ctl_s0_l 0 0 vddd vddd ctl_s0 sky130_fd_sc_hd__buf_2
xctl_s1 ctl_s1_l 0 0 vddd vddd ctl_s1 sky130_fd_sc_hd__buf_2
xctl_s2 ctl_s2_l 0 0 vddd vddd ctl_s2 sky130_fd_sc_hd__buf_2
xctl_s3 ctl_s3_l 0 0 vddd vddd ctl_s3 sky130_fd_sc_hd__buf_2
xctl_f0 ctl_f0_l 0 0 vddd vddd ctl_f0 sky130_fd_sc_hd__buf_2
xctl_f1 ctl_f1_l 0 0 vddd vddd ctl_f1 sky130_fd_sc_hd__buf_2
xctl_f2 ctl_f2_l 0 0 vddd vddd ctl_f2 sky130_fd_sc_hd__buf_2
xctl_f3 ctl_f3_l 0 0 vddd vddd ctl_f3 sky130_fd_sc_hd__buf_2

.model to_logic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model hestoa_cosim d_cosim(simulation="$ROOT/build/cosim/hestoa_cosim.so" delay=10p)
