hestoa counts: a period run and a beat run through the register port

.include core.inc
.include logic_port.inc

.param vddd=1.8
* period run with a window of 2^5 sysclk periods, then a beat run of three
* beats with STOP 20.3 ns after START
.param window_bits=5 beats=3 interval=20.3n
.param period_mode={4*window_bits+2} beat_mode={4*window_bits+1}
.param t1=50n t2=595n

* register port: CTL, COUNT_MODE and BEATS written on the edges at 21, 31
* and 41 ns; the period run's counts read from 535 ns, COUNT_MODE set to the
* beat run at 571 ns, and the beat run's counts read at the end. The beat
* run lasts up to 2.0 us at ss_cold (Ts/tau about 40), and the idle rings
* after it cost little.
.param tread=2900n tend=2940n
vreg_write reg_write 0 pwl(0 0 15n 0 15.1n {vddd} 45n {vddd} 45.1n 0
+ 565n 0 565.1n {vddd} 575n {vddd} 575.1n 0)
xaddress reg_address0 reg_address1 reg_address2 reg_address3 address4 address5 address6 port_word
+ w1=0 w2=4 w3=5 w4=0 w5=6 w6=7 w7=8 w8=4 w9=0 w10=6 w11=7 w12=8 w13=0
xdata reg_data0 reg_data1 reg_data2 reg_data3 reg_data4 reg_data5 reg_data6 port_word
+ w1={16*ctl_f+ctl_s} w2={period_mode} w3={beats} w4=0 w5=0 w6=0 w7=0 w8={beat_mode} w9=0
+ w10=0 w11=0 w12=0 w13=0
vdata7 reg_data7 0 0
vdata8 reg_data8 0 0
vdata9 reg_data9 0 0
vdata10 reg_data10 0 0
vdata11 reg_data11 0 0
vdata12 reg_data12 0 0
vdata13 reg_data13 0 0
vdata14 reg_data14 0 0
vdata15 reg_data15 0 0

* a word on seven port bits, w1 from 15 ns and each later one at its own
* change time; a change falls between two sysclk edges
.subckt port_bit b k=0 w1=0 w2=0 w3=0 w4=0 w5=0 w6=0 w7=0 w8=0 w9=0 w10=0 w11=0 w12=0 w13=0
.func lv(w) {vddd*(floor(w/pow(2, k))-2*floor(w/pow(2, k+1)))}
vbit b 0 pwl(0 0 15n 0 15.1n {lv(w1)} 25n {lv(w1)} 25.1n {lv(w2)} 35n {lv(w2)} 35.1n {lv(w3)}
+ 45n {lv(w3)} 45.1n {lv(w4)} 535n {lv(w4)} 535.1n {lv(w5)} 545n {lv(w5)} 545.1n {lv(w6)}
+ 555n {lv(w6)} 555.1n {lv(w7)} 565n {lv(w7)} 565.1n {lv(w8)} 575n {lv(w8)} 575.1n {lv(w9)}
+ {tread} {lv(w9)} {tread+0.1n} {lv(w10)} {tread+10n} {lv(w10)} {tread+10.1n} {lv(w11)}
+ {tread+20n} {lv(w11)} {tread+20.1n} {lv(w12)} {tread+30n} {lv(w12)} {tread+30.1n} {lv(w13)})
.ends

.subckt port_word b0 b1 b2 b3 b4 b5 b6 w1=0 w2=0 w3=0 w4=0 w5=0 w6=0 w7=0 w8=0 w9=0 w10=0 w11=0 w12=0 w13=0
xbit0 b0 port_bit k=0 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit1 b1 port_bit k=1 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit2 b2 port_bit k=2 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit3 b3 port_bit k=3 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit4 b4 port_bit k=4 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit5 b5 port_bit k=5 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
xbit6 b6 port_bit k=6 w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8} w9={w9} w10={w10} w11={w11} w12={w12} w13={w13}
.ends

* the period run starts at 44 ns; ARM falls after its counts are read and
* re-arms for the beat run
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 44n 0 44.1n {vddd} 580n {vddd} 580.1n 0 585n 0 585.1n {vddd})
vstart start_src 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+30n} {vdd} {t1+30.1n} 0
+ {t2} 0 {t2+100p} {vdd} {t2+30n} {vdd} {t2+30.1n} 0)
vstop stop_src 0 pwl(0 0 {t2+interval} 0 {t2+interval+100p} {vdd} {t2+interval+30n} {vdd} {t2+interval+30.1n} 0)

.tran 20p {tend} 0 40p

.save v(run) v(done) v(ovf) v(reg_address0) v(reg_address1) v(reg_address2) v(reg_address3)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)

.control
set num_threads=1
set numdgt=12
run
wrdata counts.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf)
+ v(reg_address0) v(reg_address1) v(reg_address2) v(reg_address3)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)
.endc

.end
