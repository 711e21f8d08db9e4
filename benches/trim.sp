trim: binary-search trim at 30 mVpp, reads after trim, detection time
* ------------------------------------------------------------------------------
* trim.sp : trim search, trimmed reads and step detection
* ------------------------------------------------------------------------------
.include fixture.sp

* ==============================================================================
* Schedule
* ==============================================================================
* The run starts from the operating point with EN high, which is the
* settled bias, at the default code 29 with TRIM low (start-up is the
* start_up bench's).  Reset is released at 0.15 us.  Zero ripple until
* 1.0 us, and the reads from 0.2 us are judged pass, and DET - REP must
* agree within 1 mV over their two halves before the step to 50 mVpp at
* 1.0 us counts.  1 mV is a third of an LSB and moves the first fail read
* of the step by a few ns.  The ripple drops to 30 mVpp at 2.0 us, where
* the search starts, and moves to 20.625 MHz at 2.4 us, where both sines
* cross zero, so the rail does not jump.  The search ends at 6.725 us.
* Trimmed reads follow at 28, 31, 29 and 32 mVpp from 6.9 us, all at
* 20.625 MHz, and each step's last 16 reads are judged.  Every step
* reaches its level from the side of a wrong read (falling into a pass
* level, rising into a fail level), so a read taken before DET has settled
* can only add wrong reads.  DET settles with a time constant of about
* 0.35 us, so each step is held for its size: 2.0 us for 28, 31 and
* 32 mVpp and 1.6 us for 29 mVpp.  The 28 and 32 mVpp steps give the
* slope, so DET - REP must agree within 1 mV over the two 0.4 us halves of
* their judged reads.  That leaves the levels about 0.4 mV from settled,
* under 3 % of the slope.
Vamp   amp    0      pwl(0 0 1u 0 1.001u 0.05 2u 0.05 2.001u 0.03 6.9u 0.03 6.901u 0.028
+                        8.9u 0.028 8.901u 0.031 10.9u 0.031 10.901u 0.029 12.5u 0.029
+                        12.501u 0.032)
Vfreq  freq   0      pwl(0 20e6 2.4u 20e6 2.400001u 20.625e6)

* ==============================================================================
* Clock gate
* ==============================================================================
* CLK runs from the start through the zero reads, the step and the search,
* and from 0.49 us before every trimmed window.  Elsewhere the gate holds CLK
* low, because those decisions are never judged and cost a third of the
* run.  Each gate edge lies 10 ns into a low clock phase.
Vgate  gate   0      pwl(0 0 6.91u 0 6.911u 1 7.61u 1 7.611u 0 8.91u 0
+                        8.911u 1 9.61u 1 9.611u 0 10.91u 0 10.911u 1 11.21u 1 11.211u 0
+                        12.51u 0 12.511u 1 13.21u 1 13.211u 0)
Bgate  clk    0      I = v(gate) * v(clk)

* ==============================================================================
* Enable, range and search control
* ==============================================================================
Vens   ens    0      {vdig}
Ren    ens    en     1k
Vrgs   rgs    0      0
Rrg    rgs    range  1k
Vrst   rsts   0      pwl(0 0 0.15u 0 0.1502u {vdig})
Rrst   rsts   rstn   1k
Vsta   stas   0      pwl(0 0 2u 0 2.0002u {vdig} 2.05u {vdig} 2.0502u 0)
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
* comparator runs; gear is the cheapest cure.  KLU gives the same points
* as the default solver in about two thirds of the time.
.option method=gear
.option klu

.control
set num_threads=1
set xtrtol=7
save fail half dhalf code5 code4 code3 code2 code1 code0 trim out_of_range xdut.thr xdut.rep xdut.det xdut.foot
cd $ROOT/build
* The 1 ns step bound is for the 20 MHz ripple.  Without one DET - REP read
* 2.8 mV low at 28 mVpp; 1 ns reads within 0.1 mV of 0.25 ns.
tran 50n 14.5u 0 1n

let thr_rep = v(xdut.thr) - v(xdut.rep)
let det_rep = v(xdut.det) - v(xdut.rep)
let foot_rep = v(xdut.foot) - v(xdut.rep)
let det_thr = v(xdut.det) - v(xdut.thr)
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
meas tran out28 avg det_rep from=8.1u to=8.9u
meas tran out32 avg det_rep from=13.7u to=14.5u
if out28 = -99 | out32 = -99
  echo "error a measure failed"
end
let thr28 = 0
let foot28 = 0
let level_count = 0
let level_time = 8.1e-6
while level_time < 8.89e-6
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
echo "segment 0.2e-6 1e-6 pass"
echo "segment 8.1e-6 8.9e-6 pass"
echo "tight 10.1e-6 10.9e-6 fail"
echo "tight 11.7e-6 12.5e-6 pass"
echo "segment 13.7e-6 14.5e-6 fail"
echo "step 1e-6 2e-6"
echo "search_end 6.9e-6"

* DET - REP over both halves of every judged window: the slope and zero
* pairs must agree, the tight pairs are printed only
compose window_starts values 0.2e-6 8.1e-6 10.1e-6 11.7e-6 13.7e-6
let window_index = 0
while window_index < 5
  let window_start = window_starts[window_index]
  let window_middle = window_start + 0.4e-6
  let window_end = window_start + 0.8e-6
  let first_half = -99
  let second_half = -99
  meas tran first_half avg det_rep from=$&window_start to=$&window_middle
  meas tran second_half avg det_rep from=$&window_middle to=$&window_end
  if first_half = -99 | second_half = -99
    echo "error a measure failed"
  end
  if window_index = 0
    echo "zero_settle $&window_start $&window_middle $&window_end $&first_half $&second_half"
  else
    if window_index = 2 | window_index = 3
      echo "read_settle $&window_start $&window_middle $&window_end $&first_half $&second_half"
    else
      echo "level_settle $&window_start $&window_middle $&window_end $&first_half $&second_half"
    end
  end
  let window_index = window_index + 1
end

* Drift of the threshold's base over the search trials, from the MSB trial
* (3.95 us) to the end of the search (6.7 us).  REP is the replica's output
* and carries no signal, so its excursion from its value at the end of the
* search is the drift of DET - REP at zero ripple that the search sees.
let rep_end = -99
let rep_high = -99
let rep_low = -99
meas tran rep_end find v(xdut.rep) at=6.7u
meas tran rep_high max v(xdut.rep) from=3.95u to=6.7u
meas tran rep_low min v(xdut.rep) from=3.95u to=6.7u
if rep_end = -99 | rep_high = -99 | rep_low = -99
  echo "error a measure failed"
end
echo "rep_span $&rep_end $&rep_high $&rep_low"

* DET - THR at every rising CLK edge, as the comparator samples it, from
* the MSB trial to the end of the run.  The search reads give the
* untrimmed trip: the lowest code read pass and the highest read fail
* bracket THR - REP at the trip for 30 mVpp, the middle of DET - THR at
* those two edges is the comparator's offset in the chip, and the slope
* between the 28 and 32 mVpp levels turns the distance to code 29 into
* amplitude.  The ripple at the edges is read over the judged 28 and
* 32 mVpp windows.  Their starts lie 5.6 us apart, an odd multiple of half
* the 1.6 us beat between ripple and clock, so the two windows sample every
* phase of the ripple once.
echo "ripple_window 8.1e-6 8.9e-6"
echo "ripple_window 13.7e-6 14.5e-6"
let edge_time = 4.025e-6
while edge_time < 14.5e-6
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
