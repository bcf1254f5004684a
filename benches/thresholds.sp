hestoa thresholds: rising and falling decisions with the drawn rings' own edges

.include core.inc
.include static_codes.inc

.param vddd=1.8
.param tstart=5n

* STOP follows START by nominal_ps + lag_ps, and the first run puts it past the end
.param nominal_ps=1e6 lag_ps=0

* start and stop, 100 ps edges
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
vstop stop_src 0 pwl(0 0 {tstart+(nominal_ps+lag_ps)*1p} 0 {tstart+(nominal_ps+lag_ps)*1p+100p} {vdd})

* run from a kit buffer, as the controller drives it
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* OSCF_R is probed under its name in the extracted analog part, where
* align_fall is flattened into hestoa_core, so a run on the schematics
* (--schematic) finds no such net and fails
.save v(detect) v(xcore.oscs_n) v(xcore.xvernier_xfront_oscf_r)

* steps up to 20 ps away from the edges
.tran 5p 85n 0 20p

.control
let nominal = 0
let lag = 0
let lag_low = 0
let lag_high = 0
let last_lag = 0
let edge_lag = 0
let element_lag = 0
let step = 0
let stop_time = 0
let sample = 0
let oscs_n_from = 0
let half = 0
let first = 0
let ts = 0
let th = 0

* slow ring alone
run
let mid = v(vdda)[0]/2
meas tran s1 when v(xcore.oscs)=mid rise=1
meas tran s2 when v(xcore.oscs)=mid rise=2
meas tran s5 when v(xcore.oscs)=mid rise=5
meas tran h2 when v(xcore.oscs)=mid fall=2
let half = mid
let first = s1
let ts = (s5 - s1)/4
let th = h2 - s2
let ts_ns = ts*1e9
let th_ns = th*1e9
echo "ts_ns = $&ts_ns"
echo "th_ns = $&th_ns"

* rising threshold, first OSCF edge against the second OSCS rise
* DETECT can settle about 4 ns after the OSCF edge at ss_cold (3.8 ns before CNF
* falls in the crossing sweep), so it is read 5 ns after the edge, while the
* latch holds and well before the next edge
let nominal = floor(ts*1e12 + 0.5)
alterparam nominal_ps = $&nominal
let stop_time = first + (nominal + 100)*1e-12 + 7e-9
let lag_low = -100
let lag_high = 100
let step = 0
while step < 9
  let lag = (lag_low + lag_high)/2
  alterparam lag_ps = $&lag
  reset
  tran 5p $&stop_time 0 20p
  meas tran oscs_edge when v(xcore.oscs)=$&half rise=2
  meas tran oscf_edge when v(xcore.oscf)=$&half rise=1
  let sample = oscf_edge + 5e-9
  meas tran detect_level find v(detect) at=$&sample
  let edge_lag = (oscf_edge - oscs_edge)*1e12
  let last_lag = lag
  if detect_level > half
    let lag_high = lag
  else
    let lag_low = lag
  end
  let step = step + 1
end

* lag at the element inputs, moved from the last run to the flip
if lag_low > -100 & lag_high < 100
  let flip = nominal + (lag_low + lag_high)/2
  let rising_lag_ps = edge_lag + (lag_low + lag_high)/2 - last_lag
  let rising_offset_ps = flip - ts*1e12
  echo "rising_lag_ps = $&rising_lag_ps"
  echo "rising_offset_ps = $&rising_offset_ps"
else
  echo "rising threshold outside the window of 100 ps either side of Ts"
end

* falling threshold, first OSCF edge against the second OSCS fall
let nominal = floor((ts + th)*1e12 + 0.5)
alterparam nominal_ps = $&nominal
let stop_time = first + (nominal + 100)*1e-12 + 7e-9
let lag_low = -100
let lag_high = 100
let step = 0
while step < 9
  let lag = (lag_low + lag_high)/2
  alterparam lag_ps = $&lag
  reset
  tran 5p $&stop_time 0 20p
  meas tran oscs_edge when v(xcore.oscs)=$&half fall=2
  meas tran oscf_edge when v(xcore.oscf)=$&half rise=1
  let oscs_n_from = oscs_edge - 1e-9
  meas tran oscs_n_edge when v(xcore.oscs_n)=$&half rise=1 td=$&oscs_n_from
  meas tran oscf_r_edge when v(xcore.xvernier_xfront_oscf_r)=$&half rise=1
  let sample = oscf_edge + 5e-9
  meas tran detect_level find v(detect) at=$&sample
  let edge_lag = (oscf_edge - oscs_edge)*1e12
  let element_lag = (oscf_r_edge - oscs_n_edge)*1e12
  let last_lag = lag
  if detect_level > half
    let lag_low = lag
  else
    let lag_high = lag
  end
  let step = step + 1
end

if lag_low > -100 & lag_high < 100
  let flip = nominal + (lag_low + lag_high)/2
  let falling_lag_ps = edge_lag + (lag_low + lag_high)/2 - last_lag
  let falling_element_lag_ps = element_lag + (lag_low + lag_high)/2 - last_lag
  let falling_offset_ps = flip - (ts + th)*1e12
  echo "falling_lag_ps = $&falling_lag_ps"
  echo "falling_offset_ps = $&falling_offset_ps"
  echo "falling_element_lag_ps = $&falling_element_lag_ps"
else
  echo "falling threshold outside the window of 100 ps either side of Ts + Th"
end
.endc

.end
