hestoa sequence: four back-to-back conversions re-armed by ARM alone

.include converter.inc

.param vddd=1.8
.param interval1=7.1n interval2=99.9n interval3=188.8n interval4=290.4n reference=5.4n
* each conversion gets its interval plus room for sixteen fine periods
.param t1=30n
.param t2={t1+interval1+240n}
.param t3={t2+interval2+240n}
.param t4={t3+interval3+240n}
.param t5={t4+interval4+240n}
.param tend={t5+reference+240n}

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 24n 0 24.1n {vddd}
+ {t2-10n} {vddd} {t2-9.9n} 0 {t2-6n} 0 {t2-5.9n} {vddd}
+ {t3-10n} {vddd} {t3-9.9n} 0 {t3-6n} 0 {t3-5.9n} {vddd}
+ {t4-10n} {vddd} {t4-9.9n} 0 {t4-6n} 0 {t4-5.9n} {vddd}
+ {t5-10n} {vddd} {t5-9.9n} 0 {t5-6n} 0 {t5-5.9n} {vddd})
vstart start_src 0 pwl(0 0
+ {t1} 0 {t1+100p} {vdd} {t1+30n} {vdd} {t1+30.1n} 0
+ {t2} 0 {t2+100p} {vdd} {t2+30n} {vdd} {t2+30.1n} 0
+ {t3} 0 {t3+100p} {vdd} {t3+30n} {vdd} {t3+30.1n} 0
+ {t4} 0 {t4+100p} {vdd} {t4+30n} {vdd} {t4+30.1n} 0
+ {t5} 0 {t5+100p} {vdd} {t5+30n} {vdd} {t5+30.1n} 0)
vstop stop_src 0 pwl(0 0
+ {t1+interval1} 0 {t1+interval1+100p} {vdd} {t1+interval1+30n} {vdd} {t1+interval1+30.1n} 0
+ {t2+interval2} 0 {t2+interval2+100p} {vdd} {t2+interval2+30n} {vdd} {t2+interval2+30.1n} 0
+ {t3+interval3} 0 {t3+interval3+100p} {vdd} {t3+interval3+30n} {vdd} {t3+interval3+30.1n} 0
+ {t4+interval4} 0 {t4+interval4+100p} {vdd} {t4+interval4+30n} {vdd} {t4+interval4+30.1n} 0
+ {t5+reference} 0 {t5+reference+100p} {vdd} {t5+reference+30n} {vdd} {t5+reference+30.1n} 0)

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p {tend} 0 40p

.include record.inc

.end
