* alignment detector logic

* gates
.subckt align_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* input a sits next to the output in the nmos stack
.subckt align_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt align_nand3 a b c y vdd vss wn=0.84 wp=0.63
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt align_logic OSCF GS GF RUN CNC CNF DETECT VDDA VSSA

* oscf buffers
* align_dummy copies this input stage onto OSCS
xin OSCF oscf_n VDDA VSSA align_inv wn=0.42 wp=0.84
xbuf oscf_n oscf_b VDDA VSSA align_inv wn=0.42 wp=0.84
xcnf oscf_n CNF VDDA VSSA align_inv wn=0.64 wp=1.26

* delay d
xdelay1 oscf_b delay1 VDDA VSSA align_inv wn=0.42 wp=0.84 l=0.5
xdelay2 delay1 delay2 VDDA VSSA align_inv wn=0.42 wp=0.84 l=0.5
xdelay3 delay2 delay3 VDDA VSSA align_inv wn=0.42 wp=0.84 l=0.5
xdelay4 delay3 delay4 VDDA VSSA align_inv wn=0.42 wp=0.84 l=0.5
xdelay5 delay4 oscf_dn VDDA VSSA align_inv wn=0.42 wp=0.84
xdelay6 oscf_dn oscf_d VDDA VSSA align_inv wn=0.42 wp=0.84

* seen, set by GS inside the window from oscf_b rising to oscf_d rising
* the set is dominant, because the reset is released by the same oscf_b edge that opens the window
xset oscf_b GS oscf_dn set_n VDDA VSSA align_nand3
xseen set_n hold seen VDDA VSSA align_nand2
xph1 hold seen VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xph2 hold RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xph3 hold oscf_b hold_p VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xph4 hold_p oscf_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnh1 hold seen hold_n1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnh2 hold_n1 RUN hold_n2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnh3 hold_n2 oscf_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnh4 hold_n2 oscf_d VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decision latch
* transparent from oscf_d rising to oscf_b falling, while seen is settled
* it closes a delay d before seen is reset
xopen_n oscf_b oscf_d open_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xopen open_n open VDDA VSSA align_inv wn=0.42 wp=0.42
xnpass seen open latch VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppass seen open_n latch VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch latch RUN detect_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xpk1 keep_p detect_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk2 latch open keep_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk2 latch open_n keep_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk1 keep_n detect_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdetect detect_n DETECT VDDA VSSA align_inv wn=0.64 wp=1.26

* first delayed edge
xfirst_set oscf_d RUN first_set_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xfirst first_set_n first_n first VDDA VSSA align_nand2 wn=0.42 wp=0.42
xfirst_n RUN first first_n VDDA VSSA align_nand2 wn=0.42 wp=0.42

* node c, cleared once the first delayed edge finds GS low
xgrant_n GS grant_n VDDA VSSA align_inv wn=0.42 wp=0.84
xclear first grant_n clear_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xc RUN c_n c VDDA VSSA align_nand2 wn=0.42 wp=0.42
xc_n c clear_n c_n VDDA VSSA align_nand2 wn=0.42 wp=0.42

* coarse count gate
xgate GS c cnc_n VDDA VSSA align_nand2
xcnc cnc_n CNC VDDA VSSA align_inv wn=0.64 wp=1.26

* GF carries the same gate load as GS
xspare_set oscf_b GF oscf_dn spare_set VDDA VSSA align_nand3
xspare_inv GF spare_inv VDDA VSSA align_inv wn=0.42 wp=0.84
xspare_gate GF c spare_gate VDDA VSSA align_nand2

.ends
