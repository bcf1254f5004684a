* mutual exclusion element with current reuse
* devices are listed in mirror pairs, s side first

.subckt arbiter RS RF GS GF VDDA VSSA

* cross-coupled nand pair
* with both inputs high each half is an inverter from lock_f to lock_s (and back),
* and one current runs from VDDA through the pmos xps_fb, the nmos xns_in and the
* nmos xns_fb to VSSA (xpf_fb, xnf_in, xnf_fb on the f side); the cross-coupled
* pmos and nmos of a half carry the same current, so the loop gain near the
* metastable point is (gm_p + gm_n) / C for that one current
* low-vt nmos keep that gain up at ss_cold, where they roughly halve the
* resolution time of sub-ps lags
xps_in lock_s RS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf_in lock_f RF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xps_fb lock_s lock_f VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf_fb lock_f lock_s VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_in lock_s RS stack_s VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf_in lock_f RF stack_f VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_fb stack_s lock_f VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf_fb stack_f lock_s VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* metastability filter
* the pmos source sits on the other lock node, so a grant rises only once the two
* lock nodes are a threshold apart
xps_filter filter_s lock_s lock_f VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf_filter filter_f lock_f lock_s VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_filter filter_s lock_s VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf_filter filter_f lock_f VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output drivers
xps_inv grant_sn filter_s VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf_inv grant_fn filter_f VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_inv grant_sn filter_s VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf_inv grant_fn filter_f VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xps_out GS grant_sn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf_out GF grant_fn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_out GS grant_sn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf_out GF grant_fn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends
