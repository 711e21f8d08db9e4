trim: binary-search trim at 30 mVpp, reads after trim, detection time
* ------------------------------------------------------------------------------
* trim.sp : trim search, trimmed reads and step detection
* ------------------------------------------------------------------------------
.include fixture.sp

* ==============================================================================
* Schedule
* ==============================================================================
* 0.1 us EN, 0.15 us reset released, 1.6 us start.  The search holds 30 mVpp
* and ends about 4.7 us after start.  It stays for one 1.6 us beat of ripple
* and clock at the trimmed code.  Trimmed reads at 28, 32, 29 and 31 mVpp
* run in 1.8 us steps from 8.2 us, all at 20.625 MHz, and each step's last
* 16 reads are judged.  At 15.4 us the ripple stops and the frequency moves
* to 20 MHz, and at 16.4 us it steps to 50 mVpp.
Vamp   amp    0      pwl(0 0.03 8.2u 0.03 8.201u 0.028 10.0u 0.028 10.001u 0.032 11.8u 0.032
+                        11.801u 0.029 13.6u 0.029 13.601u 0.031 15.4u 0.031 15.401u 0
+                        16.4u 0 16.401u 0.05)
Vfreq  freq   0      pwl(0 20.625e6 15.4u 20.625e6 15.401u 20e6)

* ==============================================================================
* Enable, range and search control
* ==============================================================================
Vens   ens    0      pwl(0 0 0.1u 0 0.1002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
Vrst   rsts   0      pwl(0 0 0.15u 0 0.1502u {vdig})
Rrst   rsts   rstn   1k
Vsta   stas   0      pwl(0 0 1.6u 0 1.6002u {vdig} 1.65u {vdig} 1.6502u 0)
Rsta   stas   start  1k
Vhalf  half   0      {vdd/2}
Vdhalf dhalf  0      {vdig/2}

* ==============================================================================
* Trim search, co-simulated in Icarus
* ==============================================================================
ainputs  [clk rstn start 0 0 0 0 0 0 0 fail]
+        [clk_d rstn_d start_d load_d st5 st4 st3 st2 st1 st0 fail_d] input_bridge
asearch  [clk_d rstn_d start_d load_d st5 st4 st3 st2 st1 st0 fail_d]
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
Rdone  dones  0      100k
Rrange ranges out_of_range 1k
Corng  out_of_range 0 10f

* The module path is relative because d_cosim lowercases it, and the run
* changes to the repository's build folder before the transient.
.model input_bridge  adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n
.model trim_logic    d_cosim simulation="ivlng" sim_args=["rtl/trim_search.vvp"] delay=0.3n

* Trapezoidal integration gives false alternating decisions in long
* comparator runs; gear is the cheapest cure.
.option method=gear

.control
set num_threads=1
set xtrtol=7
save fail half dhalf code5 code4 code3 code2 code1 code0 trim out_of_range xdut.thr xdut.rep xdut.det xdut.foot
cd $ROOT/build
tran 50n 17.4u 0 0.5n

let thr_rep = v(xdut.thr) - v(xdut.rep)
let det_rep = v(xdut.det) - v(xdut.rep)
let foot_rep = v(xdut.foot) - v(xdut.rep)
let bit = v(dhalf)[0]
let code = 32 * (v(code5) gt bit) + 16 * (v(code4) gt bit) + 8 * (v(code3) gt bit) + 4 * (v(code2) gt bit) + 2 * (v(code1) gt bit) + (v(code0) gt bit)
let trimming = v(trim) gt bit
let over = v(out_of_range) gt bit
let read_threshold = v(half)[0]

* Detector at the trimmed reads, averaged.  Threshold and buffer offset at
* the same instants as the search samples (every 50 ns, just before the
* falling CLK edge), because an average would take in the dip of THR after
* each decision and read about 1 mV low.
let out28 = -99
let out32 = -99
meas tran out28 avg det_rep from=9.2u to=10.0u
meas tran out32 avg det_rep from=11.0u to=11.8u
if out28 = -99 | out32 = -99
  echo "error a measure failed"
end
let thr28 = 0
let foot28 = 0
let level_count = 0
let level_time = 9.2e-6
while level_time < 9.99e-6
  let thr_point = -99
  let foot_point = -99
  meas tran thr_point find thr_rep at=$&level_time
  meas tran foot_point find foot_rep at=$&level_time
  if thr_point = -99 | foot_point = -99
    echo "error a measure failed"
  end
  let thr28 = thr28 + thr_point / 16
  let foot28 = foot28 + foot_point / 16
  let level_count = level_count + 1
  let level_time = level_time + 50e-9
end
if level_count = 16
  echo "levels $&out28 $&out32 $&thr28 $&foot28"
else
  echo "error the threshold was sampled $&level_count times"
end
echo "threshold $&read_threshold"
echo "segment 9.2e-6 10.0e-6 pass"
echo "segment 11.0e-6 11.8e-6 fail"
echo "tight 12.8e-6 13.6e-6 pass"
echo "tight 14.6e-6 15.4e-6 fail"
echo "step 16.4e-6"
echo "search_end 6.6e-6"

* Drift of the threshold's base over the search trials, from the MSB trial
* (3.55 us) to the end of the search (6.3 us).  REP is the replica's output
* and carries no signal, so its excursion from its value at the end of the
* search is the drift of DET - REP at zero ripple that the search sees.
let rep_end = -99
let rep_high = -99
let rep_low = -99
meas tran rep_end find v(xdut.rep) at=6.3u
meas tran rep_high max v(xdut.rep) from=3.55u to=6.3u
meas tran rep_low min v(xdut.rep) from=3.55u to=6.3u
if rep_end = -99 | rep_high = -99 | rep_low = -99
  echo "error a measure failed"
end
echo "rep_span $&rep_end $&rep_high $&rep_low"

* DET - THR at every rising CLK edge, as the comparator samples it, at the
* trimmed code and 30 mVpp (6.6 to 8.2 us, one period of the 625 kHz beat
* between ripple and clock)
echo "ripple_window 6.6e-6 8.2e-6"
let det_thr = v(xdut.det) - v(xdut.thr)
let edge_time = 6.625e-6
while edge_time < 8.2e-6
  let edge_value = -99
  meas tran edge_value find det_thr at=$&edge_time
  if edge_value = -99
    echo "error a measure failed"
  end
  echo "edge $&edge_time $&edge_value"
  let edge_time = edge_time + 50e-9
end

* one sample at every falling clock edge
linearize fail code trimming over thr_rep
let k = 0
while k < length(fail)
  let tk = time[k]
  let fk = fail[k]
  let ck = code[k]
  let rk = thr_rep[k]
  let sk = trimming[k]
  let ok = over[k]
  echo "sample $&tk $&fk $&ck $&rk $&sk $&ok"
  let k = k + 1
end
.endc
.end
