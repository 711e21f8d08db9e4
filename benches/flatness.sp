flatness: detector output against ripple frequency, both ranges
* ------------------------------------------------------------------------------
* flatness.sp : settled output at 5, 50 and 100 MHz, bias_tree and sense_core
* ------------------------------------------------------------------------------
.include ../cells/bias_tree.sp
.include ../cells/sense_core.sp

* ==============================================================================
* Rail with ripple, 1 ohm source
* ==============================================================================
* Amplitude, frequency and range are set before each run by the control
* block below.
Vamp   amp    0      dc 0.03
Vfreq  freq   0      dc 5e6
Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * v(freq) * time)
Rrail  vsrc   vdd    1

* ==============================================================================
* Digital inputs, bias and blocks with their loads
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vhigh  high   0      dc 0
Brgs   rgs    0      V = {vdig} * v(high)
Rrg    rgs    range  1k
.include core_fixture.sp

.control
set num_threads=1
save det rep

* One run a point, each from EN.  A run is read over its last two 0.4 us
* windows (whole periods at every frequency), and it is run again 4 us
* longer until those two means agree within 0.2 %, at most three times.
let ranges = 0 * vector(5)
let ranges[3] = 1
let ranges[4] = 1
let amps = vector(5)
let amps[0] = 0.03
let amps[1] = 0.03
let amps[2] = 0.03
let amps[3] = 0.15
let amps[4] = 0.15
let freqs = vector(5)
let freqs[0] = 5e6
let freqs[1] = 50e6
let freqs[2] = 100e6
let freqs[3] = 5e6
let freqs[4] = 50e6
let first_mean = 0
let last_mean = 0
let ran = 0
let k = 0
while k < 5
  let f = freqs[k]
  let a = amps[k]
  let h = ranges[k]
  let step = 0.02 / f
  alter vamp dc = $&a
  alter vfreq dc = $&f
  alter vhigh dc = $&h
  let stop = 6.1e-6
  let tries = 0
  let settled = 0
  while settled = 0 & tries < 3
    tran 10n $&stop 0 $&step
    let d = v(det) - v(rep)
    let t_mid = stop - 0.4e-6
    let t_first = stop - 0.8e-6
    let first = -99
    let last = -99
    meas tran first avg d from=$&t_first to=$&t_mid
    meas tran last avg d from=$&t_mid to=$&stop
    if first = -99 | last = -99
      echo "error a measure failed"
    end
    let first_mean = first
    let last_mean = last
    let ran = stop
    if abs(last - first) <= 0.002 * abs(last)
      let settled = 1
    else
      let stop = stop + 4e-6
    end
    let tries = tries + 1
    destroy all
  end
  if h = 0
    echo "flat low $&f $&ran $&first_mean $&last_mean $&settled"
  else
    echo "flat high $&f $&ran $&first_mean $&last_mean $&settled"
  end
  let k = k + 1
end
.endc
.end
