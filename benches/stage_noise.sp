hestoa stage noise: short-circuit output noise current of one dco stage at its switching point

* the circuits hold no poly resistors, so only the bench's ideal resistors add
* noise here. Shorted one at a time at tt, the 10 kohm vtune resistor gave
* 0.7 % of the white psd and the 0.5 ohm supply resistor nothing measurable.

* slow ring's default trim code and tune level, as core.inc gives them
.param ctl=14 vtune=0.5
.csparam vdd={vdd}

* wander band, from one conversion every 10 us to the longest conversion of
* about 2 us, and the interval of the spread row
.csparam band_low=100k
.csparam band_high=500k
.csparam window=250n

* supplies and references
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
iref vdda iref 10u
vtune_src vtune_in 0 {vtune*vdd}
rtune vtune_in vtune 10k

xbias iref vbn vbp vdda 0 replica_bias

* stage 1 of the dco
x1 in n1 vbn vbp vtune vdda 0 dco_stage

* trim units on the stage 1 node and their switches
vctl1 ctl1 0 {vddd*(floor(ctl/2)-2*floor(ctl/4))}
vctl2 ctl2 0 {vddd*(floor(ctl/4)-2*floor(ctl/8))}
vctl3 ctl3 0 {vddd*(floor(ctl/8)-2*floor(ctl/16))}
xmpc1 cb1 ctl1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc1 cb1 ctl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmpc2 cb2 ctl2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc2 cb2 ctl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmpc3 cb3 ctl3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc3 cb3 ctl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmu1_0 cb1 n1 cb1 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu2_0 cb2 n1 cb2 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_0 cb3 n1 cb3 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_1 cb3 n1 cb3 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78

* a copy with its input tied to its output finds the trip point
x2 tie n2 vbn vbp vtune vdda 0 dco_stage
vtie tie 0 dc {vdd/2}
etie tied 0 tie 0 1
vtied tied n2 0

* the stage switching: its input at a rail and its output held at the trip
* point, so the starve current charges the node and every noise current of
* the node flows through the sense source. vin carries an ac value because
* ngspice aborts a noise analysis whose input source has none.
vin in 0 dc 0 ac 1
vhold hold 0 dc {vdd/2}
vsense hold n1 0
hsense sense 0 vsense 1

* ngspice runs no noise analysis under klu
.options sparse

* each of the ten transitions of a period lasts about Ts/10 and integrates the
* charging path's white current noise S, so a period's variance is
* Ts/4 (S_up/I_up^2 + S_down/I_down^2), one-sided S. The noise of the shared
* lines (replica bias, supply and tune) is kept apart from that of the stage's
* own devices, because the lines move every stage of both rings together.
.control
set num_threads=1

* trip point, where the tied copy draws no current
dc vtie 0 $&vdd 10m
meas dc trip_v when i(vtied)=0
print trip_v
alter vhold dc = $&trip_v

* pull-up, input low
alter vin dc = 0
op
let current_up_ua = abs(i(vsense))*1e6
print current_up_ua
noise v(sense) vin dec 20 1k 10g 1
setplot noise1
let psd_up = onoise_spectrum^2
let stage_up = onoise.m.x1.xmps.msky130_fd_pr__pfet_01v8^2 + onoise.m.x1.xmp.msky130_fd_pr__pfet_01v8^2
let stage_up = stage_up + onoise.m.x1.xmn.msky130_fd_pr__nfet_01v8^2 + onoise.m.x1.xmns.msky130_fd_pr__nfet_01v8^2
let stage_up = stage_up + onoise.m.x1.xmnt.msky130_fd_pr__nfet_01v8^2
let f_up = frequency

* pull-down, input high
alter vin dc = $&vdd
op
let current_down_ua = abs(i(vsense))*1e6
print current_down_ua
noise v(sense) vin dec 20 1k 10g 1
setplot noise3
let psd_down = onoise_spectrum^2
let stage_down = onoise.m.x1.xmps.msky130_fd_pr__pfet_01v8^2 + onoise.m.x1.xmp.msky130_fd_pr__pfet_01v8^2
let stage_down = stage_down + onoise.m.x1.xmn.msky130_fd_pr__nfet_01v8^2 + onoise.m.x1.xmns.msky130_fd_pr__nfet_01v8^2
let stage_down = stage_down + onoise.m.x1.xmnt.msky130_fd_pr__nfet_01v8^2
let psd_up = noise1.psd_up
let stage_up = noise1.stage_up
let f = noise1.f_up
let current_up_ua = op1.current_up_ua
let current_down_ua = op2.current_down_ua

* the window's kernel (sin(pi f w)/(pi f))^2 swings faster than the grid
* above f w = 1/2, so its mean is taken there
let kernel = (sin(pi*f*window)/(pi*f))^2
let i = 0
while i < length(f)
  if f[i]*window > 0.5
    let kernel[i] = 1/(2*(pi*f[i])^2)
  end
  let i = i + 1
end

* white level, mean psd from 1 to 5 GHz, above the bias lines' flicker
* noise; densities at 100 kHz and 1 MHz; the band and window integrals
* on the grid, whose point next to 500 kHz is 501 kHz
let up = 0
let down = 0
let count = 0
let band_up_stage = 0
let band_up_shared = 0
let band_down_stage = 0
let band_down_shared = 0
let window_up = 0
let window_down = 0
let i = 1
while i < length(f)
  if f[i] >= 1e9 & f[i] <= 5e9
    let up = up + psd_up[i]
    let down = down + psd_down[i]
    let count = count + 1
  end
  if abs(f[i]/1e5 - 1) < 1e-3
    let psd_up_100k_a2hz = psd_up[i]
    let psd_down_100k_a2hz = psd_down[i]
  end
  if abs(f[i]/1e6 - 1) < 1e-3
    let psd_up_1meg_a2hz = psd_up[i]
    let psd_down_1meg_a2hz = psd_down[i]
  end
  let step = (f[i] - f[i-1])/2
  if f[i-1] >= band_low*0.999 & f[i] <= band_high*1.01
    let band_up_stage = band_up_stage + step*(stage_up[i] + stage_up[i-1])
    let band_up_shared = band_up_shared + step*(psd_up[i] - stage_up[i] + psd_up[i-1] - stage_up[i-1])
    let band_down_stage = band_down_stage + step*(stage_down[i] + stage_down[i-1])
    let band_down_shared = band_down_shared + step*(psd_down[i] - stage_down[i] + psd_down[i-1] - stage_down[i-1])
  end
  if f[i-1] >= band_low*0.999
    let window_up = window_up + step*kernel[i]*(psd_up[i] - stage_up[i]) + step*kernel[i-1]*(psd_up[i-1] - stage_up[i-1])
    let window_down = window_down + step*kernel[i]*(psd_down[i] - stage_down[i]) + step*kernel[i-1]*(psd_down[i-1] - stage_down[i-1])
  end
  let i = i + 1
end
let psd_up_a2hz = up/count
let psd_down_a2hz = down/count
let density_up_pa = sqrt(psd_up_a2hz)*1e12
let density_down_pa = sqrt(psd_down_a2hz)*1e12
print psd_up_a2hz psd_down_a2hz density_up_pa density_down_pa

let ratio_up_100k = psd_up_100k_a2hz/psd_up_a2hz
let ratio_up_1meg = psd_up_1meg_a2hz/psd_up_a2hz
let ratio_down_100k = psd_down_100k_a2hz/psd_down_a2hz
let ratio_down_1meg = psd_down_1meg_a2hz/psd_down_a2hz
print psd_up_100k_a2hz psd_up_1meg_a2hz psd_down_100k_a2hz psd_down_1meg_a2hz
print ratio_up_100k ratio_up_1meg ratio_down_100k ratio_down_1meg

* rms of each path's current over the band, as a fraction of the current,
* from the stage's own devices and from the shared lines
let band_up_stage_ppm = sqrt(band_up_stage)/current_up_ua*1e12
let band_up_shared_ppm = sqrt(band_up_shared)/current_up_ua*1e12
let band_down_stage_ppm = sqrt(band_down_stage)/current_down_ua*1e12
let band_down_shared_ppm = sqrt(band_down_shared)/current_down_ua*1e12
print band_up_stage_ppm band_up_shared_ppm band_down_stage_ppm band_down_shared_ppm

* time that the shared lines' noise from band_low up moves an edge over the
* window, each path alone
let window_up_shared_ps = sqrt(window_up)/current_up_ua*1e18
let window_down_shared_ps = sqrt(window_down)/current_down_ua*1e18
print window_up_shared_ps window_down_shared_ps
.endc

.end
