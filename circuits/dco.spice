* five-stage current-starved ring, enabled at its last stage

.subckt dco_stage IN OUT VBN VBP VTUNE VDDA VSSA
* starve pair mirrors the 30 uA bias diodes one to one; at l=0.25 each
* device's current spread by 5 to 8 % over local mismatch, and at l=0.5 (pmos)
* and l=1 (nmos) by about 2 %, for twice the gate charge that a starting ring
* pulls off VBN and VBP
* switches sized with the node load; at mid-swing they leave the starve devices
* up to 90 mV below their knee at ss_cold, a loss common to both rings
* vtune device long and narrow, a few percent of the nmos current
* the drawn ring's wiring puts 18 to 29 fF on each node, so the mim load
* is only what sets Ts near 13.2 ns at tt on the extracted analog part
xmps p VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmp OUT IN p VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn OUT IN s VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xmns s VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnt s VTUNE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcl OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends dco_stage

.subckt dco EN VBN VBP VTUNE CTL0 CTL1 CTL2 CTL3 OUT VDDA VSSA

* stages 1 to 4
x1 n5 n1 VBN VBP VTUNE VDDA VSSA dco_stage
x2 n1 n2 VBN VBP VTUNE VDDA VSSA dco_stage
x3 n2 n3 VBN VBP VTUNE VDDA VSSA dco_stage
x4 n3 n4 VBN VBP VTUNE VDDA VSSA dco_stage

* stage 5, starved nand; EN low holds n5 high and the ring static
* while static, xmn5 leaves m5 charged near 1.6 V, so the first fall of n5 is
* slower and the first OUT edge about 20 ps late, alike in both rings; a device
* that clears m5 would discharge n5 through xmn5 and start the ring
* series pair at twice a switch's width, so the pull-down matches stages 1 to 4
* no trim units here, so both dcos start alike whatever their codes
xmp5s p5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 as=1.3 ad=1.3 ps=9.58 pd=9.58
xmp5 n5 n4 p5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmp5e n5 EN p5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn5 n5 n4 m5 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn5e m5 EN s5 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmn5s s5 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn5t s5 VTUNE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcl5 n5 VSSA sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* keeper, holds n5 high while EN is low whatever the bias; with IREF
* stopped every starve device is off, and at ff_hot n5 came to rest at 0.9 V
* with the output buffer and the detector's inputs drawing 104 uA; short, so
* that it is off early in the rise of EN and loads EN least (at l=1 it held
* the first edge back by 39 ps at ss_cold, at l=0.15 by 14 ps)
xmp5k n5 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer, three inverters rising in size, so that OUT reaches the
* elements in 0.16 to 0.23 ns from 10 to 90 % over the corners, where one
* inverter on n5's slow swing gave 0.65 ns at tt and the input stages'
* threshold mismatch became tens of ps of decision skew; the first is small,
* to load n5 least, and low-vt, because at ss_cold a regular-vt inverter has
* barely any overdrive near its trip point on n5's first slow fall (enable to
* first edge 2.54 ns at ss_cold, against 2.18 ns low-vt); its low-vt nmos, at
* 0.5 um, keeps OUT's duty at 49 to 52 % over the corners (0.84 um gave
* 46.5 % at ff_hot, 0.42 um 52.2 % at ss_cold)
xmpa oa n5 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xmna oa n5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmpb ob oa VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnb ob oa VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpo OUT ob VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmno OUT ob VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim control, cap on with its CTL bit high
xmpc0 cb0 CTL0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc0 cb0 CTL0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmpc1 cb1 CTL1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc1 cb1 CTL1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmpc2 cb2 CTL2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc2 cb2 CTL2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmpc3 cb3 CTL3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmnc3 cb3 CTL3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* trim units, gate on the ring node, channel tied to cb; a unit moves the
* period by about 44 ps at tt and 46 ps at ss (1.8 V, 27 C), its off-state
* overlap included, so the top codes reach the rings' offset over mismatch
* 8:4:2:1 spread over stages one to four so no stage carries a whole bit
xmu0_0 cb0 n2 cb0 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu1_0 cb1 n1 cb1 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu1_1 cb1 n3 cb1 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu2_0 cb2 n1 cb2 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu2_1 cb2 n2 cb2 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu2_2 cb2 n3 cb2 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu2_3 cb2 n4 cb2 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_0 cb3 n1 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_1 cb3 n1 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_2 cb3 n2 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_3 cb3 n2 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_4 cb3 n3 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_5 cb3 n3 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_6 cb3 n4 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78
xmu3_7 cb3 n4 cb3 VSSA sky130_fd_pr__nfet_01v8 w=1.1 l=0.18 as=0.319 ad=0.319 ps=2.78 pd=2.78

.ends dco
