* oscs input stage of the falling element

.subckt align_dummy OSCS OSCS_N VDDA VSSA

* input inverter, the same load on OSCS as align_input puts on OSCF
xnin OSCS_N OSCS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpin OSCS_N OSCS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* delay load
* OSCS_N reaches the element through one inverter and OSCF_R through two, so
* these gate loads and the drawn wire to align_logic slow the rise of OSCS_N
* by about the fall of oscf_n; the third load is one nmos gate, to centre the
* falling threshold of the drawn analog part over the corners (with four
* full loads it lay 35 ps late at tt, with two 27 ps early at ss_cold)
xnload0 oscs_load0 OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpload0 oscs_load0 OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnload1 oscs_load1 OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpload1 oscs_load1 OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnload2 oscs_load2 OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
