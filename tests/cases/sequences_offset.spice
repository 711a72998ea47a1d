* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, but settles high_miss of VDDH below VDDH with A high and low_miss
* of VDDH above VSS with A low.

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2
+ ? (1 - high_miss) * V(VDDH,VSS) : low_miss * V(VDDH,VSS)
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
.ends LSUP_X1
