* ------------------------------------------------------------------------------
* core_fixture.sp : bench current, bias_tree and sense_core with loads
* ------------------------------------------------------------------------------
* The including deck supplies the rail vdd and the digital nodes en and
* range, each through its own source impedance.
Ibias  0      ibias  10u
Rbias  ibias  0      10meg
Cbias  ibias  0      2p

* The DAC reference's input diode takes the ibdac sink; DET and REP carry
* the comparator and threshold-buffer gates and the wiring between blocks.
XBIAS  ibias  en     settle ib1 ib2 vb1 vb2 vplate ibvr ibdac vdd 0 bias_tree
XCORE  det    rep    range settle en ib1 ib2 vb1 vb2 vplate ibvr vdd 0 sense_core
XMDAC  ibdac  ibdac  vdd    vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CDET   det    0      60f
CREP   rep    0      60f
