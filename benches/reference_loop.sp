reference_loop: phase margins of the DAC reference loop and the foot buffer
* ------------------------------------------------------------------------------
* reference_loop.sp : DAC reference and foot buffer loop gains
* ------------------------------------------------------------------------------
.include ../cells/dac_reference.sp
.include ../cells/dac_string.sp

* ==============================================================================
* Supply, reference, bias and digital inputs
* ==============================================================================
Vdd    vdd    0      {vdd}
Vrefs  vrefs  0      0.6
Rvref  vrefs  vref   1k

* bias tree sink, with the output resistance and drain load of its mirror
Ib     ib     0      4u
Rib    ib     0      10meg
Cib    ib     0      50f

Vens   ens    0      {vdig}
Ren    ens    en     1k

* code 32, TRIM low
Vc5    c5s    0      {vdig}
Rc5    c5s    code5  1k
Vc4    c4s    0      0
Rc4    c4s    code4  1k
Vc3    c3s    0      0
Rc3    c3s    code3  1k
Vc2    c2s    0      0
Rc2    c2s    code2  1k
Vc1    c1s    0      0
Rc1    c1s    code1  1k
Vc0    c0s    0      0
Rc0    c0s    code0  1k
Vtrs   trs    0      0
Rtr    trs    trim   1k

* ==============================================================================
* Replica filter at REP
* ==============================================================================
Irep   0      repd   5u
XMREP  repd   repd   0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCREPD repd   0      sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XRREP  repd   rep    0      sky130_fd_pr__res_high_po w=0.35 l=19.6
XCREP  rep    0      sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* ==============================================================================
* Reference, with a probe between the OTA output and the force gates
* ==============================================================================
XBIAS  vref   ib     en     half   biasp  enb    eni    vdd    0      dac_reference_bias
XOTA   half   feedback ota  biasp  enb    vdd    0      dac_reference_ota
Vprobe gate   ota    dc 0 ac 1
Iprobe 0      gate   dc 0 ac 0
XOUT   gate   feedback isrc ib     eni    vdd    0      dac_reference_output

* ==============================================================================
* Foot buffer, broken at its FOOT-side gate
* ==============================================================================
XBUF   rep    sense  foot   biasp  enb    vdd    0      dac_reference_buffer
Vbreak sense  foot   dc 0 ac 0
XDAC   isrc   foot   thr    code5  code4  code3  code2  code1  code0  trim   vdd    0      dac_string
CINN   thr    0      5f

.control
set num_threads=1
save ota gate vprobe#branch foot sense ens

* voltage injection, then current injection into the gate side
ac dec 20 100 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 100 1g

* Middlebrook double injection, which keeps the loading on both sides
let tv = -ac1.v(ota) / ac1.v(gate)
let ifwd = -vprobe#branch
let ti = -ifwd / (ifwd + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

let ugf = -1
let phase_at_ugf = -999
meas ac ugf when loop_db = 0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
if ugf > 0
  if phase_at_ugf > -360
    let phase_margin_deg = 180 + phase_at_ugf
    let unity_gain_mhz = ugf / 1e6
    print phase_margin_deg
    print unity_gain_mhz
  else
    echo "error phase at the unity-gain frequency was not measured"
  end
else
  echo "error loop gain never crossed unity"
end

* Buffer loop at codes 0 and 63, TRIM low and high.  The break is at a
* gate, so voltage injection alone gives the loop gain.
alter iprobe acmag = 0
alter vbreak acmag = 1
op
let buffer_phase_margin_deg = 999
let buffer_cases = 0
let logic_high = v(ens)
set summary = $curplot
foreach setting 0 1 2 3
  let level = 0
  let trim_level = 0
  if $setting > 1
    let level = logic_high
  end
  if $setting = 1 | $setting = 3
    let trim_level = logic_high
  end
  alter vc5 dc = level
  alter vc4 dc = level
  alter vc3 dc = level
  alter vc2 dc = level
  alter vc1 dc = level
  alter vc0 dc = level
  alter vtrs dc = trim_level
  ac dec 20 1k 1g
  set sweep = $curplot
  let buffer_loop_db = db(-v(foot) / v(sense))
  let buffer_loop_deg = 180 / pi * cph(-v(foot) / v(sense))
  let buffer_ugf = -1
  let buffer_phase = -999
  meas ac buffer_ugf when buffer_loop_db = 0 fall=1
  meas ac buffer_phase find buffer_loop_deg at=buffer_ugf
  setplot $summary
  let ugf_case = {$sweep}.buffer_ugf
  let phase_case = {$sweep}.buffer_phase
  if ugf_case > 0 & phase_case > -360
    let margin = 180 + phase_case
    echo "buffer case $setting margin $&margin ugf $&ugf_case"
    let buffer_cases = buffer_cases + 1
    if margin < buffer_phase_margin_deg
      let buffer_phase_margin_deg = margin
    end
  else
    echo "error buffer loop case $setting was not measured"
  end
end
if buffer_cases = 4
  print buffer_phase_margin_deg
end
.endc
.end
