Three input edges: with A first low one full period from 50.05 ns to 150.05 ns, with A first high none

* The test sets A's first level and the gain by which X follows A. With a gain
* of 1, d1 and d2 are the 0.04 ns from A's 50% to its 90% point, and rise and
* fall are 0.08 ns.
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 PWL(0 {first} 50n {first} 50.1n {second} 100n {second} 100.1n {first} 150n {first} 150.1n {second})
EX x 0 a 0 {gain}

.control
set num_threads=1
tran 10p 160n 0 100p
write cycle.raw
quit
.endc
.end
