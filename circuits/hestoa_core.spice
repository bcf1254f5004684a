* hestoa analog core

.subckt hestoa_core START STOP RUN IREF VTUNE_S VTUNE_F
+ CTL_S0 CTL_S1 CTL_S2 CTL_S3 CTL_F0 CTL_F1 CTL_F2 CTL_F3
+ CNC CNF DETECT VDDA VSSA

xbias IREF VBN VBP VDDA VSSA replica_bias

xstart START RUN ENS VDDA VSSA edge_pulse
xstop STOP RUN ENF VDDA VSSA edge_pulse

* both rings, both elements and their input stages, drawn as one cell
xvernier ENS ENF VBN VBP VTUNE_S VTUNE_F CTL_S0 CTL_S1 CTL_S2 CTL_S3 CTL_F0 CTL_F1 CTL_F2 CTL_F3
+ OSCS OSCF OSCS_N OSCF_B CNF GS GF FALL_S FALL_F VDDA VSSA vernier_core

* decision logic beside the core
xlogic OSCF_B OSCS_N GS GF FALL_S FALL_F RUN CNC DETECT VDDA VSSA align_logic

.ends hestoa_core
