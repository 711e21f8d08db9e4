threshold_ripple: rail ripple into THR - REP, and FOOT - REP over the rail
* ------------------------------------------------------------------------------
* threshold_ripple.sp : rail to THR - REP transfer and buffer offset
* ------------------------------------------------------------------------------
.include ../cells/gotripplecheck.sp

* ==============================================================================
* Rail, bias, reference and controls
* ==============================================================================
Vdd    vdd    0      dc {vdd} ac 1 sin({vdd} 0 20.625meg)
Ibias  0      ibias  10u
Rbias  ibias  0      10meg
Cbias  ibias  0      2p
Vref   vrefs  0      0.6
Rref   vrefs  vref   1k
Vens   ens    0      {vdig}
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
Vclk   clks   0      0
Rclk   clks   clk    1k

* code 29, TRIM low
Vc5    c5s    0      0
Rc5    c5s    code5  1k
Vc4    c4s    0      {vdig}
Rc4    c4s    code4  1k
Vc3    c3s    0      {vdig}
Rc3    c3s    code3  1k
Vc2    c2s    0      {vdig}
Rc2    c2s    code2  1k
Vc1    c1s    0      0
Rc1    c1s    code1  1k
Vc0    c0s    0      {vdig}
Rc0    c0s    code0  1k
Vtrs   trs    0      0
Rtr    trs    trim   1k

XDUT   vdd 0 ibias vref en range clk code5 code4 code3 code2 code1 code0 trim fail gotripplecheck
CFAIL  fail   0      50f

.control
set num_threads=1
save xdut.thr xdut.rep xdut.foot vdd
op
set summary = $curplot
let vdd_nominal = v(vdd)
let foot_offset_mv = 1e3 * (v(xdut.foot) - v(xdut.rep))
print foot_offset_mv

* worst rail gain into THR - REP and FOOT - REP from 5 to 50 MHz
ac dec 40 1meg 100meg
set sweep = $curplot
let threshold_gain = mag(v(xdut.thr) - v(xdut.rep))
let foot_gain = mag(v(xdut.foot) - v(xdut.rep))
let threshold_ripple_vv = -1
let foot_ripple_vv = -1
meas ac threshold_ripple_vv max threshold_gain from=5e6 to=50e6
meas ac foot_ripple_vv max foot_gain from=5e6 to=50e6
setplot $summary
let threshold_ripple_vv = {$sweep}.threshold_ripple_vv
let foot_ripple_vv = {$sweep}.foot_ripple_vv
if threshold_ripple_vv > 0 & foot_ripple_vv > 0
  print threshold_ripple_vv
  print foot_ripple_vv
else
  echo "error the transfer was not measured"
end

* FOOT - REP at both ends of the rail range
let foot_offset_low_rail_mv = -999
let foot_offset_high_rail_mv = -999
alter vdd dc = 1.62
op
set sweep = $curplot
let offset = 1e3 * (v(xdut.foot) - v(xdut.rep))
setplot $summary
let foot_offset_low_rail_mv = {$sweep}.offset
alter vdd dc = 1.98
op
set sweep = $curplot
let offset = 1e3 * (v(xdut.foot) - v(xdut.rep))
setplot $summary
let foot_offset_high_rail_mv = {$sweep}.offset
print foot_offset_low_rail_mv
print foot_offset_high_rail_mv
alter vdd dc = $&vdd_nominal

* Mean FOOT - REP over 0.5 us with no ripple and at 250 mVpp, 20.625 MHz.
* The clock stands still, so the comparator adds no kickback.
alter @vdd[sin] = [ $&vdd_nominal 0 20.625e6 ]
tran 0.5n 1.5u 0 0.5n
set sweep = $curplot
let foot_rep = v(xdut.foot) - v(xdut.rep)
let mean_offset = -99
meas tran mean_offset avg foot_rep from=1.0u to=1.5u
setplot $summary
let foot_mean_quiet = {$sweep}.mean_offset
alter @vdd[sin] = [ $&vdd_nominal 0.125 20.625e6 ]
tran 0.5n 1.5u 0 0.5n
set sweep = $curplot
let foot_rep = v(xdut.foot) - v(xdut.rep)
let mean_offset = -99
meas tran mean_offset avg foot_rep from=1.0u to=1.5u
setplot $summary
let foot_mean_ripple = {$sweep}.mean_offset
if foot_mean_quiet > -90 & foot_mean_ripple > -90
  let foot_offset_250_mv = 1e3 * foot_mean_ripple
  let foot_shift_250_mv = 1e3 * (foot_mean_ripple - foot_mean_quiet)
  print foot_offset_250_mv
  print foot_shift_250_mv
else
  echo "error a measure failed"
end
.endc
.end
