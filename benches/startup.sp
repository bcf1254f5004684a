hestoa startup: enable to first edge of both dcos

.include core.inc
.include static_codes.inc

.param vddd=1.8
.param tstart=5n tstop=25n

* start and stop, 100 ps edges
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+100p} {vdd})

* run from a kit buffer, as the controller drives it
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* steps up to 40 ps keep each period within 1.3 ps of a 5 ps run at half the
* time of a 20 ps limit
.tran 20p 110n 0 40p
.save v(xcore.ens) v(xcore.enf)

.control
run
let mid = v(vdda)[0]/2
meas tran ens when v(xcore.ens)=mid rise=1
meas tran enf when v(xcore.enf)=mid rise=1
meas tran s1 when v(xcore.oscs)=mid rise=1
meas tran s2 when v(xcore.oscs)=mid rise=2
meas tran s3 when v(xcore.oscs)=mid rise=3
meas tran s4 when v(xcore.oscs)=mid rise=4
meas tran s5 when v(xcore.oscs)=mid rise=5
meas tran s7 when v(xcore.oscs)=mid rise=7
meas tran sf1 when v(xcore.oscs)=mid fall=1
meas tran f1 when v(xcore.oscf)=mid rise=1
meas tran f2 when v(xcore.oscf)=mid rise=2
meas tran f6 when v(xcore.oscf)=mid rise=6
let slow_ns = (s1 - ens)*1e9
let fast_ns = (f1 - enf)*1e9
let first_edge_ns = max(slow_ns, fast_ns)
let mismatch_ps = (fast_ns - slow_ns)*1e3

* slow period across enf, where the fast ring's gate charge pulls the shared
* bias lines; the slow ring settles from s5 on
let rises = vector(4)
let rises[0] = s1
let rises[1] = s2
let rises[2] = s3
let rises[3] = s4
let ts_span_ns = 0
let i = 0
while i < 3
  if rises[i] <= enf & rises[i+1] > enf
    let ts_span_ns = (rises[i+1] - rises[i])*1e9
  end
  let i = i + 1
end
let ts_first_ns = (s2 - s1)*1e9
let tf_first_ns = (f2 - f1)*1e9
let ts_settled_ns = (s7 - s5)*1e9/2
let tf_settled_ns = (f6 - f2)*1e9/4
let slow_first_vs_settled_ps = (ts_first_ns - ts_settled_ns)*1e3
let fast_first_vs_settled_ps = (tf_first_ns - tf_settled_ns)*1e3
let first_vs_settled_ps = max(abs(slow_first_vs_settled_ps), abs(fast_first_vs_settled_ps))
let span_vs_settled_ps = (ts_span_ns - ts_settled_ns)*1e3
let tau_ps = (ts_first_ns - tf_first_ns)*1e3
let duty_pct = (sf1 - s1)/(s2 - s1)*100
print first_edge_ns slow_ns fast_ns mismatch_ps
print ts_first_ns tf_first_ns ts_settled_ns tf_settled_ns ts_span_ns
print slow_first_vs_settled_ps fast_first_vs_settled_ps first_vs_settled_ps span_vs_settled_ps
print tau_ps duty_pct
.endc

.end
