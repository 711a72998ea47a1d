* Stand-in for ISOLO_X1 that clamps X but draws 1 uA per volt of A below VDD from VDD
.subckt ISOLO_X1 A ISO X VDD VSS
RCLAMP X VSS 1k
GLEAK VDD VSS VDD A 1u
RPULL A VDD 1g
RISO ISO VSS 1g
.ends ISOLO_X1
