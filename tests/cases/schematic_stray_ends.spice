* the second .ends closes nothing
.subckt BAD A Y VDD VSS
.ends BAD
.ends BAD
