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

* 10, 30 and 50 mVpp, each held 1.5 us and read over its last 0.5 us
Vamp   amp    0      pwl(0 0.01 2.5u 0.01 2.501u 0.03 4.0u 0.03 4.001u 0.05 5.5u 0.05)

* ==============================================================================
* Digital inputs, bias and blocks with their loads
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
.include core_fixture.sp

.control
set num_threads=1
save det rep
tran 10n 5.5u 0 0.5n
let d = v(det) - v(rep)
let bad = 0
let k = 0
while k < 3
  let te = 2.5e-6 + 1.5e-6 * k
  let ts = te - 0.5e-6
  let a = 0.01 + 0.02 * k
  let out = -99
  meas tran out avg d from=$&ts to=$&te
  if out = -99
    let bad = 1
  end
  echo "point low $&a $&out"
  let k = k + 1
end
if bad = 1
  echo "error a measure failed"
end
.endc
.end
