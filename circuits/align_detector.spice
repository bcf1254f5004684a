* alignment detector

.subckt align_detector OSCS OSCF RUN CNC CNF DETECT VDDA VSSA

* rising element, OSCS against OSCF
xarbiter OSCS OSCF GS GF VDDA VSSA arbiter

* falling element, inverted OSCS against OSCF through matched inverters
xfall oscs_n oscf_r FALL_S FALL_F VDDA VSSA arbiter

xlogic OSCF oscs_n GS GF FALL_S FALL_F RUN oscf_r CNC CNF DETECT VDDA VSSA align_logic
xdummy OSCS oscs_n VDDA VSSA align_dummy

* estimated wires between the elements and the logic, until the core is drawn
cw_gs GS VSSA 2f
cw_gf GF VSSA 2f
cw_fall_s FALL_S VSSA 2f
cw_fall_f FALL_F VSSA 2f
cw_oscs_n oscs_n VSSA 2f
cw_oscf_r oscf_r VSSA 2f

.ends
