* vernier core: both rings, the rising-edge arbiter, and the falling element
* with its input stages, drawn as one cell by layout/vernier_core.py; align_logic
* stays outside, on OSCF_B, OSCS_N and the four grants

.subckt vernier_core ENS ENF VBN VBP VTUNE_S VTUNE_F
+ CTL_S0 CTL_S1 CTL_S2 CTL_S3 CTL_F0 CTL_F1 CTL_F2 CTL_F3
+ OSCS OSCF OSCS_N OSCF_B CNF GS GF FALL_S FALL_F VDDA VSSA

xslow ENS VBN VBP VTUNE_S CTL_S0 CTL_S1 CTL_S2 CTL_S3 OSCS VDDA VSSA dco
xfast ENF VBN VBP VTUNE_F CTL_F0 CTL_F1 CTL_F2 CTL_F3 OSCF VDDA VSSA dco

xarbiter OSCS OSCF GS GF VDDA VSSA arbiter
xfront OSCS OSCF OSCS_N OSCF_B CNF FALL_S FALL_F VDDA VSSA align_fall

.ends
