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
* Bias sinks, 10 uA each as bias_tree gives them
* ==============================================================================
Ib1    ib1    0      10u
Rb1    ib1    0      10meg
Cb1    ib1    0      2p
Ib2    ib2    0      10u
Rb2    ib2    0      10meg
Cb2    ib2    0      2p
Ivb1   vb1    0      10u
Rvb1   vb1    0      10meg
Cvb1   vb1    0      2p
Ivb2   vb2    0      10u
Rvb2   vb2    0      10meg
Cvb2   vb2    0      2p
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
XDUT   det    rep    range  settle en     ib1    ib2    vb1    vb2    ibvr   vdd    0      sense_core
CWDET  det    0      30f
CWREP  rep    0      30f

.control
set num_threads=1
save det rep
tran 10n 4.0u 0 0.5n
let d = v(det) - v(rep)

* mean over eight whole ripple periods after the filter has settled
let out = -99
meas tran out avg d from=3.6u to=4.0u
if out = -99
  echo "error a measure failed"
else
  let det_rep_mv = out * 1000
  print det_rep_mv
end
.endc
.end
