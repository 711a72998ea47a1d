* XN has no l
.subckt BAD A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u
.ends BAD
