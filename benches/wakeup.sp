hestoa wakeup: conversions at growing delays after IREF returns from idle

.include converter.inc

.param vddd=1.8
* IREF is off from the operating point on, which is where the bias lines
* come to rest after a long idle, and returns once; two conversions of
* interval follow at delay1 and delay2 after the return, then the reference
* conversion, whose long fine step gives Ts, Tf and Th for every rebuild
.param interval=150.3n reference=5.4n
.param back=40n edge=2n window=600n
.param delay1=200n delay2={delay1+window}
.param start1={back+delay1} start2={back+delay2} start3={start2+window}
.param tend={start3+reference+450n}

* the system's reference stopped: a source beside the fixture's 10 uA takes
* it back off the pin while iref_off is high
viref_off iref_off 0 pwl(0 1 {back} 1 {back+edge} 0)
giref_off iref vdda iref_off 0 10u

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
* arm raised 10 ns before each start and dropped 30 ns before the next, so
* the rings are stopped with arm low before the reference conversion
varm arm 0 pwl(0 0
+ {start1-10n} 0 {start1-9.9n} {vddd} {start2-30n} {vddd} {start2-29.9n} 0
+ {start2-10n} 0 {start2-9.9n} {vddd} {start3-30n} {vddd} {start3-29.9n} 0
+ {start3-10n} 0 {start3-9.9n} {vddd})
vstart start_src 0 pwl(0 0
+ {start1} 0 {start1+100p} {vdd} {start1+30n} {vdd} {start1+30.1n} 0
+ {start2} 0 {start2+100p} {vdd} {start2+30n} {vdd} {start2+30.1n} 0
+ {start3} 0 {start3+100p} {vdd} {start3+30n} {vdd} {start3+30.1n} 0)
vstop stop_src 0 pwl(0 0
+ {start1+interval} 0 {start1+interval+100p} {vdd} {start1+interval+30n} {vdd} {start1+interval+30.1n} 0
+ {start2+interval} 0 {start2+interval+100p} {vdd} {start2+interval+30n} {vdd} {start2+interval+30.1n} 0
+ {start3+reference} 0 {start3+reference+100p} {vdd} {start3+reference+30n} {vdd} {start3+reference+30.1n} 0)

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p {tend} 0 40p
.save v(iref_off) v(iref) v(xcore.vbn) v(xcore.vbp) v(arm)

.control
set num_threads=1
set numdgt=12
run
wrdata conversions.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda_src) v(iref_off) v(iref) v(xcore.vbn) v(xcore.vbp) v(arm)
.endc

.end
