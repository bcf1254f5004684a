hestoa arbiter regeneration time constant and supply current

.include ../circuits/align_detector.spice

* lag of the OSCF source behind the OSCS source in the edge runs
.param lag_ps=0 edge=1n
* source periods while both oscillators run
.param ts=12.44n tf=12.05n
.csparam vdd={vdd} edge={edge}

* supplies, the arbiter on its own
vdda vdda 0 {vdd}
varb varb 0 {vdd}

* oscillators, each through a copy of the dco's last output inverter
vosc_s drive_s 0 pulse({vdd} 0 {edge} 100p 100p {ts/2-100p} {ts})
vosc_f drive_f 0 pulse({vdd} 0 {edge+lag_ps*1p} 100p 100p {tf/2-100p} {tf})
xdrive_sp oscs drive_s vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrive_sn oscs drive_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_fp oscf drive_f vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrive_fn oscf drive_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_oscs oscs 0 4f
cw_oscf oscf 0 4f

* the rising element with the input stages of the detector on both inputs
xarbiter oscs oscf gs gf varb 0 arbiter
xstage_s oscs oscs_n vdda 0 align_dummy
xstage_f oscf oscf_r oscf_b cnf vdda 0 align_input

* grant loads as in align_logic, with the estimated wires
xload_s1_n load_s1 gs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_s1_p load_s1 gs vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_s2_n load_s2 gs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_s2_p load_s2 gs vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_s3_n load_s3 gs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_s3_p load_s3 gs vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xload_f1_n load_f1 gf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_f1_p load_f1 gf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_f2_n load_f2 gf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_f2_p load_f2 gf vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_f3_n load_f3 gf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xload_f3_p load_f3 gf vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cw_gs gs 0 2f
cw_gf gf 0 2f

.options reltol=1e-5
.save v(oscs) v(oscf) v(gs) v(gf) i(varb)

.control
* vectors that outlive each run are made before the first one
let half = vdd / 2
let threshold = 0
let far_ps = 0
let near_ps = 0
let arbiter_current_ua = 0
let regeneration_ps = 0
let lag = 0
let stop = edge + 3e-9
let sample = stop - 20e-12

* threshold of the lag, GS granted above it
let lag_low = -50
let lag_high = 50
while lag_high - lag_low > 0.002
  let lag = (lag_low + lag_high) / 2
  alterparam lag_ps = $&lag
  reset
  tran 1p $&stop
  meas tran gs_final find v(gs) at=$&sample
  if gs_final > half
    let lag_high = lag
  else
    let lag_low = lag
  end
end
let threshold = lag_high

* resolution time from the later input to GS, at 2 ps and 0.1 ps past the threshold
let lag = threshold + 2
alterparam lag_ps = $&lag
reset
tran 1p $&stop
meas tran far_in when v(oscf)=$&half rise=1
meas tran far_out when v(gs)=$&half rise=1
let far_ps = (far_out - far_in) * 1e12
let lag = threshold + 0.1
alterparam lag_ps = $&lag
reset
tran 1p $&stop
meas tran near_in when v(oscf)=$&half rise=1
meas tran near_out when v(gs)=$&half rise=1
let near_ps = (near_out - near_in) * 1e12
let regeneration_ps = (near_ps - far_ps) / ln(20)

* average current with both oscillators running, over sixteen slow periods
alterparam lag_ps = 3000
reset
tran 10p 205n
meas tran arbiter_current avg i(varb) from=5n to=204n
let arbiter_current_ua = -arbiter_current * 1e6

echo "regeneration_ps = $&regeneration_ps"
echo "resolution_2ps_ps = $&far_ps"
echo "resolution_0p1ps_ps = $&near_ps"
echo "arbiter_current_ua = $&arbiter_current_ua"
.endc

.end
