* ------------------------------------------------------------------------------
* dac_string.sp : 6-bit resistor string threshold DAC
* ------------------------------------------------------------------------------

* ==============================================================================
* Transmission gates
* ==============================================================================
* Both devices sit on WELL: the pfet in its n-well, the nfet in a p-well
* inside a deep n-well, all tied to the string foot.  Without the nfet body
* effect the gate conducts through THR = FOOT + 0.1 V at ss_cold, where a
* grounded p-well left a dead band.  Widths come from the 0 to 32 step at
* ss_cold: 178 ns with this taper against 181 to 195 ns for the others
* tried, and about 10 ns more with the nfet body on VSS.

.subckt dac_string_switch_tap A B ON ON_B WELL VSS
* level 1, one on every tap, so kept small
XMN    A        ON       B        WELL     sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP    A        ON_B     B        WELL     sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_string_switch_tap

.subckt dac_string_switch A B ON ON_B WELL VSS
* levels 2 and 3
XMN    A        ON       B        WELL     sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP    A        ON_B     B        WELL     sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends dac_string_switch

.subckt dac_string_switch_wide A B ON ON_B WELL VSS
* levels 4 to 6, few enough to be wide
XMN    A        ON       B        WELL     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP    A        ON_B     B        WELL     sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dac_string_switch_wide

.subckt dac_string_switch_foot A B ON ON_B WELL VSS
* carries Idac; about 80 ohm at ss_cold, a foot offset of 0.25 LSB
XMN    A        ON       B        WELL     sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMP    A        ON_B     B        WELL     sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58
.ends dac_string_switch_foot

.subckt dac_string TOP FOOT THR CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM VDD VSS

* ==============================================================================
* Quiet supply
* ==============================================================================
* The nfet switch gates held high by the inverters carried rail ripple
* into the taps at 0.14 to 0.17 V/V.  About 25 kohm into 20 pF, a corner
* near 160 kHz.  A 0 to 63 step draws about 0.9 pC, which drooped a 5 pF
* supply by 185 mV and held THR off by millivolts for a microsecond at
* ss_cold.  40 pF keeps the droop near 25 mV, and the search reads at
* ff_hot within 0.75 mV (20 pF left 0.96 mV).
XRQ     VDD      vq       VSS      sky130_fd_pr__res_high_po w=0.35 l=22.5
XCQ     vq       VSS      sky130_fd_pr__cap_mim_m3_1 w=141 l=141
* The TRIM drivers get their own supply.  The foot switches carry Idac, so
* their drop (about 0.8 mV at ss_cold) follows their gate drive, and on VQ
* the droop of each code step held THR up to 1 mV high through the search.
XRT     VDD      vt       VSS      sky130_fd_pr__res_high_po w=0.35 l=45
XCT     vt       VSS      sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ==============================================================================
* Complements
* ==============================================================================
* Both polarities come from inverters on VQ, so the gates of each pair
* swing alike and the 1 kohm inputs see one gate.  Each inverter drives up
* to 64 switch gates.
XMI0P   code0_b  CODE0    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI0N   code0_b  CODE0    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR0P   code0_r  code0_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR0N   code0_r  code0_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P   code1_b  CODE1    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1N   code1_b  CODE1    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1P   code1_r  code1_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1N   code1_r  code1_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P   code2_b  CODE2    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2N   code2_b  CODE2    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2P   code2_r  code2_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2N   code2_r  code2_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3P   code3_b  CODE3    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI3N   code3_b  CODE3    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3P   code3_r  code3_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3N   code3_r  code3_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4P   code4_b  CODE4    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI4N   code4_b  CODE4    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4P   code4_r  code4_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4N   code4_r  code4_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5P   code5_b  CODE5    vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI5N   code5_b  CODE5    VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5P   code5_r  code5_b  vq       vq       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5N   code5_r  code5_b  VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMITP   trim_b   TRIM     vt       vt       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMITN   trim_b   TRIM     VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRIM again at VT level, so both foot switches get the same gate drive
XMIUP   trim_r   trim_b   vt       vt       sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIUN   trim_r   trim_b   VSS      VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* String
* ==============================================================================
* the unit of Rref, 300 ohm at tt; at 5.73 um width the model gives about
* 0.6 % sigma a unit
* half unit, two units in parallel
XRH1    base     half_foot VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XRH2    base     half_foot VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR1     base     tap1     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR2     tap1     tap2     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR3     tap2     tap3     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR4     tap3     tap4     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR5     tap4     tap5     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR6     tap5     tap6     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR7     tap6     tap7     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR8     tap7     tap8     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR9     tap8     tap9     VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR10    tap9     tap10    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR11    tap10    tap11    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR12    tap11    tap12    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR13    tap12    tap13    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR14    tap13    tap14    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR15    tap14    tap15    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR16    tap15    tap16    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR17    tap16    tap17    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR18    tap17    tap18    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR19    tap18    tap19    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR20    tap19    tap20    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR21    tap20    tap21    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR22    tap21    tap22    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR23    tap22    tap23    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR24    tap23    tap24    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR25    tap24    tap25    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR26    tap25    tap26    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR27    tap26    tap27    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR28    tap27    tap28    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR29    tap28    tap29    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR30    tap29    tap30    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR31    tap30    tap31    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR32    tap31    tap32    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR33    tap32    tap33    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR34    tap33    tap34    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR35    tap34    tap35    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR36    tap35    tap36    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR37    tap36    tap37    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR38    tap37    tap38    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR39    tap38    tap39    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR40    tap39    tap40    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR41    tap40    tap41    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR42    tap41    tap42    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR43    tap42    tap43    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR44    tap43    tap44    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR45    tap44    tap45    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR46    tap45    tap46    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR47    tap46    tap47    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR48    tap47    tap48    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR49    tap48    tap49    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR50    tap49    tap50    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR51    tap50    tap51    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR52    tap51    tap52    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR53    tap52    tap53    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR54    tap53    tap54    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR55    tap54    tap55    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR56    tap55    tap56    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR57    tap56    tap57    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR58    tap57    tap58    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR59    tap58    tap59    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR60    tap59    tap60    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR61    tap60    tap61    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR62    tap61    tap62    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR63    tap62    tap63    VSS      sky130_fd_pr__res_high_po w=5.73 l=4
XR64    tap63    TOP      VSS      sky130_fd_pr__res_high_po w=5.73 l=4

* ==============================================================================
* Foot switches
* ==============================================================================
* TRIM low closes XSHORT across the half unit and opens XFOOT in series
* with it.  The string current crosses one such switch in either state, so
* the step is exactly half a unit and the switch drop is a fixed offset
* that the trim absorbs.  Each switch has one device on trim_b and one on
* trim_r, so the closing one conducts before the opening one lets go and
* the string is never left open.
XSHORT  base      FOOT     trim_b   trim_r   base     VSS      dac_string_switch_foot
XFOOT   half_foot FOOT     trim_r   trim_b   base     VSS      dac_string_switch_foot

* ==============================================================================
* Switch tree
* ==============================================================================
* level 1, CODE0
XS1_0     base        level1_0    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_1     tap1        level1_0    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_2     tap2        level1_1    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_3     tap3        level1_1    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_4     tap4        level1_2    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_5     tap5        level1_2    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_6     tap6        level1_3    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_7     tap7        level1_3    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_8     tap8        level1_4    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_9     tap9        level1_4    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_10    tap10       level1_5    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_11    tap11       level1_5    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_12    tap12       level1_6    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_13    tap13       level1_6    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_14    tap14       level1_7    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_15    tap15       level1_7    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_16    tap16       level1_8    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_17    tap17       level1_8    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_18    tap18       level1_9    code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_19    tap19       level1_9    code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_20    tap20       level1_10   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_21    tap21       level1_10   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_22    tap22       level1_11   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_23    tap23       level1_11   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_24    tap24       level1_12   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_25    tap25       level1_12   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_26    tap26       level1_13   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_27    tap27       level1_13   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_28    tap28       level1_14   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_29    tap29       level1_14   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_30    tap30       level1_15   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_31    tap31       level1_15   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_32    tap32       level1_16   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_33    tap33       level1_16   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_34    tap34       level1_17   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_35    tap35       level1_17   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_36    tap36       level1_18   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_37    tap37       level1_18   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_38    tap38       level1_19   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_39    tap39       level1_19   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_40    tap40       level1_20   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_41    tap41       level1_20   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_42    tap42       level1_21   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_43    tap43       level1_21   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_44    tap44       level1_22   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_45    tap45       level1_22   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_46    tap46       level1_23   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_47    tap47       level1_23   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_48    tap48       level1_24   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_49    tap49       level1_24   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_50    tap50       level1_25   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_51    tap51       level1_25   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_52    tap52       level1_26   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_53    tap53       level1_26   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_54    tap54       level1_27   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_55    tap55       level1_27   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_56    tap56       level1_28   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_57    tap57       level1_28   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_58    tap58       level1_29   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_59    tap59       level1_29   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_60    tap60       level1_30   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_61    tap61       level1_30   code0_r   code0_b   base     VSS      dac_string_switch_tap
XS1_62    tap62       level1_31   code0_b   code0_r   base     VSS      dac_string_switch_tap
XS1_63    tap63       level1_31   code0_r   code0_b   base     VSS      dac_string_switch_tap

* level 2, CODE1
XS2_0     level1_0    level2_0    code1_b   code1_r   base     VSS      dac_string_switch
XS2_1     level1_1    level2_0    code1_r   code1_b   base     VSS      dac_string_switch
XS2_2     level1_2    level2_1    code1_b   code1_r   base     VSS      dac_string_switch
XS2_3     level1_3    level2_1    code1_r   code1_b   base     VSS      dac_string_switch
XS2_4     level1_4    level2_2    code1_b   code1_r   base     VSS      dac_string_switch
XS2_5     level1_5    level2_2    code1_r   code1_b   base     VSS      dac_string_switch
XS2_6     level1_6    level2_3    code1_b   code1_r   base     VSS      dac_string_switch
XS2_7     level1_7    level2_3    code1_r   code1_b   base     VSS      dac_string_switch
XS2_8     level1_8    level2_4    code1_b   code1_r   base     VSS      dac_string_switch
XS2_9     level1_9    level2_4    code1_r   code1_b   base     VSS      dac_string_switch
XS2_10    level1_10   level2_5    code1_b   code1_r   base     VSS      dac_string_switch
XS2_11    level1_11   level2_5    code1_r   code1_b   base     VSS      dac_string_switch
XS2_12    level1_12   level2_6    code1_b   code1_r   base     VSS      dac_string_switch
XS2_13    level1_13   level2_6    code1_r   code1_b   base     VSS      dac_string_switch
XS2_14    level1_14   level2_7    code1_b   code1_r   base     VSS      dac_string_switch
XS2_15    level1_15   level2_7    code1_r   code1_b   base     VSS      dac_string_switch
XS2_16    level1_16   level2_8    code1_b   code1_r   base     VSS      dac_string_switch
XS2_17    level1_17   level2_8    code1_r   code1_b   base     VSS      dac_string_switch
XS2_18    level1_18   level2_9    code1_b   code1_r   base     VSS      dac_string_switch
XS2_19    level1_19   level2_9    code1_r   code1_b   base     VSS      dac_string_switch
XS2_20    level1_20   level2_10   code1_b   code1_r   base     VSS      dac_string_switch
XS2_21    level1_21   level2_10   code1_r   code1_b   base     VSS      dac_string_switch
XS2_22    level1_22   level2_11   code1_b   code1_r   base     VSS      dac_string_switch
XS2_23    level1_23   level2_11   code1_r   code1_b   base     VSS      dac_string_switch
XS2_24    level1_24   level2_12   code1_b   code1_r   base     VSS      dac_string_switch
XS2_25    level1_25   level2_12   code1_r   code1_b   base     VSS      dac_string_switch
XS2_26    level1_26   level2_13   code1_b   code1_r   base     VSS      dac_string_switch
XS2_27    level1_27   level2_13   code1_r   code1_b   base     VSS      dac_string_switch
XS2_28    level1_28   level2_14   code1_b   code1_r   base     VSS      dac_string_switch
XS2_29    level1_29   level2_14   code1_r   code1_b   base     VSS      dac_string_switch
XS2_30    level1_30   level2_15   code1_b   code1_r   base     VSS      dac_string_switch
XS2_31    level1_31   level2_15   code1_r   code1_b   base     VSS      dac_string_switch

* level 3, CODE2
XS3_0     level2_0    level3_0    code2_b   code2_r   base     VSS      dac_string_switch
XS3_1     level2_1    level3_0    code2_r   code2_b   base     VSS      dac_string_switch
XS3_2     level2_2    level3_1    code2_b   code2_r   base     VSS      dac_string_switch
XS3_3     level2_3    level3_1    code2_r   code2_b   base     VSS      dac_string_switch
XS3_4     level2_4    level3_2    code2_b   code2_r   base     VSS      dac_string_switch
XS3_5     level2_5    level3_2    code2_r   code2_b   base     VSS      dac_string_switch
XS3_6     level2_6    level3_3    code2_b   code2_r   base     VSS      dac_string_switch
XS3_7     level2_7    level3_3    code2_r   code2_b   base     VSS      dac_string_switch
XS3_8     level2_8    level3_4    code2_b   code2_r   base     VSS      dac_string_switch
XS3_9     level2_9    level3_4    code2_r   code2_b   base     VSS      dac_string_switch
XS3_10    level2_10   level3_5    code2_b   code2_r   base     VSS      dac_string_switch
XS3_11    level2_11   level3_5    code2_r   code2_b   base     VSS      dac_string_switch
XS3_12    level2_12   level3_6    code2_b   code2_r   base     VSS      dac_string_switch
XS3_13    level2_13   level3_6    code2_r   code2_b   base     VSS      dac_string_switch
XS3_14    level2_14   level3_7    code2_b   code2_r   base     VSS      dac_string_switch
XS3_15    level2_15   level3_7    code2_r   code2_b   base     VSS      dac_string_switch

* level 4, CODE3
XS4_0     level3_0    level4_0    code3_b   code3_r   base     VSS      dac_string_switch_wide
XS4_1     level3_1    level4_0    code3_r   code3_b   base     VSS      dac_string_switch_wide
XS4_2     level3_2    level4_1    code3_b   code3_r   base     VSS      dac_string_switch_wide
XS4_3     level3_3    level4_1    code3_r   code3_b   base     VSS      dac_string_switch_wide
XS4_4     level3_4    level4_2    code3_b   code3_r   base     VSS      dac_string_switch_wide
XS4_5     level3_5    level4_2    code3_r   code3_b   base     VSS      dac_string_switch_wide
XS4_6     level3_6    level4_3    code3_b   code3_r   base     VSS      dac_string_switch_wide
XS4_7     level3_7    level4_3    code3_r   code3_b   base     VSS      dac_string_switch_wide

* level 5, CODE4
XS5_0     level4_0    level5_0    code4_b   code4_r   base     VSS      dac_string_switch_wide
XS5_1     level4_1    level5_0    code4_r   code4_b   base     VSS      dac_string_switch_wide
XS5_2     level4_2    level5_1    code4_b   code4_r   base     VSS      dac_string_switch_wide
XS5_3     level4_3    level5_1    code4_r   code4_b   base     VSS      dac_string_switch_wide

* level 6, CODE5
XS6_0     level5_0    THR         code5_b   code5_r   base     VSS      dac_string_switch_wide
XS6_1     level5_1    THR         code5_r   code5_b   base     VSS      dac_string_switch_wide

* ==============================================================================
* Filter and parasitic loads
* ==============================================================================
* 0.6 pF: 1 pF left the 0 to 32 step near 255 ns at ss_cold.  The bottom
* plate is on FOOT, so the charge of a code step returns to the string.
XCTHR   THR      FOOT      sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* estimated wire loads
CWTHR   THR      VSS      20f
CWTOP   TOP      VSS      20f
CWBASE  base     VSS      10f
CWC0    code0_r  VSS      20f
CWC0B   code0_b  VSS      20f
CWC1    code1_r  VSS      20f
CWC1B   code1_b  VSS      20f
CWC2    code2_r  VSS      20f
CWC2B   code2_b  VSS      20f
CWC3    code3_r  VSS      20f
CWC3B   code3_b  VSS      20f
CWC4    code4_r  VSS      20f
CWC4B   code4_b  VSS      20f
CWC5    code5_r  VSS      20f
CWC5B   code5_b  VSS      20f
* estimated bottom and sidewall of the deep n-well under the tree
CWWELL  base     VSS      0.7p
.ends dac_string
