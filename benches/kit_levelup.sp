sg13g2_LevelUp transient: a 10 MHz cycle and the toggle rate, 10 fF load

* The kit's LevelUp from sg13g2_io, for the datasheet's comparison. A is
* driven by the kit inv_1's two devices from a supply of their own, so that
* VVDD and VVDDH carry the cell's current only.
VVDD vdd 0 {vdd}
VVDDH vddh 0 {vddh}
VDRIVE drive 0 {vdd}
VIN in 0 PULSE(0 {vdd} 50n 100p 100p 49.9n 100n)
XDRIVE_N a in 0 0 sg13_lv_nmos w=0.74u l=0.13u
XDRIVE_P a in drive drive sg13_lv_pmos w=1.12u l=0.13u
XDUT vdd vddh 0 a x sg13g2_LevelUp
CLOAD x 0 10f

* The lines from here on are the same in the four transient benches. Every
* transient takes steps of at most 100 ps, because with 1 ns steps a correct
* latch flip in LSUP_X1 showed a spike on a thick-oxide node. trtol is
* lowered from 7 to 1, because with the default the points near a fast turning
* point lay up to 25 ps apart. LSUP_X1's latch peaks then read 31 mV below a
* run with 2 ps steps, and the toggle rate of an RC stand-in read 1% low.
.option reltol=1e-4
.option trtol=1

.control
set num_threads=1
let input_high = @vdrive[dc]
set input_high = "$&input_high"

* Static currents
* Operating points with the driver's input held low and then high, so with A
* high and then low. They are written as .op files, which the measurement code
* reads and the stress monitor, which reads transients, does not.
op
write a_high.op
alter @vin[pulse] = [ $input_high $input_high 0 100p 100p 49.9n 100n ]
op
write a_low.op

* 10 MHz cycle
* A falls at 50 and 150 ns and rises at 100 and 200 ns. settled marks the
* last 10% of each hold, and the measurement code finds the edges from v(a).
alter @vin[pulse] = [ 0 $input_high 50n 100p 100p 49.9n 100n ]
tran 10p 250n 0 100p

* A transient that ngspice stops short is not written. A failed analysis
* leaves no time vector, so finished is set only where the end is seen.
set finished = 0
if time[length(time) - 1] ge 250n
  set finished = 1
end
if $finished eq 0
  echo no cycle: the 10 MHz transient stopped short of 250 ns
  quit
end

let settled = (time ge 45n and time le 50n) or (time ge 95.01n and time le 100n)
+ or (time ge 145.01n and time le 150n) or (time ge 195.01n and time le 200n)
+ or (time ge 245.01n and time le 250n)
write cycle.raw

* Settled levels of the output, from the last hold with A low and the last with A high
let low_window = time ge 195.01n and time le 200n
let high_window = time ge 245.01n and time le 250n
let low_sum = integ(v(x) * low_window)
let low_span = integ(low_window)
let high_sum = integ(v(x) * high_window)
let high_span = integ(high_window)
let last = length(time) - 1
let mean_low = low_sum[last] / low_span[last]
let mean_high = high_sum[last] / high_span[last]
let level_low = (mean_low + mean_high - abs(mean_low - mean_high)) / 2
let level_high = (mean_low + mean_high + abs(mean_low - mean_high)) / 2
let level_10 = level_low + 0.1 * (level_high - level_low)
let level_90 = level_low + 0.9 * (level_high - level_low)
let swing = level_high - level_low
set swing = "$&swing"
set level_low = "$&level_low"
set level_high = "$&level_high"
set level_10 = "$&level_10"
set level_90 = "$&level_90"
if $swing lt 0.1
  echo no toggle rate: the output swings by less than 100 mV at 10 MHz
  quit
end

* Toggle search
* Step 0 runs the lowest frequency, 100 MHz, and steps 1 to 9 bisect the
* frequency geometrically up to 5 GHz, which leaves a final bracket of 0.77%.
* No higher rate is asked, because the 100 ps input edges leave no flat top
* above 5 GHz. Each step settles for four input periods, and the output must
* reach both levels in each of the two periods after. A whole period holds
* both extremes of a periodic output at any phase, so the delay does not enter.
set lowest = 100e6
set highest = 5e9
set lower = $lowest
set upper = $highest
set frequency = $lowest
set lowest_passed = 0
set step = 0
repeat 10
  let period = 1 / $frequency
  let width = period / 2 - 100p
  let stop = 6 * period
  let check = 4 * period
  let middle = 5 * period
  set stop = "$&stop"
  set check = "$&check"
  set middle = "$&middle"
  alter @vin[pulse] = [ 0 $input_high 0 100p 100p $&width $&period ]

  tran 10p $stop 0 100p

  * A failed analysis leaves the previous step's plot current, which ends at another time
  set finished = 0
  if abs(time[length(time) - 1] - $stop) le 1e-3 * $stop
    set finished = 1
  end
  if $finished eq 0
    echo no toggle rate: the transient of step $step at $frequency Hz stopped short
    quit
  end
  let settled = time * 0
  write toggle_{$step}.raw

  let first = time ge $check and time le $middle
  let second = time ge $middle
  let first_top = vecmax(first * v(x) + (1 - first) * $level_low)
  let first_bottom = vecmin(first * v(x) + (1 - first) * $level_high)
  let second_top = vecmax(second * v(x) + (1 - second) * $level_low)
  let second_bottom = vecmin(second * v(x) + (1 - second) * $level_high)
  let passed = first_top ge $level_90 and first_bottom le $level_10
  + and second_top ge $level_90 and second_bottom le $level_10
  if passed
    set lower = $frequency
    if $step eq 0
      set lowest_passed = 1
    end
  else
    set upper = $frequency
    if $step eq 0
      break
    end
  end

  let next = sqrt($lower * $upper)
  set frequency = "$&next"
  let next_step = $step + 1
  set step = "$&next_step"
end

if $lowest_passed eq 1
  let toggle_mhz = $lower / 1e6
  print toggle_mhz
  if $upper eq $highest
    echo toggle_mhz is a lower bound: the output reached both levels at every step up to 5 GHz
  end
else
  echo no toggle rate: the output does not reach 10% and 90% of its 10 MHz swing at 100 MHz
end
quit
.endc
.end
