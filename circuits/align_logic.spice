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

.subckt align_logic OSCF GS GF RUN CNC CNF DETECT VDDA VSSA

* oscf buffers
* align_dummy copies this input stage onto OSCS
xin OSCF oscf_n VDDA VSSA align_inv wn=0.42 wp=0.84
xbuf oscf_n oscf_b VDDA VSSA align_inv wn=0.42 wp=0.42
xcnf oscf_n CNF VDDA VSSA align_inv wn=0.42 wp=0.84

* delay d
xdelay1 oscf_b delay1 VDDA VSSA align_inv wn=0.42 wp=0.42
xdelay2 delay1 delay2 VDDA VSSA align_inv wn=0.42 wp=0.84 l=1.3
xdelay3 delay2 oscf_dn VDDA VSSA align_inv wn=0.42 wp=0.42
xdelay4 oscf_dn oscf_d VDDA VSSA align_inv wn=0.42 wp=0.42

* seen, set by GS inside the window from oscf_b rising to oscf_d rising
* seen_n is pulled low straight from the stack, so a short overlap of GS and the
* window is enough to set it
* its keeper is clocked off while the window is open and while the reset pulls up, so
* it never fights either
xpr1 seen_n oscf_b reset_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpr2 reset_p oscf_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xprun seen_n RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns1 seen_n oscf_b set1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns2 set1 GS set2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns3 set2 oscf_dn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xseen seen_n seen VDDA VSSA align_inv wn=0.42 wp=0.42
xpk_seen1 keep_seen_p seen VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk_seen2 seen_n oscf_dn keep_seen_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk_seen2 seen_n oscf_b keep_seen_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk_seen1 keep_seen_n seen VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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
xdetect detect_n DETECT VDDA VSSA align_inv wn=0.42 wp=0.84

* first delayed edge
* while RUN is low this follows oscf_d, which is low with the oscillator stopped
xfirst oscf_dn first_n first VDDA VSSA align_nand2 wn=0.42 wp=0.42
xfirst_n RUN first first_n VDDA VSSA align_nand2 wn=0.42 wp=0.42

* node c, cleared once the first delayed edge finds GS low
xc RUN c_n c VDDA VSSA align_nand2 wn=0.42 wp=0.42
xpc1 c_n c VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc2 c_n first_n clear_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc3 clear_p GS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc1 c_n c clear_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc2 clear_n first_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc3 clear_n GS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* coarse count gate
xgate GS c cnc_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xcnc cnc_n CNC VDDA VSSA align_inv wn=0.42 wp=0.84

* GF carries the same gate load as GS
xpspare1 spare_n oscf_b spare_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpspare2 spare_p oscf_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnspare1 spare_n oscf_b spare1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnspare2 spare1 GF spare2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnspare3 spare2 oscf_dn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpspare3 spare_c c VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpspare4 spare_c first_n spare_clear_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpspare5 spare_clear_p GF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnspare4 spare_c c spare_clear_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnspare5 spare_clear_n first_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnspare6 spare_clear_n GF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xspare_gate GF c spare_gate VDDA VSSA align_nand2 wn=0.42 wp=0.42

.ends
