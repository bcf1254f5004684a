* replica bias for the current-starved stages

.subckt replica_bias IREF VBN VBP VDDA VSSA

* input diode, IREF through a replica of the stage's nmos switch
xmnsw0 IREF VDDA nref VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmnd0 nref IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58

* x3 into the pmos diode from three copies of the input device, so the
* ratio holds where narrow devices shift vth; VBP is taken below its switch replica
* both output diodes carry the full stage current, so the charge that a
* starting ring pulls off its bias lines settles within one stage delay
xmn1a na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmn1b na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmn1c na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmnsw1 VBP VDDA na VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmpsw1 VBP VSSA pa VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpd1 pa VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 as=1.3 ad=1.3 ps=9.58 pd=9.58

* x1 back into the nmos diode that gives VBN
xmp2 pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmpsw2 VBN VSSA pb VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmnsw2 VBN VDDA nb VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmnd2 nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58

* bypass
xcbn VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcbp VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends replica_bias
