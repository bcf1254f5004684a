* alignment detector

.subckt align_detector OSCS OSCF RUN CNC CNF DETECT VDDA VSSA

* rising element, OSCS against OSCF
xarbiter OSCS OSCF GS GF VDDA VSSA arbiter

* falling element, inverted OSCS against OSCF, with the input stages of both
xfront OSCS OSCF OSCS_N OSCF_B CNF FALL_S FALL_F VDDA VSSA align_fall

xlogic OSCF_B OSCS_N GS GF FALL_S FALL_F RUN CNC DETECT VDDA VSSA align_logic

* wires between the elements and the logic as hestoa_core draws them
* (extracted wiring less that inside vernier_core and align_logic)
cw_gs GS VSSA 8.0f
cw_gf GF VSSA 9.1f
cw_fall_s FALL_S VSSA 6.9f
cw_fall_f FALL_F VSSA 4.7f
cw_oscs_n OSCS_N VSSA 6.7f
cw_oscf_b OSCF_B VSSA 6.4f
cw_cnf CNF VSSA 19.5f

.ends
