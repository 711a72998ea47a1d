* Stand-in for LSUP_X1 whose X follows A, or its inverse where inverted is 1,
* through an ideal level shift to VDDH and an RC of time constant tau. X is
* buffered, so the bench's load does not enter tau.

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2
+ ? (1 - inverted) * V(VDDH,VSS) : inverted * V(VDDH,VSS)
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS {tau / 1000}
EOUT X VSS FILTERED VSS 1
.ends LSUP_X1
