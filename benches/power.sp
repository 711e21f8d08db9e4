power: supply power from the rail, enabled and disabled, clocked
* ------------------------------------------------------------------------------
* power.sp : rail power at 30 mVpp and 20 MHz, EN low then high
* ------------------------------------------------------------------------------
.include fixture.sp

Vamp   amp    0      0.03
Vfreq  freq   0      20e6

* ==============================================================================
* Digital inputs, code 29 (011101)
* ==============================================================================
* The run starts from the operating point with EN low, which is the settled
* disabled state.  A transient after EN falls would take tens of
* microseconds to reach it, because the leakage of the disabled nodes falls
* roughly as 1/t.  EN rises at 1.0 us.
Vens   ens    0      pwl(0 0 1.0u 0 1.0002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
.param code=29
.include code_inputs.sp

* A 2 ns step reads within 0.02 % of a 0.5 ns step at tt.
.control
set num_threads=1
save vdd vsense#branch fail clks
tran 10n 3.4u 0 2n
let p = v(vdd) * i(vsense)

* ==============================================================================
* Disabled
* ==============================================================================
* mean power over two 0.4 us windows before EN rises, read once they agree
* within 1 % or 0.01 uW
let q_first = -99
let q_second = -99
meas tran q_first avg p from=0.2u to=0.6u
meas tran q_second avg p from=0.6u to=1.0u
if q_first = -99 | q_second = -99
  echo "error disabled power was not measured"
else
  echo "disabled power over 0.2 to 0.6 us $&q_first W, over 0.6 to 1.0 us $&q_second W"
  let tolerance = 0.01 * abs(q_second)
  if tolerance < 1e-8
    let tolerance = 1e-8
  end
  if abs(q_second - q_first) <= tolerance
    let disabled_uw = q_second * 1e6
    print disabled_uw
  else
    echo "error disabled power has not settled"
  end
end

* FAIL 1 ns before every rising clock edge while EN is low
let clock_high = -99
meas tran clock_high max v(clks)
let high_reads = 0
let reads = 0
let read_time = 24n
while read_time < 1.0u
  let fail_read = -99
  meas tran fail_read find v(fail) at=$&read_time
  if fail_read = -99 | clock_high = -99
    echo "error FAIL was not read while disabled"
    break
  end
  if fail_read > 0.5 * clock_high
    let high_reads = high_reads + 1
  end
  let reads = reads + 1
  let read_time = read_time + 50n
end
echo "FAIL read $&reads times while disabled"
if reads = 20
  let fail_when_disabled = high_reads
  print fail_when_disabled
else
  echo "error FAIL was read $&reads times while disabled, not 20"
end

* ==============================================================================
* Enabled
* ==============================================================================
* mean power over two 0.4 us windows (eight clock and ripple periods each)
* from 1.6 us after EN, read once they agree within 0.2 %
let p_first = -99
let p_second = -99
meas tran p_first avg p from=2.6u to=3.0u
meas tran p_second avg p from=3.0u to=3.4u
if p_first > 0 & p_second > 0
  echo "power over 2.6 to 3.0 us $&p_first W, over 3.0 to 3.4 us $&p_second W"
  if abs(p_second - p_first) <= 0.002 * p_second
    let supply_mw = p_second * 1000
    print supply_mw
  else
    echo "error supply power has not settled"
  end
else
  echo "error supply power was not measured"
end
.endc
.end
