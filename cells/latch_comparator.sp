* ==============================================================================
* latch_comparator.sp : StrongARM comparator with SR latch output
* ==============================================================================

.subckt latch_comparator INP INN CLK EN FAIL VDD VSS

* ------------------------------------------------------------------------------
* Clock input, gating and self-timed reset
* ------------------------------------------------------------------------------

* CLK wire load
Cclk       CLK        VSS        50f

* gate_b = nand(CLK, EN)
XMgn1      gate_b     CLK        gate_s     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMgn2      gate_s     EN         VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMgp1      gate_b     CLK        VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMgp2      gate_b     EN         VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* The evaluation ends as soon as the decision is held (done_hold), not at the
* falling CLK edge. The input pair then gives its channel charge back within
* a few ns, so the kick on THR has decayed by the next edge.
* eval_m = nor(gate_b, done_hold)
XMen1      eval_m     gate_b     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMen2      eval_m     done_hold  VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMep1      eval_m     gate_b     eval_s     VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMep2      eval_s     done_hold  VDD        VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* clock buffer
XMbn1      eval_b     eval_m     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMbp1      eval_b     eval_m     VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbn2      eval       eval_b     VSS        VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbp2      eval       eval_b     VDD        VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Done only when the outputs are complementary, so the common-mode dip of both
* outputs at high input common mode cannot end the evaluation early.
* done_b = aoi22(set_m, reset_b, reset_m, set_b)
XMdn1      done_b     set_m      done_s1    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdn2      done_s1    reset_b    VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdn3      done_b     reset_m    done_s2    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdn4      done_s2    set_b      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdp1      done_b     set_m      done_s3    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdp2      done_b     reset_b    done_s3    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdp3      done_s3    reset_m    VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdp4      done_s3    set_b      VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdn5      done       done_b     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdp5      done       done_b     VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* done hold, cleared while gate_b is high
* done_hold = nor(gate_b, hold_b), hold_b = nor(done, done_hold)
XMhn1      done_hold  gate_b     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMhn2      done_hold  hold_b     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMhp1      done_hold  gate_b     hold_s1    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhp2      hold_s1    hold_b     VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhn3      hold_b     done       VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMhn4      hold_b     done_hold  VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMhp3      hold_b     done       hold_s2    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhp4      hold_s2    done_hold  VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail
XMtail     tail       eval       VSS        VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* input pair, INP is DET
* Offset sigma 2.37 mV, mean 0.28 mV (30 mismatch samples, seeds 1 to 30, tt,
* 0.8 V common mode), so 7.1 mV at 3 sigma. 12/0.4 gave 3.04 mV and 16/0.4
* gave 2.65 mV. comparator_delay at 0.8 V gives 1.3 ns (tt), 1.9 ns (ss_cold)
* and 1.0 ns (ff_hot) for 1 mV. At the low end of the input range 1 mV takes
* 8.5 ns at 0.55 V (tt) and 9.2 ns at 0.63 V (ss_cold).
XMinp      drain_p    INP        tail       VSS  sky130_fd_pr__nfet_01v8 w=20   l=0.4  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMinn      drain_n    INN        tail       VSS  sky130_fd_pr__nfet_01v8 w=20   l=0.4  ad=5.8   as=5.8   pd=40.58 ps=40.58

* Kickback cancellation. Each gate sees a MOS capacitor whose channel empties
* as eval rises, giving back the charge that the input device draws as the
* tail falls. THR is the string tap with 0.6 pF to FOOT, which the buffer
* loop holds only slowly, so during the decision THR has far less
* capacitance than DET (5 pF). Its capacitor is therefore wider: with 5.6 on
* both inputs the trip sat at -5.3 mV at tt in the chip's THR network, with
* 8 it sits within -0.4 to +0.7 mV over the corners at code 29, with REP
* from 0.6 to 0.83 V.
XMkp       eval       INP        eval       VSS  sky130_fd_pr__nfet_01v8 w=5.6  l=0.4  ad=1.624 as=1.624 pd=11.78 ps=11.78
XMkn       eval       INN        eval       VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.4  ad=2.32  as=2.32  pd=16.58 ps=16.58

* cross-coupled pair, out_p falls when INP wins
* Latch mismatch adds about 1.4 mV sigma in quadrature. Larger latch devices
* (1.5/0.5 PMOS, 1.5/0.3 NMOS) gave 2.30 mV against 2.37 mV for 1 ns more
* delay at 0.55 V, so the latch stays small.
XMnp       out_p      out_n      drain_p    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMnn       out_n      out_p      drain_n    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpp       out_p      out_n      VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpn       out_n      out_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge
XMrp       out_p      eval       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrn       out_n      eval       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrdp      drain_p    eval       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMrdn      drain_n    eval       VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Output buffers, SR latch and FAIL driver
* ------------------------------------------------------------------------------

* Equal inverters isolate out_p and out_n from the SR latch, whose input
* capacitance depends on its state and gave 4 mV of hysteresis.
XMsmn      set_m      out_p      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsmp      set_m      out_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsbn      set_b      set_m      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsbp      set_b      set_m      VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtmn      reset_m    out_n      VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtmp      reset_m    out_n      VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtbn      reset_b    reset_m    VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtbp      reset_b    reset_m    VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* q = nand3(set_b, q_b, VDD)
XMqn1      q          set_b      q_s1       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqn2      q_s1       q_b        q_s2       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqn3      q_s2       VDD        VSS        VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqp1      q          set_b      VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqp2      q          q_b        VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqp3      q          VDD        VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* q_b = nand3(reset_b, q, EN), so EN low clears FAIL
XMqbn1     q_b        reset_b    qb_s1      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqbn2     qb_s1      q          qb_s2      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqbn3     qb_s2      EN         VSS        VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqbp1     q_b        reset_b    VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqbp2     q_b        q          VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqbp3     q_b        EN         VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FAIL driver and matching load on q
XMfn       FAIL       q_b        VSS        VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMfp       FAIL       q_b        VDD        VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMxn       q_load     q          VSS        VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMxp       q_load     q          VDD        VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends latch_comparator
