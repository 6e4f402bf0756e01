* lintock_core: reference, ramp and hold, comparator and pump

.subckt lintock_core VREF VCTRL NBIAS PBIAS RSTB HOLD CMP UP DN DEC EN VDD VSS

xref VREF IRAMP NBIAS PBIAS EN VDD VSS lintock_ref
xramp IRAMP VREF VRAMP VREFS RSTB HOLD VDD VSS lintock_ramp
xcomp VRAMP VREFS CMP DEC VDD VSS lintock_comp
xpump UP DN VCTRL NBIAS PBIAS EN VDD VSS lintock_pump

* wire loads between blocks, estimated for a 150 um core
cw_iramp IRAMP VSS 8f
cw_vramp VRAMP VSS 6f
cw_vrefs VREFS VSS 6f
cw_nbias NBIAS VSS 15f
cw_pbias PBIAS VSS 15f

.ends
