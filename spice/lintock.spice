* lintock: trim array, core and ring, with the logic's ports
* lintock_core comes from the cells that signoff gives: its extraction once drawn, else spice/lintock_core.spice

.subckt lintock EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK DEC RSTB HOLD CMP UP DN VDD VSS

xtrim VDD VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS lintock_trim
xcore VREF VCTRL NBIAS PBIAS RSTB HOLD CMP UP DN DEC EN RANGE VDD VSS lintock_core
xvco VCTRL PBIAS EN RANGE CLK VDD VSS lintock_vco

* wire loads from the trim array and to the ring, estimated
cw_vref VREF VSS 12f
cw_vctrl VCTRL VSS 10f
cw_pbias_vco PBIAS VSS 10f

.ends
