* ------------------------------------------------------------------------------
* dac_reference.sp : DAC current reference and string foot buffer
* ------------------------------------------------------------------------------

.subckt dac_reference_bias VREF IB EN HALF BIASP ENB ENI VDD VSS

* ==============================================================================
* Enable
* ==============================================================================
* L=0.5 throughout the logic: at ff_hot a minimum-length pfet leaks about
* 0.2 uA/um with its gate at the rail
XMEN1  ENB      EN       VDD      VDD      sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2  ENB      EN       VSS      VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEN3  ENI      ENB      VDD      VDD      sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN4  ENI      ENB      VSS      VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFF  BIASP    ENI      VDD      VDD      sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* IB diode and cascode bias
* ==============================================================================
* 0.1 uA/um at 4 uA, the density of the mirror cascodes, so their VSG
* cancels this one and Rb sets the mirror VSD
XMB    BIASP    BIASP    VDD      VDD      sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 60 kohm: the mirror keeps 0.11 V at tt and 0.13 V at ss_cold on
* a 1.49 V rail, equal on diode and copy, and IB stays 0.15 V above VSS
* for the bias tree sink
XRB    BIASP    IB       VSS      sky130_fd_pr__res_high_po w=0.35 l=58
* holds the cascode gate to the rail against the sink drain load, kept
* small because IB must slew 1.1 V at enable
XCIB   IB       VDD      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Reference divider
* ==============================================================================
* 400 kohm halves load VREF with 0.75 uA (0.1 % of LSB in a 1 kohm source)
* and keep the enable switch below 0.1 % of a half
XRD1   VREF         divider1     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD2   divider1     divider2     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD3   divider2     divider3     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD4   divider3     HALF         VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD5   HALF         divider5     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD6   divider5     divider6     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD7   divider6     divider7     VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XRD8   divider7     divider_foot VSS      sky130_fd_pr__res_high_po w=0.35 l=100
XMDIV  divider_foot ENI      VSS      VSS      sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_reference_bias

.subckt dac_reference_ota INP INN OUT BIASP ENB VDD VSS

* ==============================================================================
* Tail and input pair
* ==============================================================================
* 4 uA, a copy of the IB diode; sized for the slew of the force gates at
* enable
XMT    tail     BIASP    VDD      VDD      sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.05 uA/um, gm/ID 17 (p050 table at tt).  VSG stays near 1.0 V at
* ss_cold, which leaves the tail 0.14 V at a 1.49 V rail, and near 0.66 V
* at ff_hot, which keeps OUT 0.24 V under the pair.  Well on the tail.
XMINP  mirror   INP      tail     tail     sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMINN  OUT      INN      tail     tail     sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ==============================================================================
* Mirror load
* ==============================================================================
* 1 uA/um at L=8 puts the diode within 0.1 V of OUT, so the systematic
* offset stays under 1 mV at every corner
XML1   mirror   mirror   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2   OUT      mirror   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole with the force gates; 0.5 pF lifts the phase margin at
* ss_cold from 66 to 77 degrees
XCC    OUT      VSS      sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMOFF  OUT      ENB      VSS      VSS      sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_reference_ota

.subckt dac_reference_output GATE FEEDBACK ISRC CASCODE ENI VDD VSS

* ==============================================================================
* Force
* ==============================================================================
* 10 uA in 90/4: 0.11 uA/um, gm/ID 22.5 (l200 table at tt), so gm Rs is
* 6.8 at 0.3 V and the device is degenerated eightfold
XMF1   diode     GATE      FEEDBACK  VSS      sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMF2   diode     GATE      FEEDBACK  VSS      sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMF3   diode     GATE      FEEDBACK  VSS      sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ==============================================================================
* Rref
* ==============================================================================
* 100 string units at VREF / 2, so Idac x Runit is VREF / 200 at any
* resistor corner
XRF1   FEEDBACK force1   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF2   force1   force2   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF3   force2   force3   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF4   force3   force4   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF5   force4   force5   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF6   force5   force6   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF7   force6   force7   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF8   force7   force8   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF9   force8   force9   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF10  force9   force10  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF11  force10  force11  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF12  force11  force12  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF13  force12  force13  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF14  force13  force14  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF15  force14  force15  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF16  force15  force16  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF17  force16  force17  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF18  force17  force18  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF19  force18  force19  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF20  force19  force20  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF21  force20  force21  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF22  force21  force22  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF23  force22  force23  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF24  force23  force24  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF25  force24  force25  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF26  force25  force26  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF27  force26  force27  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF28  force27  force28  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF29  force28  force29  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF30  force29  force30  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF31  force30  force31  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF32  force31  force32  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF33  force32  force33  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF34  force33  force34  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF35  force34  force35  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF36  force35  force36  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF37  force36  force37  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF38  force37  force38  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF39  force38  force39  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF40  force39  force40  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF41  force40  force41  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF42  force41  force42  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF43  force42  force43  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF44  force43  force44  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF45  force44  force45  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF46  force45  force46  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF47  force46  force47  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF48  force47  force48  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF49  force48  force49  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF50  force49  force50  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF51  force50  force51  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF52  force51  force52  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF53  force52  force53  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF54  force53  force54  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF55  force54  force55  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF56  force55  force56  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF57  force56  force57  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF58  force57  force58  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF59  force58  force59  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF60  force59  force60  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF61  force60  force61  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF62  force61  force62  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF63  force62  force63  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF64  force63  force64  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF65  force64  force65  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF66  force65  force66  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF67  force66  force67  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF68  force67  force68  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF69  force68  force69  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF70  force69  force70  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF71  force70  force71  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF72  force71  force72  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF73  force72  force73  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF74  force73  force74  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF75  force74  force75  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF76  force75  force76  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF77  force76  force77  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF78  force77  force78  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF79  force78  force79  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF80  force79  force80  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF81  force80  force81  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF82  force81  force82  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF83  force82  force83  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF84  force83  force84  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF85  force84  force85  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF86  force85  force86  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF87  force86  force87  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF88  force87  force88  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF89  force88  force89  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF90  force89  force90  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF91  force90  force91  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF92  force91  force92  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF93  force92  force93  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF94  force93  force94  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF95  force94  force95  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF96  force95  force96  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF97  force96  force97  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF98  force97  force98  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF99  force98  force99  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRF100 force99  VSS      VSS      sky130_fd_pr__res_high_po w=5.73 l=4

* ==============================================================================
* Rail mirror
* ==============================================================================
* 20 x 100/0.5 at 10 uA: 0.005 uA/um keeps VSG near 0.95 V at ss_cold,
* so the diode node stays 0.15 V above FEEDBACK at a 1.49 V rail.  gm/ID
* is 20 (p050 table at tt); with the degeneration below, the area gives
* the copy 0.26 % sigma in 40 mismatch samples.  The gate capacitance
* returns to the rail.
XMD1   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD2   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD3   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD4   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD5   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD6   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD7   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD8   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD9   diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD10  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD11  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD12  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD13  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD14  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD15  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD16  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD17  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD18  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD19  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD20  diode_top  diode    diode_source  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC1   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC2   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC3   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC4   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC5   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC6   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC7   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC8   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC9   copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC10  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC11  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC12  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC13  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC14  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC15  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC16  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC17  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC18  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC19  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMC20  copy_top   diode    copy_source   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* 25 string units, 75 mV at 10 uA: gm R is 1.5, which more than halves
* the pfet mismatch for the headroom left at ss_cold
XRDG1  VDD           diode_degen1  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG2  diode_degen1  diode_degen2  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG3  diode_degen2  diode_degen3  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG4  diode_degen3  diode_degen4  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG5  diode_degen4  diode_degen5  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG6  diode_degen5  diode_degen6  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG7  diode_degen6  diode_degen7  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG8  diode_degen7  diode_degen8  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG9  diode_degen8  diode_degen9  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG10 diode_degen9  diode_degen10 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG11 diode_degen10 diode_degen11 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG12 diode_degen11 diode_degen12 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG13 diode_degen12 diode_degen13 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG14 diode_degen13 diode_degen14 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG15 diode_degen14 diode_degen15 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG16 diode_degen15 diode_degen16 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG17 diode_degen16 diode_degen17 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG18 diode_degen17 diode_degen18 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG19 diode_degen18 diode_degen19 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG20 diode_degen19 diode_degen20 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG21 diode_degen20 diode_degen21 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG22 diode_degen21 diode_degen22 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG23 diode_degen22 diode_degen23 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG24 diode_degen23 diode_degen24 VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRDG25 diode_degen24 diode_source  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG1  VDD           copy_degen1   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG2  copy_degen1   copy_degen2   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG3  copy_degen2   copy_degen3   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG4  copy_degen3   copy_degen4   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG5  copy_degen4   copy_degen5   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG6  copy_degen5   copy_degen6   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG7  copy_degen6   copy_degen7   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG8  copy_degen7   copy_degen8   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG9  copy_degen8   copy_degen9   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG10 copy_degen9   copy_degen10  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG11 copy_degen10  copy_degen11  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG12 copy_degen11  copy_degen12  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG13 copy_degen12  copy_degen13  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG14 copy_degen13  copy_degen14  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG15 copy_degen14  copy_degen15  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG16 copy_degen15  copy_degen16  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG17 copy_degen16  copy_degen17  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG18 copy_degen17  copy_degen18  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG19 copy_degen18  copy_degen19  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG20 copy_degen19  copy_degen20  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG21 copy_degen20  copy_degen21  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG22 copy_degen21  copy_degen22  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG23 copy_degen22  copy_degen23  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG24 copy_degen23  copy_degen24  VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRCG25 copy_degen24  copy_source   VSS      sky130_fd_pr__res_high_po w=5.73 l=4
* cascodes at the density of the IB diode
XMDC   diode      CASCODE  diode_top  VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMCC   ISRC       CASCODE  copy_top   VDD      sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMOFF  diode      ENI      VDD      VDD      sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_reference_output

.subckt dac_reference_buffer REP SENSE FOOT BIASP ENB VDD VSS

* ==============================================================================
* Tail
* ==============================================================================
* 2 uA, half the IB diode, from the rail.  Its drain sits one input VSG
* above REP, so a step of the rail moves only the tail current, which both
* sides share.  At ss, -40 C, 1.62 V it keeps 0.21 V from source to drain.
XMT    tail     BIASP    VDD      VDD      sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ==============================================================================
* Input pair and mirror
* ==============================================================================
* pfet_01v8_lvt at 0.025 uA/um, bodies on the tail.  FOOT must sit on the
* diode side for negative feedback.  Both drains sit at an nfet gate level,
* the mirror diode's and the sink's, which the rail does not move, so the
* systematic offset stays within 0.14 mV over the rail at each temperature
* and die (the former nfet pair on a pfet mirror, whose drains sat 0.3 to
* 1.0 V apart with the rail between them, moved 2.6 to 2.9 mV).  40/1
* rather than 10/4 for 0.15 V less VSG, which the tail needs at ss_cold.
* The kit's pfet_01v8_lvt matches about half as well as nfet_01v8_lvt for
* the same gate area, so the random offset grows, to 4.6 mV sigma against
* 2.5 mV (12 samples at tt), which the trim takes up.  80/2 on a 4/2
* mirror gave 2.1 mV, but moved the slow die's next code up at 125 C and
* 1.62 V from 31.83 to 32.03 mVpp, past the read at 32 mVpp.
XMIS   mirror   SENSE    tail     tail     sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIR   out      REP      tail     tail     sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet_01v8 near the sink's density, so the diode sits within 30 mV of the
* sink's gate level at every corner
XMLD   mirror   mirror   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO   out      mirror   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Sink and compensation
* ==============================================================================
* carries Idac; gm about 200 uS sets the pole at FOOT (about 2 pF of
* switches and well)
XMS    FOOT     out      VSS      VSS      sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Miller from the sink gate to FOOT.  About 60 kohm puts the zero near the
* FOOT pole.
XRZ    out      null     VSS      sky130_fd_pr__res_high_po w=0.35 l=60
XCC    null     FOOT     sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* holds the sink off while EN is low
XMOFF  out      ENB      VSS      VSS      sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_reference_buffer

.subckt dac_reference VREF IB ISRC REP FOOT EN VDD VSS
XBIAS  VREF     IB       EN       half     biasp    enb      eni      VDD      VSS      dac_reference_bias
XOTA   half     feedback gate     biasp    enb      VDD      VSS      dac_reference_ota
XOUT   gate     feedback ISRC     IB       eni      VDD      VSS      dac_reference_output
XBUF   REP      FOOT     FOOT     biasp    enb      VDD      VSS      dac_reference_buffer
.ends dac_reference
