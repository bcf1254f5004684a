hestoa range: a 300 ns conversion, full scale and analog power

.include converter.inc

.param vddd=1.8
.param ctl_s=13 ctl_f=2
.param t1=10n interval=300n
.param t2=700n reference=5.4n

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 4n 0 4.1n {vddd} {t2-10n} {vddd} {t2-9.9n} 0 {t2-6n} 0 {t2-5.9n} {vddd})
vstart start_src 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+30n} {vdd} {t1+30.1n} 0
+ {t2} 0 {t2+100p} {vdd} {t2+30n} {vdd} {t2+30.1n} 0)
vstop stop_src 0 pwl(0 0 {t1+interval} 0 {t1+interval+100p} {vdd} {t1+interval+30n} {vdd} {t1+interval+30.1n} 0
+ {t2+reference} 0 {t2+reference+100p} {vdd} {t2+reference+30n} {vdd} {t2+reference+30.1n} 0)

.tran 20p 1060n
.save v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) i(vdda_src)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
set numdgt=12
run
wrdata conversions.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda_src)
.endc

.end
