chain: whole circuit from enable, both ranges and range changes, reads at code 29
* ------------------------------------------------------------------------------
* chain.sp : whole-circuit reads from enable through range changes
* ------------------------------------------------------------------------------
.include fixture.sp

* ==============================================================================
* Schedule
* ==============================================================================
* segment   start      end        range  ripple   expected
*   1       0.2        2.2 us     low    0        pass
*   2       2.2        4.2        low    50 mVpp  fail
*   3       4.2        6.218182   high   250      fail
*   4       6.218182   8.2        low    250      fail (overload)
*   5       8.2       10.2        low    20       pass
*   6      10.2       12.181818   high   20       pass
*   7      12.181818  14.2        low    20       pass
*   8      14.2       15.7        low    250      (overload, not read)
*   9      15.7       17.9        low    28       pass (recovery)
* Segment 3 changes range and ripple together, because both sides of that
* edge read fail and a separate step would cost one more segment.  Segment 5
* reads the recovery from the overload at 20 mVpp, nearer the threshold than
* zero ripple.  The two high-to-low edges lie on positive ripple peaks,
* (k + 0.25) / f for k = 128 and 251, where the Catt plate is left holding
* the largest share of the ripple when the range switch opens.  Segment 9
* reads the recovery from a second overload at 28 mVpp, the highest level
* that must read pass, on every clock from the overload's end.  Its reads
* give overload_recovery_ns and are not part of wrong_reads.
Vamp   amp    0      pwl(0 0 2.2u 0 2.201u 0.05 4.2u 0.05 4.201u 0.25 8.2u 0.25 8.201u 0.02
+                        14.2u 0.02 14.201u 0.25 15.7u 0.25 15.701u 0.028)
Vfreq  freq   0      20.625e6

* ==============================================================================
* Digital inputs, code 29 (the default)
* ==============================================================================
* The whole chain reads at the default code, where the range changes are
* specified.  A code step inside the run would add a threshold settle to the
* schedule, while at code 29 every segment still reads right with about
* 30 mV of margin at each corner (margin_mv), and the range-polarity fault
* still reads pass at 50 mVpp.
Vens   ens    0      pwl(0 0 0.2u 0 0.2002u {vdig})
Ren    ens    en     1k
Vrgs   rgs    0      pwl(0 0 4.2u 0 4.2002u {vdig} 6.2181u {vdig} 6.2183u 0
+                        10.2u 0 10.2002u {vdig} 12.1817u {vdig} 12.1819u 0)
Rrg    rgs    range  1k
.param code=29
.include code_inputs.sp
Vhalf  half   0      {vdd/2}

* ==============================================================================
* Clock gate
* ==============================================================================
* CLK runs through the first segment, for ready_ns, from each high-to-low
* edge and from the second overload's end to the end of its segment, so
* that every read after the edge is seen, and through the last 0.75 us of
* every other segment.  Elsewhere the
* gate holds CLK low, because those decisions are never judged and cost
* 40 % of the run.  The reads come right from the first decision after the
* gate opens, so each gate opens 0.25 us ahead of the judged reads.  Each
* gate edge lies 10 ns into a low clock phase.
Vgate  gate   0      pwl(0 0 2.21u 0 2.211u 1 3.46u 1 3.461u 0 4.21u 0 4.211u 1 5.46u 1 5.461u 0
+                        8.21u 0 8.211u 1 9.46u 1 9.461u 0 10.21u 0 10.211u 1 11.46u 1 11.461u 0
+                        14.21u 0 14.211u 1 15.71u 1 15.711u 0)
Bgate  clk    0      I = v(gate) * v(clk)

* Trapezoidal integration gives false alternating decisions in long
* comparator runs; gear is the cheapest cure.  A 2 ns step gives the same
* reads as 0.5 ns at tt, every one of them.
.option method=gear

.control
set num_threads=1
save fail half gate xdut.xcore.ga xdut.xcore.gb xdut.det xdut.rep xdut.thr
tran 50n 17.9u 0 2n

* gate step at each high-to-low edge
* Each mean spans one ripple period, so the ripple on gate A drops out and
* the difference is the step that the opening switch leaves.
let gab = v(xdut.xcore.ga) - v(xdut.xcore.gb)
let period = 1 / 20.625e6
compose edges values 6.218182e-6 12.181818e-6
let j = 0
foreach figure gate_step_250_mv gate_step_20_mv
  let edge = edges[j]
  let before = -99
  let after = -99
  let t0 = edge - period - 5e-9
  let t1 = edge - 5e-9
  let t2 = edge + 5e-9
  let t3 = edge + period + 5e-9
  meas tran before avg gab from=$&t0 to=$&t1
  meas tran after avg gab from=$&t2 to=$&t3
  if before = -99 | after = -99
    echo "error a gate step measure failed"
  end
  let step_mv = (after - before) * 1000
  echo "$figure = $&step_mv"
  let j = j + 1
end

* gate A less gate B after the low-to-high edge
* The window opens on the edge, so the peak includes gate A's low-range
* ripple until the switch closes, up to 9 mV at 20 mVpp.
let gab_abs = abs(gab)
let gab_peak = -99
meas tran gab_peak max gab_abs from=10.2u to=11.2u
if gab_peak = -99
  echo "error gate A less gate B was not measured"
end
let gate_ab_peak_mv = gab_peak * 1000
print gate_ab_peak_mv

* levels at each segment end
* Two 0.2 us windows of DET - REP, and THR - REP in the later one, show the
* level settled and its margin to the threshold.
let det_rep = v(xdut.det) - v(xdut.rep)
let thr_rep = v(xdut.thr) - v(xdut.rep)
compose seg_start values 0.2e-6 2.2e-6 4.2e-6 6.218182e-6 8.2e-6 10.2e-6 12.181818e-6
compose seg_end   values 2.2e-6 4.2e-6 6.218182e-6 8.2e-6 10.2e-6 12.181818e-6 14.2e-6
let k = 0
while k < 7
  let ts = seg_start[k]
  let te = seg_end[k]
  let tm = te - 0.2e-6
  let tb = te - 0.4e-6
  let first = -99
  let second = -99
  let threshold_level = -99
  meas tran first avg det_rep from=$&tb to=$&tm
  meas tran second avg det_rep from=$&tm to=$&te
  meas tran threshold_level avg thr_rep from=$&tm to=$&te
  if first = -99 | second = -99 | threshold_level = -99
    echo "error a level measure failed"
  end
  echo "segment_level $&ts $&te $&first $&second $&threshold_level"
  let k = k + 1
end

* DET - REP after each high-to-low edge
* The lowest and highest level from the edge to its segment end, against
* THR - REP in the segment's last 0.2 us, show how near the reads came.
compose window_end values 8.2e-6 14.2e-6
let j = 0
while j < 2
  let lowest = -99
  let highest = -99
  let threshold_level = -99
  let ts = edges[j]
  let te = window_end[j]
  let tm = te - 0.2e-6
  meas tran lowest min det_rep from=$&ts to=$&te
  meas tran highest max det_rep from=$&ts to=$&te
  meas tran threshold_level avg thr_rep from=$&tm to=$&te
  if lowest = -99 | highest = -99 | threshold_level = -99
    echo "error a range level measure failed"
  end
  echo "range_level $&ts $&te $&lowest $&highest $&threshold_level"
  let j = j + 1
end

* reads at every falling clock edge while CLK runs
let read_threshold = v(half)[0]
echo "threshold $&read_threshold"
echo "segment 0.2e-6 2.2e-6 pass"
echo "segment 2.2e-6 4.2e-6 fail"
echo "segment 4.2e-6 6.218182e-6 fail"
echo "segment 6.218182e-6 8.2e-6 fail"
echo "segment 8.2e-6 10.2e-6 pass"
echo "segment 10.2e-6 12.181818e-6 pass"
echo "segment 12.181818e-6 14.2e-6 pass"
echo "range_edge 6.218182e-6 8.2e-6 fail"
echo "range_edge 12.181818e-6 14.2e-6 pass"
echo "recovery_edge 15.7e-6 17.9e-6 pass"
linearize fail gate
let k = 0
while k < length(fail)
  if gate[k] < 0.5
    let tk = time[k]
    let vk = fail[k]
    echo "read $&tk $&vk"
  end
  let k = k + 1
end
.endc
.end
