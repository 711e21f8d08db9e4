* ------------------------------------------------------------------------------
* detector.sp : full-wave MOS rectifier and two-pole mirror filter
* ------------------------------------------------------------------------------
* The rectifier pair runs between weak and strong inversion, so its summed
* current grows with the square of the differential drive.  The PMOS diode
* current is divided 5:2 into the filter diode, whose gate-source voltage
* is the first filter pole with Cf.  R2 C2 is the second pole.
.subckt detector ina inb out settle vdd vss

* rectifier pair, same size as the VR diode, 10 uA each at rest
* (0.5 uA/um at L=1, the density of the former L=0.5 pair: between weak and
* strong inversion).  L=1 halves the pull of the rect node, which follows
* the rail.
XMRA  rect  ina   vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=1   nf=2 ad=5.8  as=5.8  pd=40 ps=40
XMRB  rect  inb   vss   vss  sky130_fd_pr__nfet_01v8 w=20  l=1   nf=2 ad=5.8  as=5.8  pd=40 ps=40

* rectifier load and 5:2 current division
* L=1 at the old density, because the output drain sits on the filter
* diode while the diode's own drain follows the rail.
XMPD  rect  rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=71.5 l=1  nf=5 ad=20.7 as=20.7 pd=143 ps=143
XMPM  filt  rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=28.6 l=1  nf=2 ad=8.29 as=8.29 pd=57.2 ps=57.2

* filter diode at 2.9 uA/um and 5 pF
XMF   filt  filt  vss   vss  sky130_fd_pr__nfet_01v8 w=2.8 l=2   nf=2 ad=0.81 as=0.81 pd=6.76 ps=6.76
XCF   filt  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* second pole, 84 kohm and 2.5 pF
* The two poles load each other, because the filter diode also drains C2
* through R2, so the slow pole lies well above either time constant.  After
* a five-fold overload the output falls back with that slow pole, and a
* large C2 lengthens it most.  C2 is therefore small against Cf, and the
* filter current is twice that of a 1:5 division, at the same density, so
* the law is unchanged.
XR2   filt  out   vss   sky130_fd_pr__res_high_po w=0.35 l=84.2
XC2   out   vss   sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* start-up boost
* While SETTLE is high a mirror copy of twice the filter current joins it
* and R2 is shorted, so Cf and C2 charge at 24 uA instead of 8 uA and both
* outputs reach their level within SETTLE.  A 2x copy of the filter diode
* takes the boost at the same density, so the boosted level is the
* quiescent one.
* Without it both outputs settled 0.1 V high at tt and fell back for over
* 2 us after SETTLE.  Signal and replica carry the same boost.
XMPB  boost rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=57.2 l=1  nf=4 ad=16.6 as=16.6 pd=114 ps=114
XSB   boost settle filt vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2  filt  settle out  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB  fdb   filt  vss   vss  sky130_fd_pr__nfet_01v8 w=5.6 l=2   nf=4 ad=1.62 as=1.62 pd=13.5 ps=13.5
XSFB  fdb   settle filt vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector
