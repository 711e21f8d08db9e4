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
* Bias current and digital inputs
* ==============================================================================
Ibias  0      ibias  10u
Rbias  ibias  0      10meg
Cbias  ibias  0      2p
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k

* ==============================================================================
* Blocks, with the next stages as loads
* ==============================================================================
* The DAC reference's input diode takes the ibdac sink; DET and REP carry
* the comparator and threshold-buffer gates and the wiring between blocks.
XBIAS  ibias  en     settle ib1 ib2 vb1 vb2 ibvr ibdac vdd 0 bias_tree
XCORE  det    rep    range settle en ib1 ib2 vb1 vb2 ibvr vdd 0 sense_core
XMDAC  ibdac  ibdac  vdd    vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CDET   det    0      60f
CREP   rep    0      60f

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
