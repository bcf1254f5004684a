hestoa vernier core: skew of the two rings' first edges at the arbiter inputs

.include ../circuits/replica_bias.spice
.include ../circuits/edge_pulse.spice

.param vddd=1.8
.param code=8 tedge=5n lag_s=0 lag_f=200p

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* bias as in the converter
iref vdda iref 10u
xbias iref vbn vbp vdda 0 replica_bias
vtune_src vtune_in 0 {vdd/2}
rtune_s vtune_in vtune_s 10k
rtune_f vtune_in vtune_f 10k

* one trim code on both rings
vctl0 ctl0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vctl1 ctl1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vctl2 ctl2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vctl3 ctl3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* start and stop 200 ps apart, either one first, 100 ps edges through
* 200 ohm, into the edge cells
vstart start_src 0 pwl(0 0 {tedge+lag_s} 0 {tedge+lag_s+100p} {vdd})
rstart start_src start 200
vstop stop_src 0 pwl(0 0 {tedge+lag_f} 0 {tedge+lag_f+100p} {vdd})
rstop stop_src stop 200
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xstart start run ens vdda 0 edge_pulse
xstop stop run enf vdda 0 edge_pulse

xcore ens enf vbn vbp vtune_s vtune_f ctl0 ctl1 ctl2 ctl3 ctl0 ctl1 ctl2 ctl3
+ oscs oscf oscs_n oscf_b cnf gs gf fall_s fall_f vdda 0 vernier_core

* gate loads of align_logic and the counter input, one input stage each
xload_sn oscs_n oscs_nn vdda 0 align_dummy
xload_fb oscf_b oscf_bn vdda 0 align_dummy
xload_cnf cnf cnf_n vdda 0 align_dummy
xload_gs gs gs_n vdda 0 align_dummy
xload_gf gf gf_n vdda 0 align_dummy
xload_fall_s fall_s fall_sn vdda 0 align_dummy
xload_fall_f fall_f fall_fn vdda 0 align_dummy

.tran 5p {tedge+6n}
.save v(vdda) v(ens) v(enf) v(oscs) v(oscf)

.control
* the arbiter's decision kicks back into the winning input, so each ring
* leads once and the two path skews are averaged
run
let mid = v(vdda)[0]/2
meas tran ens_edge when v(ens)=mid rise=1
meas tran enf_edge when v(enf)=mid rise=1
meas tran oscs_edge when v(oscs)=mid rise=1
meas tran oscf_edge when v(oscf)=mid rise=1
let first_edge_ns = (oscs_edge - ens_edge)*1e9
print first_edge_ns
let slow_first_ps = ((oscf_edge - oscs_edge) - (enf_edge - ens_edge))*1e12
set slow_first = $&slow_first_ps

alterparam lag_s = 200p
alterparam lag_f = 0
reset
run
let mid = v(vdda)[0]/2
meas tran ens_edge when v(ens)=mid rise=1
meas tran enf_edge when v(enf)=mid rise=1
meas tran oscs_edge when v(oscs)=mid rise=1
meas tran oscf_edge when v(oscf)=mid rise=1
let fast_first_ps = ((oscf_edge - oscs_edge) - (enf_edge - ens_edge))*1e12
let slow_first_ps = $slow_first
let skew_ps = (slow_first_ps + fast_first_ps)/2
print slow_first_ps fast_first_ps skew_ps
.endc

.end
