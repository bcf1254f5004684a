Hestoa alignment detector, decision and coarse gate at one lag

.include circuits/arbiter.spice
.include circuits/align_logic.spice
.include circuits/align_dummy.spice
.include circuits/align_detector.spice

.param vdd=1.8

* lag of the first OSCF rising edge behind the second OSCS rising edge (fall=0)
* or behind the second OSCS falling edge (fall=1), at the detector inputs
.param lag=0 fall=0
.param ts=12n th=6n start=5n
* with tf equal to ts every OSCF edge has the same lag
.param tf={ts} late=3
.csparam vdd={vdd} fall={fall} ts={ts} late={late}

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* run, from a kit buffer as from the controller
vrun run_in 0 pwl(0 0 2n 0 2.1n {vdd})
xrun run_in 0 0 vbench vbench run sky130_fd_sc_hd__buf_2

* oscillator outputs through inverters like the dco output stage
vosc_s drive_s 0 pulse({vdd} 0 {start} 100p 100p {th-100p} {ts})
vosc_f drive_f 0 pulse({vdd} 0 {start+ts+fall*th+lag} 100p 100p {tf/2-100p} {tf})
xdrive_sn oscs drive_s 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdrive_sp oscs drive_s vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xdrive_fn oscf drive_f 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdrive_fp oscf drive_f vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* estimated wire from each dco to the arbiter
cw_oscs oscs 0 5f
cw_oscf oscf 0 5f

xdetector oscs oscf run cnc cnf detect vdda 0 align_detector

* interface cells before the controller, each with its estimated wire
xload_cnc cnc 0 0 vbench vbench load_cnc sky130_fd_sc_hd__buf_2
xload_cnf cnf 0 0 vbench vbench load_cnf sky130_fd_sc_hd__buf_2
xload_detect detect 0 0 vbench vbench load_detect sky130_fd_sc_hd__buf_2
cw_cnc cnc 0 5f
cw_cnf cnf 0 5f
cw_detect detect 0 5f

.options minbreak=1e-14
.tran 1p 60n 0 10p

.control
set num_threads=1
save v(oscs) v(oscf) v(cnc) v(cnf) v(detect) v(xdetector.xlogic.oscf_d) i(vdda)
run
let half = vdd / 2
let later = late

* lags at the detector inputs
meas tran fast_first when v(oscf)=$&half rise=1
meas tran fast_late when v(oscf)=$&half rise=$&later
let edge_late = later + 1
if fall > 0.5
  meas tran slow_first when v(oscs)=$&half fall=2
  meas tran slow_late when v(oscs)=$&half fall=$&edge_late
else
  meas tran slow_first when v(oscs)=$&half rise=2
  meas tran slow_late when v(oscs)=$&half rise=$&edge_late
end
let lag_first_ps = (fast_first - slow_first) * 1e12
let lag_late_ps = (fast_late - slow_late) * 1e12

* decisions, sampled where the controller samples them
meas tran sample_first when v(cnf)=$&half fall=1
meas tran sample_late when v(cnf)=$&half fall=$&later
meas tran detect_v_first find v(detect) at=$&sample_first
meas tran detect_v_late find v(detect) at=$&sample_late
let detect_first = detect_v_first gt half
let detect_late = detect_v_late gt half

* coarse count pulses
let high = v(cnc) gt half
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let cnc_count = floor(mean(steps gt 0.5) * (points - 1) + 0.5)
meas tran cnc_last_rise when v(cnc)=$&half rise=last
meas tran cnc_last_fall when v(cnc)=$&half fall=last
let cnc_last_width_ns = (cnc_last_fall - cnc_last_rise) * 1e9

* delay d, and detector supply current over two slow periods with both oscillators running
meas tran delay_d trig v(oscf) val=$&half rise=1 targ v(xdetector.xlogic.oscf_d) val=$&half rise=1
let delay_d_ps = delay_d * 1e12
let window_start = slow_first - 1n
let window_stop = window_start + 2 * ts
meas tran detector_current avg i(vdda) from=$&window_start to=$&window_stop
let detector_current_ua = -detector_current * 1e6
let detector_power_uw = detector_current_ua * vdd

echo "lag_first_ps = $&lag_first_ps"
echo "lag_late_ps = $&lag_late_ps"
echo "detect_first = $&detect_first"
echo "detect_late = $&detect_late"
echo "cnc_count = $&cnc_count"
echo "cnc_last_width_ns = $&cnc_last_width_ns"
echo "delay_d_ps = $&delay_d_ps"
echo "detector_current_ua = $&detector_current_ua"
echo "detector_power_uw = $&detector_power_uw"
.endc

.end
