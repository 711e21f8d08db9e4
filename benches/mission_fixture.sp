* ------------------------------------------------------------------------------
* mission_fixture.sp : sources and trim search of the mission runs
* ------------------------------------------------------------------------------

* ==============================================================================
* Schedule
* ==============================================================================
* The first run trims at 27 C and 1.8 V whatever the corner's own
* temperature and rail, as production test does.  Every run starts from the
* operating point with EN high, which is the settled bias, so no run spends
* time on start-up (the start_up bench covers it).  30 mVpp at 20.625 MHz
* from the start, START at 0.6 us, and the search ends near 5.35 us.
*
* Each read run then loads the stored code with TRIM low at one point of
* temperature and rail.  The ripple is 32 mVpp up to 2.8 us and 28 mVpp up
* to 4.8 us, and the last 0.8 us of each level is judged.  32 mVpp rises
* from zero into a fail level and 28 mVpp falls into a pass level, so a read
* taken before DET has settled can only add wrong reads.
.param search=1 first_level=0.03 second_level=0.03 stored=29
Vamp   amp    0      pwl(0 {first_level} 2.8u {first_level} 2.801u {second_level})
Vfreq  freq   0      20.625e6

* ==============================================================================
* Clock gate
* ==============================================================================
* High holds CLK low.  The search run clocks throughout.  A read run clocks
* while the code loads and from 0.49 us before each judged window, as the
* trim bench does.  Each edge lies 10 ns into a low phase.
Vgs    gs     0      0
Vgr    gr     0      pwl(0 0 0.61u 0 0.611u 1 1.51u 1 1.511u 0 2.81u 0 2.811u 1 3.51u 1 3.511u 0)
Bgate  clk    0      I = ({search} * v(gs) + (1 - {search}) * v(gr)) * v(clk)

* ==============================================================================
* Enable, range, reset, start and load
* ==============================================================================
Vens   ens    0      {vdig}
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
Vrst   rsts   0      pwl(0 0 0.1u 0 0.1002u {vdig})
Rrst   rsts   rstn   1k
Vsta   stas   0      pwl(0 0 0.6u 0 0.6002u {search * vdig} 0.65u {search * vdig} 0.6502u 0)
Rsta   stas   start  1k
Vload  loads  0      pwl(0 0 0.2u 0 0.2002u {(1 - search) * vdig} 0.3u {(1 - search) * vdig} 0.3002u 0)
Rload  loads  load   1k
Vhalf  half   0      {vdd/2}
Vdhalf dhalf  0      {vdig/2}

* stored code
Vst5   st5    0      {vdig * (floor(stored / 32) - 2 * floor(stored / 64))}
Vst4   st4    0      {vdig * (floor(stored / 16) - 2 * floor(stored / 32))}
Vst3   st3    0      {vdig * (floor(stored / 8) - 2 * floor(stored / 16))}
Vst2   st2    0      {vdig * (floor(stored / 4) - 2 * floor(stored / 8))}
Vst1   st1    0      {vdig * (floor(stored / 2) - 2 * floor(stored / 4))}
Vst0   st0    0      {vdig * (stored - 2 * floor(stored / 2))}

* ==============================================================================
* Trim search, co-simulated in Icarus
* ==============================================================================
ainputs  [clk rstn start load st5 st4 st3 st2 st1 st0 fail]
+        [clk_d rstn_d start_d load_d st5_d st4_d st3_d st2_d st1_d st0_d fail_d] input_bridge
asearch  [clk_d rstn_d start_d load_d st5_d st4_d st3_d st2_d st1_d st0_d fail_d]
+        [c5_d c4_d c3_d c2_d c1_d c0_d trim_d done_d range_d] trim_logic
aoutputs [c5_d c4_d c3_d c2_d c1_d c0_d trim_d done_d range_d]
+        [c5s c4s c3s c2s c1s c0s trs dones ranges] output_bridge
Rc5    c5s    code5  1k
Rc4    c4s    code4  1k
Rc3    c3s    code3  1k
Rc2    c2s    code2  1k
Rc1    c1s    code1  1k
Rc0    c0s    code0  1k
Rtr    trs    trim   1k
Rdone  dones  done   1k
Cdone  done   0      10f
Rrange ranges out_of_range 1k
Corng  out_of_range 0 10f

.model input_bridge  adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n
.model trim_logic    d_cosim simulation="ivlng" sim_args=["rtl/trim_search.vvp"] delay=0.3n

.option method=gear
.option klu
