* lintock_core: reference, ramp and hold, comparator and pump

.subckt lintock_core VREF VCTRL NBIAS PBIAS RSTB HOLD CMP UP DN DEC EN RANGE VDD VSS
xref VREF IRAMP NBIAS PBIAS EN VDD VSS lintock_ref
xramp IRAMP VREF VRAMP VREFS RSTB HOLD VDD VSS lintock_ramp
xcomp VRAMP VREFS CMP DEC VDD VSS lintock_comp
xpump UP DN VCTRL NBIAS PBIAS EN RANGE VDD VSS lintock_pump
.ends
