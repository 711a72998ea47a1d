* Stand-in for LSUP_X1 with a device line that ngspice cannot read
.subckt LSUP_X1 A X VDD VDDH VSS
XBROKEN X A VSS no_such_model w=1u
.ends LSUP_X1
