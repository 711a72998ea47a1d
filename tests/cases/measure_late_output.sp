Output that passes its 90% level 0.25 ns after its late ramp starts, against the settled window from 194.92 ns

* A holds high from 150.1 ns to 199.9 ns, an edge's 0.1 ns before it leaves
* its band, so its settled window runs from 194.92 ns. X rises to 80% of its
* swing, 1.82 V, by 151.2 ns and stays there until the time the test sets, then
* ramps to 2.0 V in 0.5 ns. A ramp from 194.4 ns ends before the window, so the
* 90% level is 1.91 V, X passes it at 194.65 ns, and d1 is 44.6 ns. A ramp from
* 194.7 ns leaves X at 1.899 V at 194.92 ns, and the window's mean of 1.997 V
* puts the 90% level at 1.907 V, which X passes 23 ps inside the window.
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
VX x 0 PWL(0 1.1 50.2n 1.1 51.2n 2.0 100.3n 2.0 102.3n 1.1 150.2n 1.1 151.2n 1.82 {late} 1.82
+ {late + 0.5e-9} 2.0 200.3n 2.0 202.3n 1.1 250.2n 1.1 251.2n 2.0)

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
