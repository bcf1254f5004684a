hestoa stage noise: short-circuit output noise current of one dco stage at its switching point

* the circuits hold no poly resistors, so only the bench's ideal resistors add
* noise here. Shorted one at a time at tt, the 10 kohm vtune resistor gave
* 0.7 % of the white psd and the 0.5 ohm supply resistor nothing measurable.

* slow ring's default trim code and tune level, as core.inc gives them
.param ctl=14 vtune=0.5
.csparam vdd={vdd}

* supplies and references
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.5
iref vdda iref 10u
vtune_src vtune_in 0 {vtune*vdd}
rtune vtune_in vtune 10k

xbias iref vbn vbp vdda 0 replica_bias

* stage 1 of the dco
xmp1s p1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmp1 n1 in p1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn1 n1 in s1 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmn1s s1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn1t s1 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcl1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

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
xmp2s p2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmp2 n2 tie p2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn2 n2 tie s2 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmn2s s2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn2t s2 vtune 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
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
* Ts/4 (S_up/I_up^2 + S_down/I_down^2), one-sided S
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
noise v(sense) vin dec 20 1k 10g
setplot noise1
let psd_up = onoise_spectrum^2
let f_up = frequency

* pull-down, input high
alter vin dc = $&vdd
op
let current_down_ua = abs(i(vsense))*1e6
print current_down_ua
noise v(sense) vin dec 20 1k 10g
setplot noise3
let psd_down = onoise_spectrum^2

* white level, mean psd from 1 to 5 GHz, above the bias lines' flicker noise
let up = 0
let down = 0
let count = 0
let i = 0
while i < length(psd_down)
  if noise1.f_up[i] >= 1e9 & noise1.f_up[i] <= 5e9
    let up = up + noise1.psd_up[i]
    let down = down + psd_down[i]
    let count = count + 1
  end
  let i = i + 1
end
let psd_up_a2hz = up/count
let psd_down_a2hz = down/count
let density_up_pa = sqrt(psd_up_a2hz)*1e12
let density_down_pa = sqrt(psd_down_a2hz)*1e12
print psd_up_a2hz psd_down_a2hz density_up_pa density_down_pa
.endc

.end
