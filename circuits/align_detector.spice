* alignment detector

.subckt align_detector OSCS OSCF RUN CNC CNF DETECT VDDA VSSA

xarbiter OSCS OSCF GS GF VDDA VSSA arbiter
xlogic OSCF GS GF RUN CNC CNF DETECT VDDA VSSA align_logic
xdummy OSCS VDDA VSSA align_dummy

* estimated wire from the arbiter to the logic, until the core is drawn
cw_gs GS VSSA 2f
cw_gf GF VSSA 2f

.ends
