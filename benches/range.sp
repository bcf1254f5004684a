hestoa range: a 300 ns conversion, full scale and analog power

.include converter.inc

.param vddd=1.8
.param t1=30n interval=300n
.param t2=720n reference=5.4n

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 24n 0 24.1n {vddd} {t2-10n} {vddd} {t2-9.9n} 0 {t2-6n} 0 {t2-5.9n} {vddd})
vstart start_src 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+30n} {vdd} {t1+30.1n} 0
+ {t2} 0 {t2+100p} {vdd} {t2+30n} {vdd} {t2+30.1n} 0)
vstop stop_src 0 pwl(0 0 {t1+interval} 0 {t1+interval+100p} {vdd} {t1+interval+30n} {vdd} {t1+interval+30.1n} 0
+ {t2+reference} 0 {t2+reference+100p} {vdd} {t2+reference+30n} {vdd} {t2+reference+30.1n} 0)

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p 1080n 0 40p

.include record.inc

.end
