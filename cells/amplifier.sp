* ------------------------------------------------------------------------------
* amplifier.sp : two PMOS-input gain stages, AC-coupled
* ------------------------------------------------------------------------------

* ==============================================================================
* amplifier_stage : PMOS pair, lvt diode loads, rail-tracking tail
* ==============================================================================
* The tail gate comes from a local PMOS diode on the same rail, so the tail
* current does not follow the ripple.  The pair body is its own n-well, tied
* to the common source.
.subckt amplifier_stage ina inb outa outb ib en vdd vss wload=2

* tail, 10 uA sink into a 1:16 mirror at 0.83 uA/um, half the density of
* the stage-1 tail, so that its VDSAT leaves room for a smaller VB2 drop,
* which gives the pair its drain margin on the slow die at 125 C and 1.62 V
XMTD  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8     w=10    l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16
XMT   tail  ib    vdd  vdd  sky130_fd_pr__pfet_01v8     w=160   l=0.5  nf=16 ad=46.4  as=46.4  pd=320   ps=320
XMEN  ib    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* input pair, 1 uA/um, pfet L=0.35 table.  64 um rather than 100 um,
* because its gates load the stage-1 output through the coupling capacitor
* and set the stage-1 pole, and in weak inversion the width buys little gm.
XMA   outa  ina   tail tail sky130_fd_pr__pfet_01v8     w=64    l=0.35 nf=10 ad=18.6  as=18.6  pd=128   ps=128
XMB   outb  inb   tail tail sky130_fd_pr__pfet_01v8     w=64    l=0.35 nf=10 ad=18.6  as=18.6  pd=128   ps=128

* diode loads, gain is gm(pair) / gm(diode), lvt L=1
XLA   outa  outa  vss  vss  sky130_fd_pr__nfet_01v8_lvt w={wload} l=1  nf=1  ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
XLB   outb  outb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w={wload} l=1  nf=1  ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}

* overload clamps
* In overload the whole tail steers to one side and the other diode cuts
* off, so the outputs spend longer low than high and their mean falls.  The
* coupling capacitors keep that shift after the overload, and the rectifier
* reads it as ripple.  Each clamp feeds the low output from the rail once
* it lies about 0.7 V below the other, while a full-scale swing reaches
* about 0.4 V.
XCA   vdd   outb  outa vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
XCB   vdd   outa  outb vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
.ends amplifier_stage


* ==============================================================================
* amplifier_stage_bled : PMOS pair, lvt diode loads with bleed sinks
* ==============================================================================
* A sink beside each lvt diode takes part of the device current, so the diode
* reaches the same gm at a lower overdrive and returns that voltage to the
* pair.  The sink copies the tail through a replica whose drain is held at the
* tail level by a cascode on VB, so bleed and tail keep their ratio at any
* supply.  The bleed also sets how far the output can fall before the diode
* cuts off, so only stage 1, whose swing is small, is bled.
.subckt amplifier_stage_bled ina inb outa outb ib vb en vdd vss wload=2 wbleed=8 nfbleed=4 wtail=80 nftail=8

* tail, 10 uA sink into a 1:wtail/5 mirror
XMTD  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
XMT   tail  ib    vdd  vdd  sky130_fd_pr__pfet_01v8     w={wtail} l=0.5 nf={nftail} ad={0.29*wtail} as={0.29*wtail} pd={2*wtail} ps={2*wtail}
XMEN  ib    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* input pair, 1 uA/um, gm/ID 14 (tt)
XMA   outa  ina   tail tail sky130_fd_pr__pfet_01v8     w=100   l=0.35 nf=10 ad=29    as=29    pd=200   ps=200
XMB   outb  inb   tail tail sky130_fd_pr__pfet_01v8     w=100   l=0.35 nf=10 ad=29    as=29    pd=200   ps=200

* diode loads, gain is gm(pair) / gm(diode), lvt L=1
* Each gate returns to its drain through 20 um of poly, so the load rises
* with frequency above 1 / (Rg Cgs) and offsets the output pole near
* 100 MHz.  The DC gain is unchanged.
XLA   outa  gla   vss  vss  sky130_fd_pr__nfet_01v8_lvt w={wload} l=1  nf=1  ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
XLB   outb  glb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w={wload} l=1  nf=1  ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
XRGA  gla   outa  vss  sky130_fd_pr__res_high_po w=0.35 l=20
XRGB  glb   outb  vss  sky130_fd_pr__res_high_po w=0.35 l=20

* bleed reference, one tail unit at the tail's own drop
XBRP  bsrc  ib    vdd  vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
XBRC  bref  vb    bsrc bsrc sky130_fd_pr__pfet_01v8     w=8     l=0.35 nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XBRN  bref  bref  vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* bleed sinks, wbleed / 2 units of the reference each (7 for 64 uA at tt)
XBLA  outa  bref  vss  vss  sky130_fd_pr__nfet_01v8     w={wbleed} l=1 nf={nfbleed} ad={0.29*wbleed} as={0.29*wbleed} pd={2*wbleed+0.58*nfbleed} ps={2*wbleed+0.58*nfbleed}
XBLB  outb  bref  vss  vss  sky130_fd_pr__nfet_01v8     w={wbleed} l=1 nf={nfbleed} ad={0.29*wbleed} as={0.29*wbleed} pd={2*wbleed+0.58*nfbleed} ps={2*wbleed+0.58*nfbleed}
.ends amplifier_stage_bled


* ==============================================================================
* amplifier : stage 1, coupling to VB2, stage 2, coupling to VR
* ==============================================================================
* Outputs are the rectifier gates.  Each coupling network is 2 pF into its
* re-bias resistor, with the high-pass near 0.47 MHz into stage 2 and near
* 0.49 MHz into the rectifier, the top of the budget.  The short time
* constants shorten the recovery from overload, whose common-mode shift on
* the rectifier gates decays with them.  A settle switch shorts every
* re-bias resistor while SETTLE is high.
.subckt amplifier ina inb outa outb vb1 vb2 vr ib1 ib2 settle en vdd vss

* stage 1, 200 uA tail, bleed 64 % (64 of 100 uA a side), diode 36 uA.
* Its swing is small, so the deep bleed costs no linearity.  At ss, 1.62 V,
* 125 C the pair sits 0.49 V from source to drain at rest (schematic
* operating point), 70 mV more than with VB1's former 0.24 V drop.
* Stage 1 carries the larger share of the gain (gm ratio 7.2 at tt), and the
* larger tail keeps its output pole near 100 MHz against the stage-2 gates.
X1    ina   inb   o1a   o1b   ib1   vb1   en    vdd   vss   amplifier_stage_bled wload=2.4 wbleed=14 nfbleed=7 wtail=120 nftail=12

* coupling into stage 2
XC1A  g2a   o1a   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XC1B  g2b   o1b   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XR1A  g2a   vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=159
XR1B  g2b   vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=159
XS1A  g2a   settle vb2  vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1B  g2b   settle vb2  vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2, unbled diode at 27 uA/um, gain near 3.5
* Any bleed here cuts the diode off on the falling half of a full-scale swing,
* and the sink then pulls the output low, so the low range bends upwards.
X2    g2a   g2b   o2a   o2b   ib2   en    vdd   vss   amplifier_stage wload=2.5

* coupling into the rectifier
XC2A  outa  o2a   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XC2B  outb  o2b   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XR2A  outa  vr    vss   sky130_fd_pr__res_high_po w=0.35 l=150.2
XR2B  outb  vr    vss   sky130_fd_pr__res_high_po w=0.35 l=150.2
XS2A  outa  settle vr   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2B  outb  settle vr   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends amplifier
