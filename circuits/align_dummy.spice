* oscs input stage, the same load on OSCS as align_logic's input stage on OSCF

.subckt align_dummy OSCS OSCS_N VDDA VSSA

* input inverter, a copy of xin in align_logic
xnin OSCS_N OSCS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpin OSCS_N OSCS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* copies of the loads of oscf_n, xbuf and xcnf
xnbuf oscs_b OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpbuf oscs_b OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnout oscs_out OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpout oscs_out OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* delay load
* OSCS_N reaches the falling element through one inverter and OSCF_R through two,
* so two more gate loads slow the rise of OSCS_N by about 23 ps at tt to match
xnload0 oscs_load0 OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpload0 oscs_load0 OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnload1 oscs_load1 OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpload1 oscs_load1 OSCS_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends
