hestoa analog part: START to ENS against STOP to ENF

.include core.inc
.include static_codes.inc

.param vddd=1.8
.param tedge=5n lag_s=0 lag_f=200p

* start and stop 200 ps apart, either one first, 100 ps edges
vstart start_src 0 pwl(0 0 {tedge+lag_s} 0 {tedge+lag_s+100p} {vdd})
vstop stop_src 0 pwl(0 0 {tedge+lag_f} 0 {tedge+lag_f+100p} {vdd})

* run from a kit buffer, as the controller drives it
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

.tran 5p {tedge+2n}
.save v(xcore.ens) v(xcore.enf)

.control
* each order once, so that a kick from the first generator into the second
* averages out
run
let mid = v(vdda)[0]/2
meas tran start_edge when v(start)=mid rise=1
meas tran stop_edge when v(stop)=mid rise=1
meas tran ens_edge when v(xcore.ens)=mid rise=1
meas tran enf_edge when v(xcore.enf)=mid rise=1
let start_ps = (ens_edge - start_edge)*1e12
let stop_ps = (enf_edge - stop_edge)*1e12
let first_skew = start_ps - stop_ps
set first = $&first_skew

alterparam lag_s = 200p
alterparam lag_f = 0
reset
run
let mid = v(vdda)[0]/2
meas tran start_edge when v(start)=mid rise=1
meas tran stop_edge when v(stop)=mid rise=1
meas tran ens_edge when v(xcore.ens)=mid rise=1
meas tran enf_edge when v(xcore.enf)=mid rise=1
let start_ps = (ens_edge - start_edge)*1e12
let stop_ps = (enf_edge - stop_edge)*1e12
let second_skew = start_ps - stop_ps
let first_skew = $first
let skew_ps = (first_skew + second_skew)/2
print start_ps stop_ps first_skew second_skew skew_ps
.endc

.end
