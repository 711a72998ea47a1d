* Stand-in for ISOLO_X1 that ignores ISO, X follows A, and draws 1 uA per volt of A from VDD
.subckt ISOLO_X1 A ISO X VDD VSS
EFOLLOW X VSS A VSS 1
GLEAK VDD VSS A VSS 1u
RPULL A VDD 1g
RISO ISO VSS 1g
.ends ISOLO_X1
