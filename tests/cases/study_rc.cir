* Small RC step for the study raw-file tests, run by the tests into their own folder
VIN in 0 PULSE(0 1 1n 100p 100p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 50p 4n 0 50p
write rc.raw v(in) v(out)
quit
.endc
.end
