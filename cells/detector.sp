* ------------------------------------------------------------------------------
* detector.sp : full-wave MOS rectifier and two-pole mirror filter
* ------------------------------------------------------------------------------
* The rectifier pair runs between weak and strong inversion, so its summed
* current grows with the square of the differential drive.  The PMOS diode
* current is divided 1:5 into the filter diode, whose gate-source voltage
* is the first filter pole with Cf.  R2 C2 is the second pole.
.subckt detector ina inb out settle vdd vss

* rectifier pair, same size as the VR diode, 10 uA each at rest
* (1 uA/um, gm/ID 19, nfet L=0.5 table: between weak and strong inversion)
XMRA  rect  ina   vss   vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=2 ad=2.9  as=2.9  pd=20 ps=20
XMRB  rect  inb   vss   vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=2 ad=2.9  as=2.9  pd=20 ps=20

* rectifier load and 1:5 current division
XMPD  rect  rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=25  l=0.35 nf=5 ad=7.25 as=7.25 pd=50 ps=50
XMPM  filt  rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=5   l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* filter diode at 2.9 uA/um and 5 pF, a first pole near 150 ns
XMF   filt  filt  vss   vss  sky130_fd_pr__nfet_01v8 w=1.4 l=2   nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
XCF   filt  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* second pole, 42 kohm and 5 pF, about 210 ns
XR2   filt  out   vss   sky130_fd_pr__res_high_po w=0.35 l=42.1
XC2   out   vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* start-up boost
* While SETTLE is high a 4x mirror copy joins the filter current and R2 is
* shorted, so Cf and C2 charge at 20 uA instead of 4 uA and both outputs
* reach their level within SETTLE.  A 4x copy of the filter diode takes the
* boost at the same density, so the boosted level is the quiescent one.
* Without it both outputs settled 0.1 V high at tt and fell back for over
* 2 us after SETTLE.  Signal and replica carry the same boost.
XMPB  boost rect  vdd   vdd  sky130_fd_pr__pfet_01v8 w=20  l=0.35 nf=4 ad=5.8  as=5.8  pd=40 ps=40
XSB   boost settle filt vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2  filt  settle out  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB  fdb   filt  vss   vss  sky130_fd_pr__nfet_01v8 w=5.6 l=2   nf=4 ad=1.62 as=1.62 pd=13.5 ps=13.5
XSFB  fdb   settle filt vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends detector
