* Stand-in for LSUP_X1 whose X follows A through a 10 ps RC, but rises to
* swing volts only

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? swing : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
.ends LSUP_X1
