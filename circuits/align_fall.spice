* falling element with its two input stages

.subckt align_fall OSCS OSCF OSCS_N OSCF_B CNF FALL_S FALL_F VDDA VSSA

xdummy OSCS OSCS_N VDDA VSSA align_dummy
xinput OSCF OSCF_R OSCF_B CNF VDDA VSSA align_input
xfall OSCS_N OSCF_R FALL_S FALL_F VDDA VSSA arbiter

.ends
