Static currents V/R: 1.2 V over 1.2 MOhm is 1000 nA and over 2.4 MOhm 500 nA, 2.0 V over 2 MOhm 1000 nA and over 8 MOhm 250 nA

* Each supply has one resistor to ground switched in while A is low and one
* while A is high. The test sets the four resistances and the input's level at
* the second operating point.
.model closed_high sw vt=0.6 ron=1 roff=1e15
.model closed_low sw vt=-0.6 ron=1 roff=1e15
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 0
.csparam high = {high_level}

S1 vdd n1 0 a closed_low
R1 n1 0 {vdd_low_r}
S2 vdd n2 a 0 closed_high
R2 n2 0 {vdd_high_r}
S3 vddh n3 0 a closed_low
R3 n3 0 {vddh_low_r}
S4 vddh n4 a 0 closed_high
R4 n4 0 {vddh_high_r}

.control
set num_threads=1
op
write a_low.op
alter va dc = $&high
op
write a_high.op
quit
.endc
.end
