hestoa arbiter skew, rising-edge decision threshold at the first OSCF edge

.include ../circuits/align_detector.spice

.param vddd=1.8

* edges from pulse sources through one DCO-sized inverter each, with 4 fF
* wires, not from the drawn rings, and the OSCF source lag_ps behind the
* second OSCS source edge
.param lag_ps=0
.param ts=8n th=4n start=3n
.csparam vdd={vdd} ts={ts} th={th} start={start}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* run from a kit buffer, released before the first OSCS pulse
vrun run_in 0 pwl(0 0 2n 0 2.1n {vddd})
xrun run_in 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* oscillators, each through a copy of the dco output inverter
vosc_s drive_s 0 pulse({vdd} 0 {start} 100p 100p {th-100p} {ts})
vosc_f drive_f 0 pulse({vdd} 0 {start+ts+lag_ps*1p} 100p 100p {th-100p} {ts})
xdrive_sp oscs drive_s vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_sn oscs drive_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrive_fp oscf drive_f vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_fn oscf drive_f 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire from each dco to the detector
cw_oscs oscs 0 4f
cw_oscf oscf 0 4f

xdet oscs oscf run cnc cnf detect vdda 0 align_detector

* controller input cells
xload_cnc cnc 0 0 vddd vddd cnc_in sky130_fd_sc_hd__buf_2
xload_cnf cnf 0 0 vddd vddd cnf_in sky130_fd_sc_hd__buf_2
xload_detect detect 0 0 vddd vddd detect_in sky130_fd_sc_hd__buf_2

.save v(oscs) v(oscf) v(detect)
* steps up to 20 ps away from the edges: against 5 ps steps the threshold moved
* by less than the bisection's 0.5 ps at tt and ss_cold, against a 40 ps limit,
* at half the time
.tran 5p {start+ts+th+3.5n} 0 20p

.control
let half = vdd / 2
let sample = start + ts + th + 2.5e-9

* bisection on the source lag, OSCS granted above the threshold
let lag_low = -100
let lag_high = 100
while lag_high - lag_low > 0.5
  let lag = (lag_low + lag_high) / 2
  alterparam lag_ps = $&lag
  reset
  run
  meas tran oscs_edge when v(oscs)=$&half rise=2
  meas tran oscf_edge when v(oscf)=$&half rise=1
  meas tran detect_level find v(detect) at=$&sample
  if detect_level > half
    let lag_high = lag
  else
    let lag_low = lag
  end
end

* convert to skew at the pins, which mismatch in the drive inverters moves off the source lag
let offset_ps = (oscf_edge - oscs_edge) * 1e12 - lag
let skew_ps = (lag_low + lag_high) / 2 + offset_ps
echo "skew_ps = $&skew_ps"
.endc

.end
