* ------------------------------------------------------------------------------
* sense_core.sp : ripple sensing chain with matched replica
* ------------------------------------------------------------------------------
.include input_network.sp
.include amplifier.sp
.include detector.sp

.subckt sense_core det rep range settle en ib1 ib2 vb1 vb2 vplate ibvr vdd vss

* ==============================================================================
* Signal chain
* ==============================================================================
XIN   ga    gb    vb1   vplate range settle vdd   vss   input_network
XAMP  ga    gb    ra    rb    vb1   vb2   vr    ib1   ib2   settle en    vdd   vss   amplifier
XSIG  ra    rb    det   settle vdd  vss   detector
XREP  vr    vr    rep   settle vdd  vss   detector

* ==============================================================================
* Enable
* ==============================================================================
* ENB falls through one long NMOS into 0.5 pF, so the gate bias generators
* start about 0.1 us after EN, after the bias_tree sinks.  Started with EN
* and ahead of the sinks, they charged the Catt plates above their level,
* and at ss_cold the plates took over 1 us to come back.
XENP  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCEN  enb   vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ==============================================================================
* Pair gate biases VB1 and VB2
* ==============================================================================
* Each is a PMOS diode less a resistor drop, so the tail keeps its headroom
* at every corner.  The drops set the pairs' drain margin, and with it their
* output conductance, which moves the trimmed trip with the rail: at 125 C
* and 1.62 V on the slow die the pairs come closest to their drains.  VB2's
* diode runs at its pair's density (1.04 uA/um) and its 36 uA drops 0.185 V
* there across two 8 um bars (0.226 V with 10 um bars), which the stage-2
* tail at half density can spare, and the stage-2 pair sits 0.43 V from
* source to drain at rest (0.39 V before).  6 um bars gave the pair 0.48 V,
* but then DET - REP at ss_cold had not settled 2 us after a 250 mVpp
* overload of the low range.  VB1's diode runs at 2.2 uA/um against its
* pair's 1 uA/um, and its 24 uA drops about 0.18 V across a 14.7 um bar and
* a 14.7 um bar in parallel.  The density step adds more to VSG when hot,
* where the tail's VDSAT is larger, so the tail keeps its margin when hot.
* At ss, -40 C and 1.62 V VB1 sits 0.25 V above VSS (0.19 V with the 0.24 V
* drop), so its sink keeps its margin in the trough of a 250 mVpp ripple,
* which VB1 follows by about half at 5 MHz.  Every resistor is drawn as two
* bars.  A 31.3 um one has twice the resistance of a 14.7 um one, because
* the end resistance does not scale with length.  VB1 charges both gates
* (about 8 pF with its own capacitor) within SETTLE.  VB2 runs at 36 uA,
* because it takes the kick of the stage-1 outputs through the coupling
* capacitors at EN, which held the stage-2 bias off for over 2 us at ss_cold
* at 10 uA and held the stage-2 gates 8 mV off at 20 uA.  While EN is low
* the series switch opens and the node is held at VSS.  The IBIAS kick
* brings the sinks up before the generators start, so both nodes come up to
* their level from below.
XMV1S s1    enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=3 ad=3.48 as=3.48 pd=25.7  ps=25.7
XMV1  x1    x1    s1    vdd   sky130_fd_pr__pfet_01v8 w=10.8 l=0.35 nf=6 ad=3.13 as=3.13 pd=23.4 ps=23.4
XRV1A x1    vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=14.7
XRV1B x1    vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=14.7
XMV1D vb1   enb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XCV1  vb1   vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMV2S s2    enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16   l=0.15 nf=4 ad=4.64 as=4.64 pd=34.3  ps=34.3
XMV2  x2    x2    s2    vdd   sky130_fd_pr__pfet_01v8 w=34.56 l=0.35 nf=8 ad=10 as=10 pd=71.5 ps=71.5
XRV2A x2    vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=8
XRV2B x2    vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=8
XMV2D vb2   enb   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XCV2  vb2   vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ==============================================================================
* Catt plate bias VPLATE
* ==============================================================================
* VB1's generator at the same density and drop, so the plates sit at gate
* level.  In the low range it holds both plates, about 25 pF, which it
* charges from VSS, so its 40 uA runs through the lower resistance of a
* 50 uA branch (two 14.7 um bars and a 10.6 um bar in parallel), which
* keeps its time constant short at 125 C.
XMVPS sp    enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=5 ad=5.8  as=5.8  pd=42.9  ps=42.9
XMVP  xp    xp    sp    vdd   sky130_fd_pr__pfet_01v8 w=18   l=0.35 nf=10 ad=5.22 as=5.22 pd=39  ps=39
XRVPA xp    vplate vss  sky130_fd_pr__res_high_po w=0.35 l=14.7
XRVPB xp    vplate vss  sky130_fd_pr__res_high_po w=0.35 l=14.7
XRVPC xp    vplate vss  sky130_fd_pr__res_high_po w=0.35 l=10.6
XMVPD vplate enb  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ==============================================================================
* Rectifier bias VR
* ==============================================================================
* The diode matches one rectifier device, so each carries the 10 uA of the
* VR branch at rest.
XMVRD ibvr  ibvr  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10  l=1    nf=2 ad=2.9  as=2.9  pd=20   ps=20
XMVRM vr    ibvr  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10  l=1    nf=2 ad=2.9  as=2.9  pd=20   ps=20
XMVRE ibvr  en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVRN vr    vr    vss   vss   sky130_fd_pr__nfet_01v8 w=20  l=1    nf=2 ad=5.8  as=5.8  pd=40   ps=40
XCVR  vr    vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends sense_core
