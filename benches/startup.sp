hestoa startup: enable to first edge of both dcos

.include ../circuits/align_detector.spice
.include ../circuits/hestoa_core.spice

.param vddd=1.8
.param ctl_s=13 ctl_f=2
.param tstart=5n tstop=25n

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* references
iref vdda iref 10u
vtune_src vtune_in 0 {vdd/2}
rtune_s vtune_in vtune_s 10k
rtune_f vtune_in vtune_f 10k

* trim codes, static
vctl_s0 ctl_s0 0 {vdd*(floor(ctl_s/1)-2*floor(ctl_s/2))}
vctl_s1 ctl_s1 0 {vdd*(floor(ctl_s/2)-2*floor(ctl_s/4))}
vctl_s2 ctl_s2 0 {vdd*(floor(ctl_s/4)-2*floor(ctl_s/8))}
vctl_s3 ctl_s3 0 {vdd*(floor(ctl_s/8)-2*floor(ctl_s/16))}
vctl_f0 ctl_f0 0 {vdd*(floor(ctl_f/1)-2*floor(ctl_f/2))}
vctl_f1 ctl_f1 0 {vdd*(floor(ctl_f/2)-2*floor(ctl_f/4))}
vctl_f2 ctl_f2 0 {vdd*(floor(ctl_f/4)-2*floor(ctl_f/8))}
vctl_f3 ctl_f3 0 {vdd*(floor(ctl_f/8)-2*floor(ctl_f/16))}

* start and stop, 100 ps edges through 200 ohm
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
rstart start_src start 200
vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+100p} {vdd})
rstop stop_src stop 200

* run from a kit buffer, as the controller drives it
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

xcore start stop run iref vtune_s vtune_f ctl_s0 ctl_s1 ctl_s2 ctl_s3
+ ctl_f0 ctl_f1 ctl_f2 ctl_f3 cnc cnf detect vdda 0 hestoa_core

* detector outputs into the controller's input cells
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2
ccnc cnc_d 0 2f
ccnf cnf_d 0 2f
cdet det_d 0 2f

.tran 20p 110n
.save v(vdda) v(xcore.ens) v(xcore.enf) v(xcore.oscs) v(xcore.oscf)

.control
run
let mid = v(vdda)[0]/2
meas tran ens when v(xcore.ens)=mid rise=1
meas tran enf when v(xcore.enf)=mid rise=1
meas tran s1 when v(xcore.oscs)=mid rise=1
meas tran s2 when v(xcore.oscs)=mid rise=2
meas tran s6 when v(xcore.oscs)=mid rise=6
meas tran sf1 when v(xcore.oscs)=mid fall=1
meas tran f1 when v(xcore.oscf)=mid rise=1
meas tran f2 when v(xcore.oscf)=mid rise=2
meas tran f6 when v(xcore.oscf)=mid rise=6
let slow_ns = (s1 - ens)*1e9
let fast_ns = (f1 - enf)*1e9
let first_edge_ns = max(slow_ns, fast_ns)
let mismatch_ps = (fast_ns - slow_ns)*1e3
let ts_first_ns = (s2 - s1)*1e9
let tf_first_ns = (f2 - f1)*1e9
let ts_settled_ns = (s6 - s2)*1e9/4
let tf_settled_ns = (f6 - f2)*1e9/4
let first_vs_settled_ps = max(abs(ts_first_ns - ts_settled_ns), abs(tf_first_ns - tf_settled_ns))*1e3
let tau_ps = (ts_first_ns - tf_first_ns)*1e3
let duty_pct = (sf1 - s1)/(s2 - s1)*100
print first_edge_ns slow_ns fast_ns mismatch_ps
print ts_first_ns tf_first_ns ts_settled_ns tf_settled_ns first_vs_settled_ps tau_ps duty_pct
.endc

.end
