hestoa controller smoke test through d_cosim

.param vdd=1.8

* reset, arm and decision
vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 2410n {vdd} 2410.1n 0)
varm arm 0 pwl(0 0 30n 0 30.1n {vdd}
+ 160n {vdd} 160.1n 0 170n 0 170.1n {vdd}
+ 250n {vdd} 250.1n 0 260n 0 260.1n {vdd}
+ 670n {vdd} 670.1n 0 680n 0 680.1n {vdd}
+ 750n {vdd} 750.1n 0 760n 0 760.1n {vdd}
+ 2310n {vdd} 2310.1n 0 2320n 0 2320.1n {vdd})
vdetect detect 0 pwl(0 0 80.3n 0 80.4n {vdd}
+ 126.7n {vdd} 126.8n 0 221.9n 0 222n {vdd}
+ 690.3n {vdd} 690.4n 0 725.1n 0 725.2n {vdd})

* coarse pulses, one source for each conversion
vcnc_first cnc cnc_second pulse(0 {vdd} 50n 100p 100p 6n 12n 3)
vcnc_second cnc_second cnc_coarse pulse(0 {vdd} 180n 100p 100p 6n 12n 2)
vcnc_coarse cnc_coarse cnc_fine pulse(0 {vdd} 270n 100p 100p 6n 12n 32)
vcnc_fine cnc_fine cnc_abort pulse(0 {vdd} 770n 100p 100p 6n 12n 1)
vcnc_abort cnc_abort 0 pulse(0 {vdd} 2330n 100p 100p 6n 12n 4)

* fine pulses
vcnf_first cnf cnf_second pulse(0 {vdd} 80n 100p 100p 5.8n 11.6n 5)
vcnf_second cnf_second cnf_third pulse(0 {vdd} 210n 100p 100p 5.8n 11.6n 2)
vcnf_third cnf_third cnf_fine pulse(0 {vdd} 690n 100p 100p 5.8n 11.6n 4)
vcnf_fine cnf_fine cnf_abort pulse(0 {vdd} 790n 100p 100p 5.8n 11.6n 130)
vcnf_abort cnf_abort 0 pulse(0 {vdd} 2380n 100p 100p 5.8n 11.6n 2)

* controller
* d_cosim connects the first node of a list to the vector's msb, so the
* lists run from in_vec[4] and out_vec[15] down to bit 0.
ain [detect cnf cnc arm rst_n] [d_detect d_cnf d_cnc d_arm d_rst_n] to_logic
acontroller [d_detect d_cnf d_cnc d_arm d_rst_n]
+ [d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] hestoa_cosim
aout [d_ovf d_done d_run d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [ovf done run dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

.model to_logic adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model hestoa_cosim d_cosim(simulation="$ROOT/build/cosim/hestoa_cosim.so" delay=10p)

* result fields, bridge outputs are 0 or 1 V
bedge edge 0 v=v(dout12)
bnc nc 0 v=16*v(dout11)+8*v(dout10)+4*v(dout9)+2*v(dout8)+v(dout7)
bnf nf 0 v=64*v(dout6)+32*v(dout5)+16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0)

* during reset
.meas tran reset_run find v(run) at=10n
.meas tran reset_done find v(done) at=10n
.meas tran reset_ovf find v(ovf) at=10n
.meas tran reset_edge find v(edge) at=10n
.meas tran reset_nc find v(nc) at=10n
.meas tran reset_nf find v(nf) at=10n

* armed after reset
.meas tran armed_run find v(run) at=40n
.meas tran armed_done find v(done) at=40n
.meas tran armed_ovf find v(ovf) at=40n

* first conversion, EDGE 0 NC 3 NF 4
.meas tran first_busy_run find v(run) at=125n
.meas tran first_run find v(run) at=150n
.meas tran first_done find v(done) at=150n
.meas tran first_ovf find v(ovf) at=150n
.meas tran first_edge find v(edge) at=150n
.meas tran first_nc find v(nc) at=150n
.meas tran first_nf find v(nf) at=150n
.meas tran first_held_done find v(done) at=165n

* re-armed by ARM alone, EDGE 1 NC 2 NF 1
.meas tran second_armed_run find v(run) at=175n
.meas tran second_armed_done find v(done) at=175n
.meas tran second_armed_nc find v(nc) at=175n
.meas tran second_run find v(run) at=245n
.meas tran second_done find v(done) at=245n
.meas tran second_ovf find v(ovf) at=245n
.meas tran second_edge find v(edge) at=245n
.meas tran second_nc find v(nc) at=245n
.meas tran second_nf find v(nf) at=245n

* 32 coarse pulses
.meas tran coarse_busy_run find v(run) at=636n
.meas tran coarse_run find v(run) at=660n
.meas tran coarse_done find v(done) at=660n
.meas tran coarse_ovf find v(ovf) at=660n
.meas tran coarse_edge find v(edge) at=660n
.meas tran coarse_nc find v(nc) at=660n
.meas tran coarse_nf find v(nf) at=660n

* after the overflow, EDGE 1 NC 0 NF 3
.meas tran third_armed_run find v(run) at=685n
.meas tran third_armed_ovf find v(ovf) at=685n
.meas tran third_armed_done find v(done) at=685n
.meas tran third_run find v(run) at=745n
.meas tran third_done find v(done) at=745n
.meas tran third_ovf find v(ovf) at=745n
.meas tran third_edge find v(edge) at=745n
.meas tran third_nc find v(nc) at=745n
.meas tran third_nf find v(nf) at=745n

* 127 fine edges after the first without a change
.meas tran fine_busy_run find v(run) at=2263n
.meas tran fine_run find v(run) at=2300n
.meas tran fine_done find v(done) at=2300n
.meas tran fine_ovf find v(ovf) at=2300n
.meas tran fine_edge find v(edge) at=2300n
.meas tran fine_nc find v(nc) at=2300n
.meas tran fine_nf find v(nf) at=2300n

* reset during a conversion
.meas tran abort_busy_run find v(run) at=2405n
.meas tran abort_run find v(run) at=2420n
.meas tran abort_done find v(done) at=2420n
.meas tran abort_ovf find v(ovf) at=2420n
.meas tran abort_edge find v(edge) at=2420n
.meas tran abort_nc find v(nc) at=2420n
.meas tran abort_nf find v(nf) at=2420n

.control
set num_threads=1
.endc

.save edge nc nf run done ovf
.tran 0.1n 2440n

.end
