# Design failures

Each entry gives what failed, its cause and the fix.

## Bias diodes without headroom

The first bias definition used a pfet_01v8 W=2 L=2 diode for PBIAS and an nfet_01v8 W=1 L=2 diode for
NBIAS. At the reference current the PMOS diode needed a gate-source voltage of 1.57 V (ss, 1.62 V) to
1.81 V (ff), so PBIAS sat 0.07 V to 0.29 V above VSS, the NMOS that fed it fell into triode at ss, and
the copy delivered only 0.79 of the reference current there. The cause was a weak long-channel PMOS at
a W/L of 1. The bias units became pfet_01v8_lvt W=8 L=1 and nfet_01v8 W=4 L=1.
