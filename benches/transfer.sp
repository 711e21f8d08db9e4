transfer: detector output against ripple amplitude, both ranges
* ------------------------------------------------------------------------------
* transfer.sp : DET less REP at five amplitudes a range
* ------------------------------------------------------------------------------
.include fixture.sp

* ==============================================================================
* Ripple, 20 MHz, amplitude set from the control section
* ==============================================================================
* The amplitude steps through a 1 ns RC, as a PWL edge would.
Vamps  amps   0      0
Ramp   amps   amp    1k
Camp   amp    0      1p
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
.csparam vdig={vdig}

* ==============================================================================
* Schedule
* ==============================================================================
* Zero ripple from EN, then 10 to 50 mVpp low, the range change, and 50 to
* 250 mVpp high.  Each condition is held until the means of DET - REP over
* its last two 0.4 us windows (eight ripple periods each) agree within 0.2 %
* of the later one or 0.1 mV, whichever is larger, checked every 0.2 us
* from 1.2 us after the step.  A point still moving after 12 us is printed
* as it stands and the run ends there, so measure.py refuses it.
*
* CLK is held low, because the comparator's decisions take three quarters
* of the run time and its kickback hardly moves the mean of DET - REP.  With
* CLK held and a 2 ns step, every point at tt reads within 0.12 mV of a run
* with CLK and a 0.5 ns step, and both slopes within 0.05 %.  DET's
* peak-to-peak is then the filter's residual ripple alone.

.control
set num_threads=1
save xdut.det xdut.rep
alter @vclk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]

compose amps   values 0 0.01 0.02 0.03 0.04 0.05 0.05 0.10 0.15 0.20 0.25
compose ranges values 0 0    0    0    0    0    1    1    1    1    1
let first_check = 2.0u
let later_check = 1.2u
let interval = 0.2u
let most_checks = 55

let point = 0
let bad = 0
let t = first_check
stop when time > $&t
tran 10n 200u 0 2n
while point < length(amps)
  let a = amps[point]
  let checks = 0
  let settled = 0
  while settled = 0
    let d_first = -99
    let d_second = -99
    let tm = t - 0.4u
    let ts = t - 0.8u
    let d = v(xdut.det) - v(xdut.rep)
    meas tran d_first avg d from=$&ts to=$&tm
    meas tran d_second avg d from=$&tm to=$&t
    if d_first = -99 | d_second = -99
      let bad = 1
      break
    end
    let tolerance = 0.002 * abs(d_second)
    if tolerance < 1e-4
      let tolerance = 1e-4
    end
    if abs(d_second - d_first) <= tolerance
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
    break
  end

  * printed as settle check and point
  if point = 0
    echo "point zero 0 $&t $&d_first $&d_second"
    let rep_zero = -99
    meas tran rep_zero avg xdut.rep from=$&tm to=$&t
  else
    if ranges[point] = 0
      echo "point low $&a $&t $&d_first $&d_second"
    else
      echo "point high $&a $&t $&d_first $&d_second"
    end
  end
  if settled = 0
    break
  end

  * residual ripple at the top of each range
  if point = 5
    let det_pp_low = -99
    meas tran det_pp_low pp xdut.det from=$&tm to=$&t
  end
  if point = 10
    let det_pp_high = -99
    meas tran det_pp_high pp xdut.det from=$&tm to=$&t
    let rep_top = -99
    meas tran rep_top avg xdut.rep from=$&tm to=$&t
    break
  end

  * next condition
  let point = point + 1
  let a = amps[point]
  alter vamps dc = $&a
  if ranges[point] > ranges[point - 1]
    alter vrgs dc = $&vdig
  end
  let t = t + later_check
  delete all
  stop when time > $&t
  resume
end

if bad = 1
  echo "error a measure failed"
end
if settled = 1 & point = 10
  if rep_zero = -99 | rep_top = -99 | det_pp_low = -99 | det_pp_high = -99
    echo "error a measure failed"
  else
    let det_pp_low_mv = det_pp_low * 1000
    let det_pp_high_mv = det_pp_high * 1000
    let rep_shift_mv = (rep_top - rep_zero) * 1000
    print det_pp_low_mv det_pp_high_mv rep_shift_mv
  end
end
.endc
.end
