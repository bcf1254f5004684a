* analog core and the bench around it

.include ../circuits/hestoa_core.spice

* default trim codes and tune level (a share of VDDA); a deck or command
* bench sets others after this file and drives ctl_s0 to ctl_f3
.param ctl_s=14 ctl_f=5
.param vtune=0.5

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* references
iref vdda iref 10u
* a guess at the bias diode for the operating point: without it ngspice put
* IREF at kilovolts at ff_hot on the extracted analog part and went on silently
.nodeset v(iref)={0.4*vdd}
vtune_src vtune_in 0 {vtune*vdd}
rtune_s vtune_in vtune_s 10k
rtune_f vtune_in vtune_f 10k

* start and stop through 200 ohm; the bench gives start_src and stop_src
rstart start_src start 200
rstop stop_src stop 200

xcore start stop run iref vtune_s vtune_f ctl_s0 ctl_s1 ctl_s2 ctl_s3
+ ctl_f0 ctl_f1 ctl_f2 ctl_f3 cnc cnf detect vdda 0 hestoa_core

* detector outputs into the controller's input cells
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2
cw_cnc cnc_d 0 2f
cw_cnf cnf_d 0 2f
cw_det det_d 0 2f

.save v(vdda) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) i(vdda_src)
