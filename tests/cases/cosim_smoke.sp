hestoa logic smoke test through d_cosim

.param vdd=1.8

* system clock and reset, the trim word 0x37 (CTL_F 3, CTL_S 7) written to CTL
* at 21 ns, and 0x0e (W 3, period run) written to COUNT_MODE at 871 ns
vsysclk sysclk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rsysclk sysclk_src sysclk 200
csysclk sysclk 0 10f
vsys_rst_n sys_rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
vreg_write reg_write 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 865n 0 865.1n {vdd} 875n {vdd} 875.1n 0)
vlow low 0 0
vhigh high 0 {vdd}
vdata0 data0 0 pwl(0 {vdd} 860n {vdd} 860.1n 0)
vdata3 data3 0 pwl(0 0 860n 0 860.1n {vdd})
vdata4 data4 0 pwl(0 {vdd} 860n {vdd} 860.1n 0)
vdata5 data5 0 pwl(0 {vdd} 860n {vdd} 860.1n 0)

* address 0 (CTL), 4 (COUNT_MODE) from 860 ns, 6 (COUNT_LOW) from 1140 ns and
* 8 (COUNT_STATUS) from 1160 ns
vaddress1 address1 0 pwl(0 0 1140n 0 1140.1n {vdd} 1160n {vdd} 1160.1n 0)
vaddress2 address2 0 pwl(0 0 860n 0 860.1n {vdd} 1160n {vdd} 1160.1n 0)
vaddress3 address3 0 pwl(0 0 1160n 0 1160.1n {vdd})

* reset, arm and decision
vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 800n {vdd} 800.1n 0 810n 0 810.1n {vdd})
varm arm 0 pwl(0 0 30n 0 30.1n {vdd}
+ 180n {vdd} 180.1n 0 190n 0 190.1n {vdd}
+ 300n {vdd} 300.1n 0 310n 0 310.1n {vdd}
+ 740n {vdd} 740.1n 0 750n 0 750.1n {vdd}
+ 880n {vdd} 880.1n 0 885n 0 885.1n {vdd})
vdetect detect 0 pwl(0 0 80.3n 0 80.4n {vdd} 126.7n {vdd} 126.8n 0 240n 0 240.1n {vdd})

* coarse pulses, one source for each conversion
vcnc_first cnc cnc_second pulse(0 {vdd} 50n 100p 100p 6n 12n 3)
vcnc_second cnc_second cnc_coarse pulse(0 {vdd} 200n 100p 100p 6n 12n 2)
vcnc_coarse cnc_coarse cnc_abort pulse(0 {vdd} 320n 100p 100p 6n 12n 32)
vcnc_abort cnc_abort cnc_count pulse(0 {vdd} 760n 100p 100p 6n 12n 4)
vcnc_count cnc_count 0 pulse(0 {vdd} 900n 100p 100p 5n 10n 30)

* fine pulses
vcnf_first cnf cnf_second pulse(0 {vdd} 80n 100p 100p 5.8n 11.6n 5)
vcnf_second cnf_second 0 pulse(0 {vdd} 230n 100p 100p 5.8n 11.6n 2)

* logic
* d_cosim connects the first node of a list to the vector's msb, so the
* lists run from in_vec[27] and out_vec[39] down to bit 0.
ain [low low low low low low low low low low data5 data4 data3 high high data0
+ address3 address2 address1 low reg_write sys_rst_n sysclk detect cnf cnc arm rst_n]
+ [d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4
+ d_data3 d_data2 d_data1 d_data0 d_address3 d_address2 d_address1 d_address0 d_write
+ d_sys_rst_n d_sysclk d_detect d_cnf d_cnc d_arm d_rst_n] to_logic
alogic [d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4
+ d_data3 d_data2 d_data1 d_data0 d_address3 d_address2 d_address1 d_address0 d_write
+ d_sys_rst_n d_sysclk d_detect d_cnf d_cnc d_arm d_rst_n]
+ [d_read15 d_read14 d_read13 d_read12 d_read11 d_read10 d_read9 d_read8 d_read7 d_read6 d_read5 d_read4
+ d_read3 d_read2 d_read1 d_read0 d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1 d_ctl_s0
+ d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] hestoa_cosim
aout [d_read15 d_read14 d_read13 d_read12 d_read11 d_read10 d_read9 d_read8 d_read7 d_read6 d_read5 d_read4
+ d_read3 d_read2 d_read1 d_read0 d_ctl_f3 d_ctl_f2 d_ctl_f1 d_ctl_f0 d_ctl_s3 d_ctl_s2 d_ctl_s1 d_ctl_s0
+ d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ ctl_f3 ctl_f2 ctl_f1 ctl_f0 ctl_s3 ctl_s2 ctl_s1 ctl_s0
+ ovf done run dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

.model to_logic adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model hestoa_cosim d_cosim(simulation="$ROOT/build/cosim/hestoa_cosim.so" delay=10p)

* result fields and the rings' codes, bridge outputs are 0 or 1 V
bedge edge 0 v=v(dout12)
bnc nc 0 v=16*v(dout11)+8*v(dout10)+4*v(dout9)+2*v(dout8)+v(dout7)
bnf nf 0 v=64*v(dout6)+32*v(dout5)+16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0)
bctl_s ctl_s 0 v=8*v(ctl_s3)+4*v(ctl_s2)+2*v(ctl_s1)+v(ctl_s0)
bctl_f ctl_f 0 v=8*v(ctl_f3)+4*v(ctl_f2)+2*v(ctl_f1)+v(ctl_f0)
bread read 0 v=32768*v(rd15)+16384*v(rd14)+8192*v(rd13)+4096*v(rd12)+2048*v(rd11)+1024*v(rd10)+512*v(rd9)
+ +256*v(rd8)+128*v(rd7)+64*v(rd6)+32*v(rd5)+16*v(rd4)+8*v(rd3)+4*v(rd2)+2*v(rd1)+v(rd0)

* after the resets and the write
.meas tran reset_run find v(run) at=27n
.meas tran reset_done find v(done) at=27n
.meas tran reset_ovf find v(ovf) at=27n
.meas tran reset_ctl_s find v(ctl_s) at=27n
.meas tran reset_ctl_f find v(ctl_f) at=27n
.meas tran reset_read find v(read) at=27n

* first conversion, EDGE 0 NC 3 NF 4
.meas tran first_busy_run find v(run) at=125n
.meas tran first_run find v(run) at=175n
.meas tran first_done find v(done) at=175n
.meas tran first_ovf find v(ovf) at=175n
.meas tran first_edge find v(edge) at=175n
.meas tran first_nc find v(nc) at=175n
.meas tran first_nf find v(nf) at=175n

* re-armed by ARM alone: done falls and the word is held, then EDGE 1 NC 2 NF 1
.meas tran second_armed_run find v(run) at=225n
.meas tran second_armed_done find v(done) at=225n
.meas tran second_armed_nc find v(nc) at=225n
.meas tran second_run find v(run) at=290n
.meas tran second_done find v(done) at=290n
.meas tran second_ovf find v(ovf) at=290n
.meas tran second_edge find v(edge) at=290n
.meas tran second_nc find v(nc) at=290n
.meas tran second_nf find v(nf) at=290n

* 32 coarse pulses end with done and ovf
.meas tran coarse_busy_run find v(run) at=680n
.meas tran coarse_run find v(run) at=735n
.meas tran coarse_done find v(done) at=735n
.meas tran coarse_ovf find v(ovf) at=735n
.meas tran coarse_edge find v(edge) at=735n
.meas tran coarse_nc find v(nc) at=735n
.meas tran coarse_nf find v(nf) at=735n

* reset during a conversion ends with done and ovf, and the trim is kept
.meas tran abort_busy_run find v(run) at=798n
.meas tran abort_run find v(run) at=850n
.meas tran abort_done find v(done) at=850n
.meas tran abort_ovf find v(ovf) at=850n
.meas tran abort_nc find v(nc) at=850n
.meas tran abort_ctl_s find v(ctl_s) at=850n
.meas tran abort_ctl_f find v(ctl_f) at=850n

* a period run of 2^3 sysclk periods with the slow edges 10 ns apart counts 8,
* and the edges after run falls leave the count alone
.meas tran count_mode_read find v(read) at=878n
.meas tran count_busy_run find v(run) at=1000n
.meas tran count_run find v(run) at=1130n
.meas tran count_done find v(done) at=1130n
.meas tran count_ovf find v(ovf) at=1130n
.meas tran count_edge find v(edge) at=1130n
.meas tran count_nc find v(nc) at=1130n
.meas tran count_nf find v(nf) at=1130n
.meas tran count_low find v(read) at=1155n
.meas tran count_status find v(read) at=1175n

.control
set num_threads=1
.endc

.save edge nc nf run done ovf ctl_s ctl_f read
.tran 0.1n 1180n

.end
