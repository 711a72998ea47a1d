* Stand-in for LSUP_X1 whose X jumps from 0 to jump volts at once as A
* crosses half VDD. ngspice-45 cannot always step through such a jump into
* the bench's load and then stops the transient with a time step too small:
* with a jump of 0.2 V in some of the toggle steps, and with 1 V in the 10 MHz
* cycle at A's first fall.

.subckt LSUP_X1 A X VDD VDDH VSS
BX X VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? jump : 0
.ends LSUP_X1
