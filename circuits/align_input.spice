* oscf input stage: the fast input of the falling element, and OSCF buffered
* for align_logic and the counter

.subckt align_input OSCF OSCF_R OSCF_B CNF VDDA VSSA

* the two inverters of the element's fast path at twice the minimum 0.84 um,
* with the oscs path alike: the element's sigma over 30 samples at ss_cold
* fell from 10.4 to 5.5 ps against the same paths at the minimum (scratch runs
* on the extracted element)
xnin oscf_n OSCF VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpin oscf_n OSCF VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.6 pd=7.6
xnrise OSCF_R oscf_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xprise OSCF_R oscf_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.6 pd=7.6

* OSCF_B sets the decision latch's window, so it is taken from oscf_n and keeps two
* inverters from OSCF; the counter's CNF hangs behind xrise on OSCF_R
xnout OSCF_B oscf_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpout OSCF_B oscf_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnbuf oscf_bn OSCF_R VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpbuf oscf_bn OSCF_R VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xncnf CNF oscf_bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpcnf CNF oscf_bn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* dummy load, a copy of align_dummy's pass gate with its inverter and gate
* load on OSCF, outputs open, so that both rings drive the same load
xnpassd oscf_g VDDA OSCF VSSA sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 as=0.638 ad=0.638 ps=4.98 pd=4.98
xppassd oscf_g VSSA OSCF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnind oscf_gi oscf_g VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xpind oscf_gi oscf_g VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 as=1.4616 ad=1.4616 ps=10.66 pd=10.66
xnloadd oscf_gl oscf_g VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xploadd oscf_gl oscf_g VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends
