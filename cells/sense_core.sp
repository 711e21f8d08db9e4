* ------------------------------------------------------------------------------
* sense_core.sp : ripple sensing chain with matched replica
* ------------------------------------------------------------------------------
.include input_network.sp
.include amplifier.sp
.include detector.sp

.subckt sense_core det rep range settle en ib1 ib2 vb1 vb2 ibvr vdd vss

* ==============================================================================
* Signal chain
* ==============================================================================
XIN   ga    gb    vb1   range settle vdd   vss   input_network
XAMP  ga    gb    ra    rb    vb1   vb2   vr    ib1   ib2   settle en    vdd   vss   amplifier
XSIG  ra    rb    det   settle vdd  vss   detector
XREP  vr    vr    rep   settle vdd  vss   detector

* ==============================================================================
* Enable
* ==============================================================================
XENP  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Pair gate biases VB1 and VB2
* ==============================================================================
* Each is a PMOS diode at its pair's current density (1 uA/um for stage 1,
* 0.67 uA/um for stage 2) less a 0.3 V drop, so the tail keeps the same
* headroom at every corner.  10 uA
* into 30 kohm settles the gate nodes in about 0.2 us.  While EN is low the
* series switch opens and the node is held at VSS, so it starts from below
* and the diode charges it.
XMV1S s1    enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMV1  x1    x1    s1    vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.35 nf=2 ad=2.9  as=2.9  pd=20.6 ps=20.6
XRV1  x1    vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=31.3
XMV1D vb1   enb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XCV1  vb1   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMV2S s2    enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMV2  x2    x2    s2    vdd   sky130_fd_pr__pfet_01v8 w=15.5 l=0.35 nf=2 ad=4.5  as=4.5  pd=31   ps=31
XRV2  x2    vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=31.3
XMV2D vb2   enb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XCV2  vb2   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ==============================================================================
* Rectifier bias VR
* ==============================================================================
* The diode matches one rectifier device, so each carries the 10 uA of the
* VR branch at rest.
XMVRD ibvr  ibvr  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10  l=1    nf=2 ad=2.9  as=2.9  pd=20   ps=20
XMVRM vr    ibvr  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10  l=1    nf=2 ad=2.9  as=2.9  pd=20   ps=20
XMVRE ibvr  en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVRN vr    vr    vss   vss   sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2 ad=2.9  as=2.9  pd=20   ps=20
XCVR  vr    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends sense_core
