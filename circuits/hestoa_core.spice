* hestoa analog core

.subckt hestoa_core START STOP RUN IREF VTUNE_S VTUNE_F
+ CTL_S0 CTL_S1 CTL_S2 CTL_S3 CTL_F0 CTL_F1 CTL_F2 CTL_F3
+ CNC CNF DETECT VDDA VSSA

xbias IREF VBN VBP VDDA VSSA replica_bias

xstart START RUN ENS VDDA VSSA edge_pulse
xstop STOP RUN ENF VDDA VSSA edge_pulse

xslow ENS VBN VBP VTUNE_S CTL_S0 CTL_S1 CTL_S2 CTL_S3 OSCS VDDA VSSA dco
xfast ENF VBN VBP VTUNE_F CTL_F0 CTL_F1 CTL_F2 CTL_F3 OSCF VDDA VSSA dco

xdetector OSCS OSCF RUN CNC CNF DETECT VDDA VSSA align_detector

* bias lines across the core, until it is drawn
cw_vbn VBN VSSA 10f
cw_vbp VBP VSSA 10f

.ends hestoa_core
