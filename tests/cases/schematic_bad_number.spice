* XN has a width that is no number
.subckt BAD A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=abc l=0.13u
.ends BAD
