* XN names a model the kit does not have
.subckt BAD A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN Y A VSS VSS nokit_nmos w=0.5u l=0.13u
.ends BAD
