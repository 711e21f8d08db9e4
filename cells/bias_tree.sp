* ------------------------------------------------------------------------------
* bias_tree.sp : bench current mirrors, enable and SETTLE timer
* ------------------------------------------------------------------------------
* Every sink is a repeated 2 uA unit (nfet L=2 W=4, gm/ID about 15, so about
* 0.12 V of compliance), matched to the five units of the IBIAS diode.  The
* tail and VR sinks, whose drains would follow the rail, sit under cascodes.
.subckt bias_tree ibias en settle ib1 ib2 vb1 vb2 vplate ibvr ibdac vdd vss

* ==============================================================================
* Enable
* ==============================================================================
XENP  enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFF  ibias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBIAS start kick
* The IBIAS node carries 73 unit gates and three cascode gates of about
* five units each, and is charged by the 10 uA
* bench current alone, so the DAC reference started late and THR - REP
* stayed below zero until 1.5 us after EN at ss_cold.  EN couples about
* 2.9 pC into the node as it rises, which brings the sinks up at once, and
* the diode takes any excess off within a few ns.
XKICK en     ibias  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ==============================================================================
* IBIAS diode, five units for 10 uA
* ==============================================================================
XD1   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Sinks
* ==============================================================================
* amplifier tails, 10 uA each
XA1   ib1_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2   ib1_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3   ib1_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4   ib1_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA5   ib1_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1   ib2_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2   ib2_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3   ib2_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4   ib2_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5   ib2_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes of the amplifier tail and VR sinks
* Their drains follow the rail through the PMOS diodes in sense_core, and
* at L=2 alone the tails and VR rose 5 % from 1.62 to 1.98 V at -40 C.
* The gate on IBIAS costs no current.  The lvt device at 0.125 uA/um holds
* each sink 0.15 V (ss_cold) to 0.2 V (ff_hot) above VSS and leaves the
* drain node 0.24 V of margin at ss_cold on 1.62 V.  The sinks now sit
* below the diode's drain level, so each group carries 6 to 8 % less
* than 10 uA (ss, 1.84 uA a unit at -40 C and 1.88 uA at 125 C).
XCA   ib1    ibias  ib1_sink  vss   sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160 ps=160
XCB   ib2    ibias  ib2_sink  vss   sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160 ps=160
XCVR  ibvr   ibias  ibvr_sink vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160 ps=160

* gate biases VB1 24 uA and VB2 36 uA, plate bias VPLATE 40 uA, rectifier bias VR 10 uA
XV101  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV102  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV103  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV104  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV105  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV106  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV107  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV108  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV109  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV110  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV111  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV112  vb1    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV201  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV202  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV203  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV204  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV205  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV206  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV207  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV208  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV209  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV210  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV211  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV212  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV213  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV214  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV215  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV216  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV217  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV218  vb2    ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP01  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP02  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP03  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP04  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP05  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP06  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP07  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP08  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP09  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP10  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP11  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP12  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP13  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP14  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP15  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP16  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP17  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP18  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP19  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP20  vplate ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR1   ibvr_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR2   ibvr_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR3   ibvr_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR4   ibvr_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR5   ibvr_sink ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC reference OTA, 4 uA
XR1   ibdac  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2   ibdac  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETTLE timer, 2 uA
XT1   itim   ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* SETTLE timer
* ==============================================================================
* 2 uA charges 1.46 pF to the inverter threshold, so SETTLE falls 0.72 us
* after EN at ss_cold, 0.62 us at tt and 0.57 us at ff_hot, inside 0.3 to
* 0.8 us.
XTPD  itim   itim   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPM  tc     itim   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPE  itim   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRS  tc     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT   tc     vss    sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* threshold and buffers, SETTLE high while tc is below threshold
XS1P  s1     tc     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N  s1     tc     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P  s2     s1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N  s2     s1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS3P  settle s2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N  settle s2     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWS   settle vss    30f
.ends bias_tree
