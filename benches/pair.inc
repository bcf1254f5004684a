* dco pair: both rings and the shared bias from START and STOP

.include core.inc
.include static_codes.inc

.param tstart=5n tstop=5n

* start and stop, 100 ps edges
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+100p} {vdd})

* run from a kit buffer, as the controller drives it
vrun run_src 0 pwl(0 0 1n 0 1.1n {vddd})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

.save v(xcore.ens) v(xcore.enf)
