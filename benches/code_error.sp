hestoa code_error: Ts and 2Ts at -0.1, 0 and +0.1 ns

.include converter.inc

.param vddd=1.8
.param ctl_s=13 ctl_f=2
* ts is set from a first run that times the slow dco from its first edge
.param ts=12n
.param interval1={ts-0.1n} interval2={ts} interval3={ts+0.1n}
.param interval4={2*ts-0.1n} interval5={2*ts} interval6={2*ts+0.1n}
* room for two slow periods and eighteen fine ones after each start
.param window={21*ts}
.param t1=10n
.param t2={t1+window}
.param t3={t2+window}
.param t4={t3+window}
.param t5={t4+window}
.param t6={t5+window}

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 4n 0 4.1n {vddd}
+ {t2-10n} {vddd} {t2-9.9n} 0 {t2-6n} 0 {t2-5.9n} {vddd}
+ {t3-10n} {vddd} {t3-9.9n} 0 {t3-6n} 0 {t3-5.9n} {vddd}
+ {t4-10n} {vddd} {t4-9.9n} 0 {t4-6n} 0 {t4-5.9n} {vddd}
+ {t5-10n} {vddd} {t5-9.9n} 0 {t5-6n} 0 {t5-5.9n} {vddd}
+ {t6-10n} {vddd} {t6-9.9n} 0 {t6-6n} 0 {t6-5.9n} {vddd})
vstart start_src 0 pwl(0 0
+ {t1} 0 {t1+100p} {vdd} {t1+30n} {vdd} {t1+30.1n} 0
+ {t2} 0 {t2+100p} {vdd} {t2+30n} {vdd} {t2+30.1n} 0
+ {t3} 0 {t3+100p} {vdd} {t3+30n} {vdd} {t3+30.1n} 0
+ {t4} 0 {t4+100p} {vdd} {t4+30n} {vdd} {t4+30.1n} 0
+ {t5} 0 {t5+100p} {vdd} {t5+30n} {vdd} {t5+30.1n} 0
+ {t6} 0 {t6+100p} {vdd} {t6+30n} {vdd} {t6+30.1n} 0)
vstop stop_src 0 pwl(0 0
+ {t1+interval1} 0 {t1+interval1+100p} {vdd} {t1+interval1+30n} {vdd} {t1+interval1+30.1n} 0
+ {t2+interval2} 0 {t2+interval2+100p} {vdd} {t2+interval2+30n} {vdd} {t2+interval2+30.1n} 0
+ {t3+interval3} 0 {t3+interval3+100p} {vdd} {t3+interval3+30n} {vdd} {t3+interval3+30.1n} 0
+ {t4+interval4} 0 {t4+interval4+100p} {vdd} {t4+interval4+30n} {vdd} {t4+interval4+30.1n} 0
+ {t5+interval5} 0 {t5+interval5+100p} {vdd} {t5+interval5+30n} {vdd} {t5+interval5+30.1n} 0
+ {t6+interval6} 0 {t6+interval6+100p} {vdd} {t6+interval6+30n} {vdd} {t6+interval6+30.1n} 0)

.save v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
set numdgt=12
* slow dco alone, timed from its first edge
tran 20p 85n
let mid = v(vdda)[0]/2
meas tran first when v(xcore.oscs)=mid rise=1
meas tran sixth when v(xcore.oscs)=mid rise=6
let ts_first = (sixth - first)/5
print ts_first
let tend = 10n + 7*21*ts_first
alterparam ts = $&ts_first
reset
tran 20p $&tend
wrdata conversions.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
