core_output: sense_core alone, DET less REP at 30 mVpp, low range, 20 MHz
* ------------------------------------------------------------------------------
* core_output.sp : output of the sensing core on its own
* ------------------------------------------------------------------------------
.include ../cells/sense_core.sp

* ==============================================================================
* Rail with ripple, 1 ohm source
* ==============================================================================
* 30 mVpp at 20 MHz from 1.0 us, after SETTLE has fallen.
Vamp   amp    0      pwl(0 0 1.0u 0 1.001u 0.03)
Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * 20e6 * time)
Rrail  vsrc   vdd    1

* ==============================================================================
* Bias sinks as bias_tree gives them, 30 uA for VB1, 40 uA for VB2, 50 uA for
* VPLATE, 10 uA others
* ==============================================================================
Ib1    ib1    0      10u
Rb1    ib1    0      10meg
Cb1    ib1    0      2p
Ib2    ib2    0      10u
Rb2    ib2    0      10meg
Cb2    ib2    0      2p
Ivb1   vb1    0      30u
Rvb1   vb1    0      10meg
Cvb1   vb1    0      2p
Ivb2   vb2    0      40u
Rvb2   vb2    0      10meg
Cvb2   vb2    0      2p
Ivp    vplate 0      50u
Rvp    vplate 0      10meg
Cvp    vplate 0      2p
Ivr    ibvr   0      10u
Rvr    ibvr   0      10meg
Cvr    ibvr   0      2p

* ==============================================================================
* Digital inputs, 1 kohm, 0.2 ns edges
* ==============================================================================
* EN rises at 0.1 us and SETTLE is high for 0.5 us after it, at rail level
* as bias_tree drives it.  RANGE stays low.
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vsts   sts    0      pwl(0 0 0.1u 0 0.1002u {vdd} 0.6u {vdd} 0.6002u 0)
Rst    sts    settle 1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k

* ==============================================================================
* Device under test, loaded by the comparator and DAC wires
* ==============================================================================
XDUT   det    rep    range  settle en     ib1    ib2    vb1    vb2    vplate ibvr   vdd    0      sense_core
CWDET  det    0      30f
CWREP  rep    0      30f

* ==============================================================================
* Read once settled
* ==============================================================================
* The output is read once the means of DET - REP over its last two 0.4 us
* windows agree within 0.2 % of the later one or 0.1 mV, whichever is
* larger, checked every 0.2 us from 2.2 us.  A reading still moving after
* 12 us prints no figure.

.control
set num_threads=1
save det rep
let interval = 0.2u
let most_checks = 60
let t = 2.2u
let checks = 0
let settled = 0
let bad = 0
stop when time > $&t
tran 10n 20u 0 2n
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
else
  echo "point low 0.03 $&t $&d_first $&d_second"
  if settled = 1
    let det_rep_mv = d_second * 1000
    print det_rep_mv
  else
    echo "error DET - REP has not settled"
  end
end
.endc
.end
