* alignment detector

.subckt align_detector OSCS OSCF RUN CNC CNF DETECT VDDA VSSA

* rising element, OSCS against OSCF
xarbiter OSCS OSCF GS GF VDDA VSSA arbiter

* falling element, inverted OSCS against OSCF, with the input stages of both
xfront OSCS OSCF OSCS_N OSCF_B CNF FALL_S FALL_F VDDA VSSA align_fall

xlogic OSCF_B OSCS_N GS GF FALL_S FALL_F RUN CNC DETECT VDDA VSSA align_logic

* estimated wires between the elements and the logic
cw_gs GS VSSA 2f
cw_gf GF VSSA 2f
cw_fall_s FALL_S VSSA 2f
cw_fall_f FALL_F VSSA 2f
cw_oscs_n OSCS_N VSSA 2f
cw_oscf_b OSCF_B VSSA 2f

.ends
