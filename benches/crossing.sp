crossing: low-range slope of the sense chain at a temperature and supply crossing
* ------------------------------------------------------------------------------
* crossing.sp : bias_tree and sense_core, three low-range amplitudes
* ------------------------------------------------------------------------------
.include ../cells/bias_tree.sp
.include ../cells/sense_core.sp

* ==============================================================================
* Rail with ripple, 1 ohm source
* ==============================================================================
Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * 20e6 * time)
Rrail  vsrc   vdd    1

* 10, 30 and 50 mVpp, set from the control section through a 1 ns RC
Vamps  amps   0      0.01
Ramp   amps   amp    1k
Camp   amp    0      1p

* ==============================================================================
* Digital inputs, bias and blocks with their loads
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
.include core_fixture.sp

* ==============================================================================
* Schedule
* ==============================================================================
* Each amplitude is held until the means of DET - REP over its last two
* 0.4 us windows agree within 0.2 % of the later one or 0.1 mV, whichever is
* larger, checked every 0.2 us from 2.0 us after EN and 1.2 us after each
* step.  A point still moving after 12 us is printed as it stands and the
* run ends there, so measure.py refuses it.  At ss, 125 C and 1.62 V a
* 2 ns step reads every point within 0.4 mV of a 0.5 ns step, and the
* slope within 0.25 %, in less than half the time.

.control
set num_threads=1
save det rep
compose amps values 0.01 0.03 0.05
let first_check = 2.1u
let later_check = 1.2u
let interval = 0.2u
let most_checks = 55

let point = 0
let bad = 0
let t = first_check
stop when time > $&t
tran 10n 100u 0 2n
while point < length(amps)
  let a = amps[point]
  let checks = 0
  let settled = 0
  while settled = 0
    let d_first = -99
    let d_second = -99
    let tm = t - 0.4u
    let ts = t - 0.8u
    let d = v(det) - v(rep)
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
    echo "error a measure failed"
    break
  end
  echo "point low $&a $&t $&d_first $&d_second"
  if settled = 0
    break
  end

  * next amplitude
  let point = point + 1
  if point < length(amps)
    let a = amps[point]
    alter vamps dc = $&a
    let t = t + later_check
    delete all
    stop when time > $&t
    resume
  end
end
.endc
.end
