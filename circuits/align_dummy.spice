* oscs input stage of the falling element

.subckt align_dummy OSCS OSCS_N VDDA VSSA

* pass gate, always on, then an inverter: OSCS's fall reaches the inverter's
* gate through the nmos as OSCF's rise pulls oscf_n down through align_input's
* xnin, and both inverted nodes then rise through a pmos, so the two paths of
* the falling element hold the same kinds of stage and track over the corners
* (one inverter slowed by gate loads put a 0.44 ns edge on OSCS_N at ss_cold
* against 0.21 ns on OSCF_R, and the threshold at the pins moved by 26 ps
* from ff_hot to ss_cold); the nmos's width sets the path's delay and centres
* the threshold, the pmos only restores the high level
xnpass oscs_g VDDA OSCS VSSA sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 as=0.638 ad=0.638 ps=4.98 pd=4.98
xppass oscs_g VSSA OSCS VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* inverter, 1.5 times xrise, for OSCS_N's heavier load (align_logic's input and
* the longer wire), so that both element inputs rise alike
xnin OSCS_N oscs_g VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xpin OSCS_N oscs_g VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 as=1.4616 ad=1.4616 ps=10.66 pd=10.66

* gate load, as align_input's xout loads oscf_n
xnload oscs_load oscs_g VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpload oscs_load oscs_g VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* dummy load, the gate of align_input's xin on OSCS, while align_input carries
* a copy of the pass gate and its loads on OSCF, so that both rings drive the
* same load (without it OSCS's first edge lay 16 to 25 ps behind OSCF's)
xnxin oscs_xin OSCS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpxin oscs_xin OSCS VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.6 pd=7.6

.ends
