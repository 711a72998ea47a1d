* Stand-in for LSUP_X1: X follows A scaled to VDDH, with a little input capacitance
.subckt LSUP_X1 A X VDD VDDH VSS
EFOLLOW X VSS A VSS 2.75
CINPUT A VSS 2f
RVDD VDD VSS 1g
RVDDH VDDH VSS 1g
.ends LSUP_X1
