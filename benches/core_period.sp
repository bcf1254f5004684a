hestoa vernier core: first edge and period of the slow ring in the core

.include ../circuits/replica_bias.spice
.include ../circuits/edge_pulse.spice

.param vddd=1.8
.param code=8 tedge=5n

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

* start alone, 100 ps edge through 200 ohm; stop stays low
vstart start_src 0 pwl(0 0 {tedge} 0 {tedge+100p} {vdd})
rstart start_src start 200
rstop stop 0 200
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xstart start run ens vdda 0 edge_pulse
xstop stop run enf vdda 0 edge_pulse

xcore ens enf vbn vbp vtune_s vtune_f ctl0 ctl1 ctl2 ctl3 ctl0 ctl1 ctl2 ctl3
+ oscs oscf oscs_n oscf_b cnf gs gf fall_s fall_f vdda 0 vernier_core

* loads as in core_startup.sp
xload_sn oscs_n oscs_nn vdda 0 align_dummy
xload_fb oscf_b oscf_bn vdda 0 align_dummy
xload_cnf cnf cnf_n vdda 0 align_dummy
xload_gs gs gs_n vdda 0 align_dummy
xload_gf gf gf_n vdda 0 align_dummy
xload_fall_s fall_s fall_sn vdda 0 align_dummy
xload_fall_f fall_f fall_fn vdda 0 align_dummy

.tran 10p {tedge+80n}
.save v(vdda) v(ens) v(oscs)

.control
run
let mid = v(vdda)[0]/2
meas tran ens_edge when v(ens)=mid rise=1
meas tran s1 when v(oscs)=mid rise=1
meas tran s2 when v(oscs)=mid rise=2
meas tran s4 when v(oscs)=mid rise=4
let first_edge_ns = (s1 - ens_edge)*1e9
let ts_first_ns = (s2 - s1)*1e9
let ts_settled_ns = (s4 - s2)*1e9/2
print first_edge_ns ts_first_ns ts_settled_ns
.endc

.end
