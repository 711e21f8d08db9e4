start_up: detector output from enable to settled, 30 mVpp low range
* ------------------------------------------------------------------------------
* start_up.sp : DET less REP and the gate biases after EN
* ------------------------------------------------------------------------------
.include ../cells/bias_tree.sp
.include ../cells/sense_core.sp

* ==============================================================================
* Rail with ripple, 1 ohm source
* ==============================================================================
Vamp   amp    0      dc 0
Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * 20e6 * time)
Rrail  vsrc   vdd    1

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

* Biases, gates and Catt plates at zero ripple, 1.5 us after EN against
* the end of the run.  With ripple on, each coupling capacitor would also
* hold the ripple's phase at the release of SETTLE, which is signal and not
* bias.
save vb1 vb2 vplate xcore.vr xcore.ga xcore.gb xcore.xin.atta xcore.xin.attb xcore.xamp.g2a xcore.xamp.g2b xcore.ra xcore.rb
* Nothing moves faster than SETTLE here, and a 2 ns step reads every level
* within 0.01 mV of a 0.5 ns step at tt in half the time.
tran 10n 12.1u 0 2n
foreach node vb1 vb2 vplate xcore.vr xcore.ga xcore.gb xcore.xin.atta xcore.xin.attb xcore.xamp.g2a xcore.xamp.g2b xcore.ra xcore.rb
  let early = -99
  let late = -99
  meas tran early avg v($node) from=1.5e-6 to=1.7e-6
  meas tran late avg v($node) from=11.9e-6 to=12.1e-6
  if early = -99 | late = -99
    echo "error a measure failed"
  end
  echo "gate $node $&early $&late"
end
destroy all

* DET - REP at 30 mVpp from EN.  0.4 us means (eight ripple periods) end
* every 0.2 us from 0.4 us after EN, and the last two give the settled level.
alter vamp dc = 0.03
save det rep
* A 1 ns step reads DET - REP 0.4 % lower than 0.5 ns at tt and the same
* error against its own settled level within 0.03 %.
tran 10n 8.1u 0 1n
let d = v(det) - v(rep)
echo "enable 0.1e-6"
echo "stated 3.1e-6"
let te = 0.5e-6
while te < 8.15e-6
  let ts = te - 0.4e-6
  let out = -99
  meas tran out avg d from=$&ts to=$&te
  if out = -99
    echo "error a measure failed"
  end
  echo "window $&te $&out"
  let te = te + 0.2e-6
end
.endc
.end
