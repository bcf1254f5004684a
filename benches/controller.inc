* the logic's system side for the converter benches; the bench gives rst_n and arm

.include codes.inc

* the trim codes ctl_s and ctl_f are written on the third clock edge, at
* 21 ns, so the bench must not raise arm before 22 ns
vreg_write reg_write 0 pwl(0 0 15n 0 15.1n {vddd} 25n {vddd} 25.1n 0)
xdata_s reg_data0 reg_data1 reg_data2 reg_data3 code word={ctl_s}
xdata_f reg_data4 reg_data5 reg_data6 reg_data7 code word={ctl_f}

* upper data bits low, and the address of CTL
xdata_upper reg_data8 reg_data9 reg_data10 reg_data11 code word=0
xdata_top reg_data12 reg_data13 reg_data14 reg_data15 code word=0
xaddress reg_address0 reg_address1 reg_address2 reg_address3 code word=0

.include logic_port.inc
