* Stand-in for LSUP_X1 whose X never leaves VSS
.subckt LSUP_X1 A X VDD VDDH VSS
RSTUCK X VSS 1k
CINPUT A VSS 2f
RVDD VDD VSS 1g
RVDDH VDDH VSS 1g
.ends LSUP_X1
