* alignment detector driven like the dco pair, with the controller

.include ../circuits/align_detector.spice

* supplies
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.5

* oscillator outputs through a copy of the dco's last output inverter; the bench gives drive_s and drive_f
xdrive_sp oscs drive_s vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrive_sn oscs drive_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_fp oscf drive_f vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrive_fn oscf drive_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the drawn nets from the rings to the elements, as hestoa_core's extraction gives them
cw_oscs oscs 0 17.5f
cw_oscf oscf 0 18.8f

xdetector oscs oscf run cnc cnf detect vdda 0 align_detector

* detector outputs into the controller's input cells
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2
cw_cnc cnc_d 0 2f
cw_cnf cnf_d 0 2f
cw_det det_d 0 2f

* the logic, whose trim write reaches no ring here
.param ctl_s=14 ctl_f=5
.include controller.inc
