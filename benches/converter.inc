* converter under test: the core fixture with the logic

.include core.inc
.include controller.inc

* the rings' trim codes leave the logic through kit buffers
xctl_s0 ctl_s0_l 0 0 vddd vddd ctl_s0 sky130_fd_sc_hd__buf_2
xctl_s1 ctl_s1_l 0 0 vddd vddd ctl_s1 sky130_fd_sc_hd__buf_2
xctl_s2 ctl_s2_l 0 0 vddd vddd ctl_s2 sky130_fd_sc_hd__buf_2
xctl_s3 ctl_s3_l 0 0 vddd vddd ctl_s3 sky130_fd_sc_hd__buf_2
xctl_f0 ctl_f0_l 0 0 vddd vddd ctl_f0 sky130_fd_sc_hd__buf_2
xctl_f1 ctl_f1_l 0 0 vddd vddd ctl_f1 sky130_fd_sc_hd__buf_2
xctl_f2 ctl_f2_l 0 0 vddd vddd ctl_f2 sky130_fd_sc_hd__buf_2
xctl_f3 ctl_f3_l 0 0 vddd vddd ctl_f3 sky130_fd_sc_hd__buf_2

.save v(run) v(done) v(ovf)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
