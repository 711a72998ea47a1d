* a continuation line with no line before it
+ w=0.5u l=0.13u
.subckt BAD A Y VDD VSS
.ends BAD
