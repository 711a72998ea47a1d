LSUP_X1 supply sequences: each supply first, VDD dropped and restored, both together, 10 fF load

* VVDD and VVDDH carry the cell's current only. A has a source of its own,
* which repeats the VDD waveform with A high and stays at 0 with A low. The
* three waveforms are set for each transient in the control lines below.
VVDD vdd 0 PWL(0 0 1u 0)
VVDDH vddh 0 PWL(0 0 1u 0)
VA a 0 PWL(0 0 1u 0)
XDUT a x vdd vddh 0 LSUP_X1
CLOAD x 0 10f

.csparam vdd_level = {vdd}
.csparam vddh_level = {vddh}

* Every transient takes steps of at most 100 ps, because with 1 ns steps a
* correct latch flip in LSUP_X1 showed a spike on a thick-oxide node. trtol is
* lowered from 7 to 1, as in the other transient benches.
.option reltol=1e-4
.option trtol=1

.control
set num_threads=1
set vdd_up = $&vdd_level
set vddh_up = $&vddh_level

* Each sequence runs with A high and then with A low, and each transient is
* written to SEQUENCE_a_LEVEL.raw. settled is 1 in the last 10% of every hold.
* Every plot is destroyed before the next transient, because a transient that
* fails can leave the previous plot current, which may end at the same time.
* A transient that ends short of its stop time is not written, and the deck
* stops there. The end is compared within 0.1%, because ngspice's last time
* point can lie a rounding error short of the stop time.

* 1. VDDH up first
* VDDH comes up from 0 in 100 ns, because an operating point with VDDH
* already up would leave the unwritten latch to the solver, which may hold it
* at its midpoint. The holds with one supply off in sequences 1 and 2 last
* 500 ns rather than 1 us, to shorten the run.
set vdd_wave = ( 0 0 600n 0 1.6u $vdd_up 2.6u $vdd_up )
alter @vvdd[pwl] = [ $vdd_wave ]
alter @vvddh[pwl] = [ 0 0 100n $vddh_up 2.6u $vddh_up ]
foreach level high low
  strcmp other $level high
  if $other eq 0
    alter @va[pwl] = [ $vdd_wave ]
  else
    alter @va[pwl] = [ 0 0 2.6u 0 ]
  end
  destroy all
  tran 1n 2.6u 0 100p
  set finished = 0
  if abs(time[length(time) - 1] - 2.6u) le 1e-3 * 2.6u
    set finished = 1
  end
  if $finished eq 0
    echo no sequence: vddh_first with A $level stopped short of 2.6 us
    quit
  end
  let settled = (time ge 550n and time le 600n) or (time ge 2.5u and time le 2.6u)
  write vddh_first_a_{$level}.raw
end

* 2. VDD up first
* VDD comes up from 0 in 100 ns, as VDDH does in sequence 1.
set vdd_wave = ( 0 0 100n $vdd_up 2.6u $vdd_up )
alter @vvdd[pwl] = [ $vdd_wave ]
alter @vvddh[pwl] = [ 0 0 600n 0 1.6u $vddh_up 2.6u $vddh_up ]
foreach level high low
  strcmp other $level high
  if $other eq 0
    alter @va[pwl] = [ $vdd_wave ]
  else
    alter @va[pwl] = [ 0 0 2.6u 0 ]
  end
  destroy all
  tran 1n 2.6u 0 100p
  set finished = 0
  if abs(time[length(time) - 1] - 2.6u) le 1e-3 * 2.6u
    set finished = 1
  end
  if $finished eq 0
    echo no sequence: vdd_first with A $level stopped short of 2.6 us
    quit
  end
  let settled = (time ge 550n and time le 600n) or (time ge 2.5u and time le 2.6u)
  write vdd_first_a_{$level}.raw
end

* 3. VDD dropped and restored
* Both supplies are up at the operating point, where A has written the latch.
set vdd_wave = ( 0 $vdd_up 100n 0 1.1u 0 1.2u $vdd_up 2.2u $vdd_up )
alter @vvdd[pwl] = [ $vdd_wave ]
alter @vvddh[pwl] = [ 0 $vddh_up 2.2u $vddh_up ]
foreach level high low
  strcmp other $level high
  if $other eq 0
    alter @va[pwl] = [ $vdd_wave ]
  else
    alter @va[pwl] = [ 0 0 2.2u 0 ]
  end
  destroy all
  tran 1n 2.2u 0 100p
  set finished = 0
  if abs(time[length(time) - 1] - 2.2u) le 1e-3 * 2.2u
    set finished = 1
  end
  if $finished eq 0
    echo no sequence: vdd_drop with A $level stopped short of 2.2 us
    quit
  end
  let settled = (time ge 1u and time le 1.1u) or (time ge 2.1u and time le 2.2u)
  write vdd_drop_a_{$level}.raw
end

* 4. Both together
set vdd_wave = ( 0 0 1u $vdd_up 2u $vdd_up )
alter @vvdd[pwl] = [ $vdd_wave ]
alter @vvddh[pwl] = [ 0 0 1u $vddh_up 2u $vddh_up ]
foreach level high low
  strcmp other $level high
  if $other eq 0
    alter @va[pwl] = [ $vdd_wave ]
  else
    alter @va[pwl] = [ 0 0 2u 0 ]
  end
  destroy all
  tran 1n 2u 0 100p
  set finished = 0
  if abs(time[length(time) - 1] - 2u) le 1e-3 * 2u
    set finished = 1
  end
  if $finished eq 0
    echo no sequence: together with A $level stopped short of 2 us
    quit
  end
  let settled = time ge 1.9u and time le 2u
  write together_a_{$level}.raw
end
quit
.endc
.end
