* ------------------------------------------------------------------------------
* input_network.sp : rail coupling, range attenuator, gate re-bias
* ------------------------------------------------------------------------------
* Catt keeps its bottom plate on VSS and its top plate at gate level in both
* ranges, so a range change moves no DC level.  Gate B carries a matched copy
* of every element, with its coupling capacitor to VSS instead of the rail.
.subckt input_network ga gb vb1 vplate range settle vdd vss

* ==============================================================================
* Coupling and dummy, 3 pF each
* ==============================================================================
XCC   ga    vdd   sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
XCD   gb    vss   sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* ==============================================================================
* Re-bias to VB1, 115 kohm with 3.3 pF gives 0.42 MHz
* ==============================================================================
XRA   ga    vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=122.9
XRB   gb    vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=122.9
XSA   ga    settle vb1  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB   gb    settle vb1  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Attenuator, Catt = 4 (Cc + Cp) for a 5:1 ratio
* ==============================================================================
* Each Catt top plate returns to VPLATE, a copy of VB1 of its own, through
* 115 kohm, so VB1 carries only the gates.
XCAA  atta  vss   sky130_fd_pr__cap_mim_m3_1 w=79.8 l=79.8
XCAB  attb  vss   sky130_fd_pr__cap_mim_m3_1 w=79.8 l=79.8
XRTA  atta  vplate vss  sky130_fd_pr__res_high_po w=0.35 l=122.9
XRTB  attb  vplate vss  sky130_fd_pr__res_high_po w=0.35 l=122.9

* plate precharge and low-range hold
* In the low range each plate is held on VPLATE, because through 115 kohm
* alone (about 2 us at ss_cold) it was still tens of mV off 1.5 us after EN.
* RB turns the hold off one inverter delay before HIGH closes the range
* switch.
XSTA  atta  settle vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTB  attb  settle vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTA  atta  rb    vplate vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLTB  attb  rb    vplate vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range switches, 20 um keeps Ron Catt well under 1 ns
XHA   atta  high  ga    vss   sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40
XHB   attb  high  gb    vss   sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40

* range drive, rail-level
XI1P  rb    range vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N  rb    range vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI2P  high  rb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N  high  rb    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends input_network
