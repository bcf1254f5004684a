hestoa detector crossing: one conversion at a set lag of an OSCF edge behind an OSCS edge

.include sweep.inc

.param vddd=1.8

* lag_ps puts OSCF rising edge number skip (0 or 3) that far behind the OSCS edge
* that it should meet: the third OSCS rise (fall=0) or the second OSCS fall
* (fall=1) at the first fast edge, three OSCS periods later at the later one
.param lag_ps=0 fall=0 later=0
.param ts=12.44n th=6.37n tau=390p start=30n
.param tf={ts-tau} tf_high={tf*th/ts}
.param skip={3*later}
.param slow_index={2-fall+skip}
.param interval={slow_index*ts+fall*th-skip*tf+lag_ps*1p}
* room for the longest fine step that either decision gives, and three periods more
.param nf_room={ceil(max(th,ts-th)/tau)+3}
.csparam vdd={vdd} vddd={vddd} fall={fall} skip={skip} slow_index={slow_index} tau={tau}

vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {vddd})
varm arm 0 pwl(0 0 24n 0 24.1n {vddd})

* oscillator sources, each pin edge about one inverter delay after its source edge
vosc_s drive_s 0 pulse({vdd} 0 {start-50p} 100p 100p {th-100p} {ts})
vosc_f drive_f 0 pulse({vdd} 0 {start+interval-50p} 100p 100p {tf_high-100p} {tf})

.tran 5p {start+interval+nf_room*tf+40n} 0 50p
.save v(vdda) v(oscs) v(oscf) v(cnc) v(cnf) v(detect) v(run) v(done) v(ovf) v(xdetector.xlogic.latch) v(xdetector.xlogic.open) v(xdetector.xlogic.oscf_d)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
run
let half = vdd / 2
let logic = vddd / 2
let end = length(time) - 1

* pin edges, periods and the lag
let fast_number = skip + 1
let slow_number = slow_index + 1
meas tran slow_rise1 when v(oscs)=$&half rise=1
meas tran slow_rise3 when v(oscs)=$&half rise=3
meas tran slow_fall1 when v(oscs)=$&half fall=1
meas tran fast_rise1 when v(oscf)=$&half rise=1
meas tran fast_rise3 when v(oscf)=$&half rise=3
meas tran fast_edge when v(oscf)=$&half rise=$&fast_number
if fall > 0.5
  meas tran slow_edge when v(oscs)=$&half fall=$&slow_number
else
  meas tran slow_edge when v(oscs)=$&half rise=$&slow_number
end
let ts_pins = (slow_rise3 - slow_rise1) / 2
let tf_pins = (fast_rise3 - fast_rise1) / 2
let th_pins = slow_fall1 - slow_rise1
let tau_pins = ts_pins - tf_pins
let interval_pins = fast_rise1 - slow_rise1
let lag_pins_ps = (fast_edge - slow_edge) * 1e12
meas tran delay_d trig v(oscf) val=$&half rise=1 targ v(xdetector.xlogic.oscf_d) val=$&half rise=1
let delay_d_ps = delay_d * 1e12

* code, read after DONE
let edge = v(dout12)[end] gt logic
let nc = 16 * (v(dout11)[end] gt logic) + 8 * (v(dout10)[end] gt logic) + 4 * (v(dout9)[end] gt logic)
let nc = nc + 2 * (v(dout8)[end] gt logic) + (v(dout7)[end] gt logic)
let nf = 64 * (v(dout6)[end] gt logic) + 32 * (v(dout5)[end] gt logic) + 16 * (v(dout4)[end] gt logic)
let nf = nf + 8 * (v(dout3)[end] gt logic) + 4 * (v(dout2)[end] gt logic) + 2 * (v(dout1)[end] gt logic)
let nf = nf + (v(dout0)[end] gt logic)
let done = v(done)[end] gt logic
let overflow = v(ovf)[end] gt logic
let rebuilt = (nc - 1) * ts_pins + edge * th_pins + (nf - 0.5) * tau_pins
let error_lsb = (rebuilt - interval_pins) / tau_pins

* coarse pulses before RUN falls, counted at the pins against the controller's count
meas tran run_end when v(run)=$&half fall=1
let high = (v(cnc) gt half) * (time lt run_end)
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let cnc_count = floor(mean(steps gt 0.5) * (points - 1) + 0.5)
meas tran cnc_last_rise when v(cnc)=$&half rise=$&cnc_count
meas tran cnc_last_fall when v(cnc)=$&half fall=$&cnc_count
let cnc_width_ns = (cnc_last_fall - cnc_last_rise) * 1e9

* detect against the falling edges of cnf where the controller samples it,
* for each change while RUN is high
meas tran detect_rise when v(detect)=$&half rise=1
meas tran detect_fall when v(detect)=$&half fall=1
meas tran cnf_after_rise when v(cnf)=$&half fall=1 td=$&detect_rise
let detect_setup_ns = (cnf_after_rise - detect_rise) * 1e9
let detect_hold_ns = (detect_rise - cnf_after_rise + tf_pins) * 1e9
if detect_fall < run_end
  meas tran cnf_after_fall when v(cnf)=$&half fall=1 td=$&detect_fall
  let setup_fall_ns = (cnf_after_fall - detect_fall) * 1e9
  let hold_fall_ns = (detect_fall - cnf_after_fall + tf_pins) * 1e9
  if setup_fall_ns < detect_setup_ns
    let detect_setup_ns = setup_fall_ns
  end
  if hold_fall_ns < detect_hold_ns
    let detect_hold_ns = hold_fall_ns
  end
end

* lowest level of the latched decision while the latch is closed on a one
let holding = (v(xdetector.xlogic.open) lt 0.1 * vdd) * (v(detect) gt half) * (time lt run_end)
let held_low_v = vecmin(v(xdetector.xlogic.latch) + 10 * (1 - holding))

echo "lag_pins_ps = $&lag_pins_ps"
echo "edge = $&edge"
echo "nc = $&nc"
echo "nf = $&nf"
echo "done = $&done"
echo "overflow = $&overflow"
echo "error_lsb = $&error_lsb"
echo "cnc_count = $&cnc_count"
echo "cnc_width_ns = $&cnc_width_ns"
echo "detect_setup_ns = $&detect_setup_ns"
echo "detect_hold_ns = $&detect_hold_ns"
echo "held_low_v = $&held_low_v"
echo "delay_d_ps = $&delay_d_ps"
.endc

.end
