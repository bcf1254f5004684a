* replica bias for the current-starved stages

.subckt replica_bias IREF VBN VBP VDDA VSSA

* input diode, IREF through a replica of the stage's nmos switch
* x6 mirror of long units, sized for matching alone; the bias is static, so
* their gate area costs nothing when a ring starts
xmnsw0 IREF VDDA nref VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmnd0 nref IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* x6 into two pmos diodes, each a replica of one stage's starve device and
* switch at the stage's 30 uA; two in parallel cut their mismatch against
* the rings and halve the dip that a starting ring's gate charge leaves on
* the line; VBP is taken below the switch replicas
xmn1a na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1b na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1c na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1d na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1e na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1f na IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmnsw1a VBP VDDA na VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmnsw1b VBP VDDA na VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmpsw1a VBP VSSA pa VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpsw1b VBP VSSA pa VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpd1a pa VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmpd1b pa VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58

* x1 back into two nmos diodes that give VBN
xmp2a pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmp2b pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmpsw2a VBN VSSA pb VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpsw2b VBN VSSA pb VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmnsw2a VBN VDDA nb VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmnsw2b VBN VDDA nb VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmnd2a nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnd2b nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bypass
xcbn VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcbp VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends replica_bias
