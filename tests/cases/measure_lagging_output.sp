Output 51 ns behind A, which reads as d1 of 1.4 ns to a falling X

* X follows A with a delay longer than a hold, so in the last period it falls
* from 151.0 ns to 151.5 ns, after A has risen, and rises after A has fallen.
* Only the first hold, where X is low with A, tells the two apart.
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
VX x 0 PWL(0 0 101n 0 101.5n 1.2 151n 1.2 151.5n 0 201n 0 201.5n 1.2 251n 1.2 251.5n 0)

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
