transfer: detector output against ripple amplitude, both ranges
* ------------------------------------------------------------------------------
* transfer.sp : DET less REP at five amplitudes a range
* ------------------------------------------------------------------------------
.include fixture.sp

* ==============================================================================
* Schedule, 20 MHz, code 29
* ==============================================================================
* 0 to 2.4 us at zero ripple, then 10 to 50 mVpp low in steps of 2 us.
* The range change at 12.4 us gets 4 us, because the filter falls from
* full scale to the bottom of the high range through a diode whose current
* drops, then 100 to 250 mVpp high in steps of 2 us.  Each output is the
* mean over the last 0.4 us of its step, when the slow filter pole (about
* 350 ns) has settled to within 1 % of the step.
Vamp   amp    0      pwl(0 0 2.4u 0 2.401u 0.01 4.4u 0.01 4.401u 0.02 6.4u 0.02 6.401u 0.03
+                        8.4u 0.03 8.401u 0.04 10.4u 0.04 10.401u 0.05 12.4u 0.05
+                        16.4u 0.05 16.401u 0.10 18.4u 0.10 18.401u 0.15 20.4u 0.15 20.401u 0.20
+                        22.4u 0.20 22.401u 0.25 24.4u 0.25)
Vfreq  freq   0      20e6

* ==============================================================================
* Digital inputs, code 29 (011101)
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      pwl(0 0 12.4u 0 12.4002u {vdig})
Rrg    rgs    range  1k
.param code=29
.include code_inputs.sp

.control
set num_threads=1
save xdut.det xdut.rep
tran 10n 24.4u 0 0.5n
let d = v(xdut.det) - v(xdut.rep)
let r = v(xdut.rep)
let bad = 0

* zero-ripple output and replica level
let out = -99
meas tran out avg d from=2.0u to=2.4u
if out = -99
  let bad = 1
end
let rep_zero = -99
meas tran rep_zero avg r from=2.0u to=2.4u
if rep_zero = -99
  let bad = 1
end
let zero_output_mv = out * 1000

* five points a range
let k = 0
while k < 5
  let ts = 4.0e-6 + 2.0e-6 * k
  let te = ts + 0.4e-6
  let a = 0.01 * (k + 1)
  let out = -99
  meas tran out avg d from=$&ts to=$&te
  if out = -99
    let bad = 1
  end
  echo "point low $&a $&out"
  let ts = 16.0e-6 + 2.0e-6 * k
  let te = ts + 0.4e-6
  let a = 0.05 * (k + 1)
  let out = -99
  meas tran out avg d from=$&ts to=$&te
  if out = -99
    let bad = 1
  end
  echo "point high $&a $&out"
  let k = k + 1
end

* residual ripple and replica shift at full scale
let detpp = -99
meas tran detpp pp v(xdut.det) from=12.0u to=12.4u
let rep_top = -99
meas tran rep_top avg r from=24.0u to=24.4u
let dethpp = -99
meas tran dethpp pp v(xdut.det) from=24.0u to=24.4u
if detpp = -99 | rep_top = -99 | dethpp = -99
  let bad = 1
end
if bad = 0
  let det_pp_low_mv = detpp * 1000
  let det_pp_high_mv = dethpp * 1000
  let rep_shift_mv = (rep_top - rep_zero) * 1000
  print zero_output_mv det_pp_low_mv det_pp_high_mv rep_shift_mv
else
  echo "error a measure failed"
end
.endc
.end
