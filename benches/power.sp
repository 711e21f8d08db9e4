power: supply power from the rail, enabled and disabled, clocked
* ------------------------------------------------------------------------------
* power.sp : rail power at 30 mVpp and 20 MHz, EN high then low
* ------------------------------------------------------------------------------
.include fixture.sp

Vamp   amp    0      0.03
Vfreq  freq   0      20e6

* ==============================================================================
* Digital inputs, code 29 (011101)
* ==============================================================================
* EN falls 50 ns after the last enabled window, so the enabled reading is
* the same as in a run that stops there.
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig} 2.55u {vdig} 2.5502u 0)
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
.param code=29
.include code_inputs.sp

* A 2 ns step reads within 0.02 % of a 0.5 ns step at tt.
.control
set num_threads=1
save vdd vsense#branch fail clks
let disabled_from = 2.95u
let t = disabled_from + 0.8u
let interval = 0.4u
let most_checks = 30
stop when time > $&t
tran 10n 100u 0 2n

* ==============================================================================
* Enabled
* ==============================================================================
* mean power over the last two 0.4 us windows (eight clock and ripple
* periods each), read once they agree within 0.2 %
let p = v(vdd) * i(vsense)
let p_first = -99
let p_second = -99
meas tran p_first avg p from=1.7u to=2.1u
meas tran p_second avg p from=2.1u to=2.5u
if p_first > 0 & p_second > 0
  echo "power over 1.7 to 2.1 us $&p_first W, over 2.1 to 2.5 us $&p_second W"
  if abs(p_second - p_first) <= 0.002 * p_second
    let supply_mw = p_second * 1000
    print supply_mw
  else
    echo "error supply power has not settled"
  end
else
  echo "error supply power was not measured"
end

* ==============================================================================
* Disabled
* ==============================================================================
* Two 0.4 us windows ending at t, moved on by 0.4 us until they agree within
* 5 % or 0.1 uW.  The disabled power falls roughly as 1/t for tens of
* microseconds after EN falls, so a tighter match would lengthen the run
* several times, and the figure read is an upper bound.
let checks = 0
let settled = 0
let bad = 0
while settled = 0
  let q_first = -99
  let q_second = -99
  let tm = t - 0.4u
  let ts = t - 0.8u
  let p = v(vdd) * i(vsense)
  meas tran q_first avg p from=$&ts to=$&tm
  meas tran q_second avg p from=$&tm to=$&t
  if q_first = -99 | q_second = -99
    let bad = 1
    break
  end
  let tolerance = 0.05 * abs(q_second)
  if tolerance < 1e-7
    let tolerance = 1e-7
  end
  if abs(q_second - q_first) <= tolerance
    let settled = 1
  else
    let checks = checks + 1
    if checks > most_checks
      break
    end
    let t = t + interval
    delete all
    stop when time > $&t
    resume
  end
end
if bad = 1
  echo "error disabled power was not measured"
else
  echo "disabled power over 0.4 us windows ending $&tm and $&t s: $&q_first W, $&q_second W"
  if settled = 1
    let disabled_uw = q_second * 1e6
    print disabled_uw
  else
    echo "error disabled power has not settled"
  end
end

* FAIL read 1 ns before every rising clock edge from 0.4 us after EN falls
let clock_high = -99
meas tran clock_high max v(clks)
let high_reads = 0
let reads = 0
let tr = disabled_from + 24n
while tr < t
  let fail_read = -99
  meas tran fail_read find v(fail) at=$&tr
  if fail_read = -99 | clock_high = -99
    let bad = 1
    break
  end
  if fail_read > 0.5 * clock_high
    let high_reads = high_reads + 1
  end
  let reads = reads + 1
  let tr = tr + 50n
end
if bad = 1 | reads = 0
  echo "error FAIL was not read while disabled"
else
  echo "FAIL read $&reads times while disabled"
  let fail_when_disabled = high_reads
  print fail_when_disabled
end
.endc
.end
