* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, beside a loop that has no steady state. The loop is enabled while
* A is low and VDD and VDDH both lie between 20% and 80% of their levels,
* which happens in the last transient only, after one with the same stop time.
* ngspice then stops the transient with a time step too small.

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
BLOOP LOOP VSS V = V(A,VSS) < V(VDD,VSS) / 2 && V(VDD,VSS) > 0.2 * vdd && V(VDD,VSS) < 0.8 * vdd
+ && V(VDDH,VSS) > 0.2 * vddh && V(VDDH,VSS) < 0.8 * vddh && V(NODE,VSS) < 0.5 ? 1 : 0
RLOOP LOOP NODE 1k
CNODE NODE VSS 10f
.ends LSUP_X1
