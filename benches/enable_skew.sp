hestoa analog part: START to ENS against STOP to ENF

.include ../circuits/hestoa_core.spice

.param vddd=1.8 ctl_s=14 ctl_f=5
.param tedge=5n lag_s=0 lag_f=200p

.include static_codes.inc

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* bias and tune as in the converter, default codes
iref vdda iref 10u
.nodeset v(iref)={0.4*vdd}
vtune_src vtune_in 0 {vdd/2}
rtune_s vtune_in vtune_s 10k
rtune_f vtune_in vtune_f 10k

* start and stop 200 ps apart, either one first, 100 ps edges through 200 ohm
vstart start_src 0 pwl(0 0 {tedge+lag_s} 0 {tedge+lag_s+100p} {vdd})
rstart start_src start 200
vstop stop_src 0 pwl(0 0 {tedge+lag_f} 0 {tedge+lag_f+100p} {vdd})
rstop stop_src stop 200
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

xcore start stop run iref vtune_s vtune_f ctl_s0 ctl_s1 ctl_s2 ctl_s3
+ ctl_f0 ctl_f1 ctl_f2 ctl_f3 cnc cnf detect vdda 0 hestoa_core

* detector outputs into the controller's input cells
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2

.tran 5p {tedge+2n}
.save v(vdda) v(start) v(stop) v(xcore.ens) v(xcore.enf)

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
