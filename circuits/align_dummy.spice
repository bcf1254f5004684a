* load on OSCS matching the oscf input stage of align_logic

.subckt align_dummy OSCS VDDA VSSA

* input inverter
xnin oscs_n OSCS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpin oscs_n OSCS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* its two loads
xnbuf oscs_b oscs_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpbuf oscs_b oscs_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnout oscs_out oscs_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpout oscs_out oscs_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends
