hestoa wakeup: conversions at increasing delays after IREF returns

.include converter.inc

.param vddd=1.8
* four cycles of IREF stopped for toff, IREF back, and one conversion of
* interval started delay after the return; then the reference conversion,
* whose long fine step gives Ts, Tf and Th for every rebuild
.param interval=150.3n reference=5.4n
.param toff=200n edge=2n window=430n
.param delay1=20n delay2=50n delay3=100n delay4=200n
.param stop1=80n
.param back1={stop1+toff} start1={back1+delay1}
.param stop2={start1+window} back2={stop2+toff} start2={back2+delay2}
.param stop3={start2+window} back3={stop3+toff} start3={back3+delay3}
.param stop4={start3+window} back4={stop4+toff} start4={back4+delay4}
.param start5={start4+window} tend={start5+380n}

* the system's reference stopped: a source beside the fixture's 10 uA takes
* it back off the pin while iref_off is high, with edges of 2 ns
viref_off iref_off 0 pwl(0 0
+ {stop1} 0 {stop1+edge} 1 {back1} 1 {back1+edge} 0
+ {stop2} 0 {stop2+edge} 1 {back2} 1 {back2+edge} 0
+ {stop3} 0 {stop3+edge} 1 {back3} 1 {back3+edge} 0
+ {stop4} 0 {stop4+edge} 1 {back4} 1 {back4+edge} 0)
giref_off iref vdda iref_off 0 10u

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
* arm held low while idle, raised 10 ns before each start
varm arm 0 pwl(0 0
+ {start1-10n} 0 {start1-9.9n} {vddd} {stop2-10n} {vddd} {stop2-9.9n} 0
+ {start2-10n} 0 {start2-9.9n} {vddd} {stop3-10n} {vddd} {stop3-9.9n} 0
+ {start3-10n} 0 {start3-9.9n} {vddd} {stop4-10n} {vddd} {stop4-9.9n} 0
+ {start4-10n} 0 {start4-9.9n} {vddd} {start5-14n} {vddd} {start5-13.9n} 0
+ {start5-10n} 0 {start5-9.9n} {vddd})
vstart start_src 0 pwl(0 0
+ {start1} 0 {start1+100p} {vdd} {start1+30n} {vdd} {start1+30.1n} 0
+ {start2} 0 {start2+100p} {vdd} {start2+30n} {vdd} {start2+30.1n} 0
+ {start3} 0 {start3+100p} {vdd} {start3+30n} {vdd} {start3+30.1n} 0
+ {start4} 0 {start4+100p} {vdd} {start4+30n} {vdd} {start4+30.1n} 0
+ {start5} 0 {start5+100p} {vdd} {start5+30n} {vdd} {start5+30.1n} 0)
vstop stop_src 0 pwl(0 0
+ {start1+interval} 0 {start1+interval+100p} {vdd} {start1+interval+30n} {vdd} {start1+interval+30.1n} 0
+ {start2+interval} 0 {start2+interval+100p} {vdd} {start2+interval+30n} {vdd} {start2+interval+30.1n} 0
+ {start3+interval} 0 {start3+interval+100p} {vdd} {start3+interval+30n} {vdd} {start3+interval+30.1n} 0
+ {start4+interval} 0 {start4+interval+100p} {vdd} {start4+interval+30n} {vdd} {start4+interval+30.1n} 0
+ {start5+reference} 0 {start5+reference+100p} {vdd} {start5+reference+30n} {vdd} {start5+reference+30.1n} 0)

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p {tend} 0 40p
.save v(iref_off) v(iref) v(xcore.vbn) v(xcore.vbp)

.control
set num_threads=1
set numdgt=12
run
wrdata conversions.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda_src) v(iref_off) v(iref) v(xcore.vbn) v(xcore.vbp)
.endc

.end
