Energy of one period: C1 VDD^2 + C2 VDDH^2 = 1 pF * 1.44 V^2 + 0.5 pF * 4 V^2 = 3.44 pJ

* VDD charges C1 through R while A is above 0.9 V, and VDDH charges C2 through
* R while A is below 0.3 V. Each capacitor is discharged to ground in the
* other state, so each supply gives C V^2 once per period, whatever R is. The
* charging starts 25 ps after A crosses 0.6 V, inside the measured period.
.model closed_high sw vt=0.9 ron=1 roff=1e12
.model closed_low sw vt=-0.3 ron=1 roff=1e12
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
EX x 0 a 0 1

R1 vdd n1 {r}
S1 n1 c1 a 0 closed_high
C1 c1 0 1p
S2 c1 d1 0 a closed_low
RD1 d1 0 100

R2 vddh n2 {r}
S3 n2 c2 0 a closed_low
C2 c2 0 0.5p
S4 c2 d2 a 0 closed_high
RD2 d2 0 100

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
