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

.subckt align_nand3 a b c y vdd vss wn=0.63 wp=0.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends

.subckt align_logic OSCF_B OSCS_N GS GF FALL_S FALL_F RUN CNC DETECT VDDA VSSA

* delay d
* one long stage with a weak pmos, so the rising edge of oscf_d is the slow one
* its drawn node loads set D, about 1.6 ns at ss_cold with l=0.5; at l=1.5
* they stretched it from 1.4 ns on the schematic to 3.3 ns
xdelay1 OSCF_B delay1 VDDA VSSA align_inv wn=0.42 wp=0.42
xdelay2 delay1 delay2 VDDA VSSA align_inv wn=0.42 wp=0.42 l=0.5
xdelay3 delay2 oscf_dn VDDA VSSA align_inv wn=0.42 wp=0.42
xdelay4 oscf_dn oscf_d VDDA VSSA align_inv wn=0.42 wp=0.42

* end of the decision window, after oscf_d rises; a late grant reaches DETECT
* about 0.9 ns after the decision at ss_cold with the drawn loads, so the
* window's long stage is l=1 (1.9 ns there), where l=0.5 (1.1 ns) closed it on
* a grant resolved 2.1 ns after the edges
xclose1 oscf_d close1 VDDA VSSA align_inv wn=0.42 wp=0.42
xclose2 close1 close2 VDDA VSSA align_inv wn=0.42 wp=0.42 l=1
xclose3 close2 close_n VDDA VSSA align_inv wn=0.42 wp=0.42

* first delayed edge
* while RUN is low this follows oscf_d, which is low with the oscillator stopped
xfirst oscf_dn first_n first VDDA VSSA align_nand2 wn=0.42 wp=0.42
xfirst_n RUN first first_n VDDA VSSA align_nand2 wn=0.42 wp=0.42

* second oscf edge onward
* set when OSCF_B rises with first set and oscf_dn still high, which the first
* edge never gives because first rises only after oscf_dn has fallen
xsecond_set first oscf_dn OSCF_B second_set_n VDDA VSSA align_nand3 wn=0.63 wp=0.42
xsecond second_set_n second_n second VDDA VSSA align_nand2 wn=0.42 wp=0.42
xsecond_n RUN second second_n VDDA VSSA align_nand2 wn=0.42 wp=0.42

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

* decision, static: GS and (c or second), or FALL_F and OSCS_N
* at the first edge c stands for GS, so a grant that C counts is decided as S and
* a grant after the first delayed edge, which C does not count, is not
* OSCS_N rises one inverter after OSCS falls, before GS follows it down, so the
* decision does not dip when OSCS falls after an OSCF edge that found it high
xnd_gs decide_n GS pull_gs VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd_c pull_gs c VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd_second pull_gs second VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd_fall decide_n FALL_F pull_fall VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd_oscs pull_fall OSCS_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd_gs push_gs GS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd_c push_c c VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd_second push_gs second push_c VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd_fall decide_n FALL_F push_gs VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd_oscs decide_n OSCS_N push_gs VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdecide decide_n decide VDDA VSSA align_inv wn=0.42 wp=0.84

* decision latch
* transparent for a delay d from oscf_d rising, or less if OSCF falls first, and
* holding until the next edge, so OSCS moving again late in the OSCF high phase
* cannot reach DETECT
xopen_n oscf_d close_n OSCF_B open_n VDDA VSSA align_nand3 wn=0.63 wp=0.42
xopen open_n open VDDA VSSA align_inv wn=0.42 wp=0.42
xnpass decide open latch VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppass decide open_n latch VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch latch RUN detect_n VDDA VSSA align_nand2 wn=0.42 wp=0.42
xpk1 keep_p detect_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpk2 latch open keep_p VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk2 latch open_n keep_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnk1 keep_n detect_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdetect detect_n DETECT VDDA VSSA align_inv wn=0.42 wp=0.84

* GF carries the gate load of GS (xgate, xpc3 with xnc3, and the decision gate)
xspare_gf1 GF spare_gf1 VDDA VSSA align_inv wn=0.42 wp=0.42
xspare_gf2 GF spare_gf2 VDDA VSSA align_inv wn=0.42 wp=0.42
xspare_gf3 GF spare_gf3 VDDA VSSA align_inv wn=0.42 wp=0.84
* FALL_S carries the gate load of FALL_F
xspare_fall FALL_S spare_fall VDDA VSSA align_inv wn=0.42 wp=0.84

.ends
