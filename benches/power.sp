power: supply power from the rail, enabled and clocked
* ------------------------------------------------------------------------------
* power.sp : rail power at 30 mVpp and 20 MHz
* ------------------------------------------------------------------------------
.include fixture.sp

Vamp   amp    0      0.03
Vfreq  freq   0      20e6

* ==============================================================================
* Digital inputs, code 29 (011101)
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
.param code=29
.include code_inputs.sp

* A 2 ns step reads within 0.02 % of a 0.5 ns step at tt.
.control
set num_threads=1
save vdd vsense#branch
tran 10n 2.5u 0 2n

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
.endc
.end
