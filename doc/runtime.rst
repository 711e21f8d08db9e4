.. ------------------------------------------------------------------------------
.. runtime.rst : measured run time of each bench against its budget
.. ------------------------------------------------------------------------------

Run time
========

Each bench run is one single-threaded ngspice process.  The whole
``bash .ci/run`` on a clean clone at commit f2ea154, with nothing beside it
and an empty HOME, took 218.3 CPU minutes of user and system time
(13,008 s and 91 s, as ``/usr/bin/time`` printed them for the whole run)
and 38.8 minutes on 8 cores.  That is far over the 120 CPU minutes that a
2-core machine needs to land it within CI's limit.  A second clean-clone
run at commit 43c0183, whose circuits and figures are the same, took
227.8 CPU minutes (13,573 s and 97 s) and 38.4 minutes.

The following spans, in minutes, are each taken as the span of the file
times in a run folder of that run: trim 9 runs, 88.9 in all and 10.1 the
longest; chain 3, 38.6 and 13.5; mission 1, 17.2; mission_slow 1, 13.6;
model 3, 16.4 and 5.7; transfer 3, 13.3 and 4.9; flatness 3, 10.2 and
3.7; power 3, 7.1 and 2.5; crossing 12, about 4.5 and 0.5; start_up 3,
2.6 and 1.0; trim_flow 2.3.  The mission bench reads the trim point twice
more than before, and mission_slow is new, which adds about 22 minutes.
Every other bench took 20 to 45 % longer than in the run at commit
f3591df on nearly the same circuits (trim 88.9 against 64.2, chain 38.6
against 27.6), so the machine's speed moved between the runs again.  The
mission and mission_slow benches run their reads one after the other, so
they set the wall time.

The run at commit f3591df took 147.2 CPU minutes (8,762 s and 69 s) and
24.8 minutes on 8 cores: trim 9 runs, 64.2 in all and 7.6 the longest;
chain 3, 27.6 and 9.6; model 3, 12.9 and 4.4; transfer 3, 9.2 and 3.5;
flatness 3, 8.5 and 2.9; mission 1, 8.4; power 3, 5.2 and 1.9; crossing
12, 3.0 and 0.3; start_up 3, 2.5 and 0.9; trim_flow 2.3; reference_loop
0.4.  The same benches at commit 2b337de took 122.2 CPU minutes.

The table below and the cuts after it are those of the earlier run at
commit c32eda8 (112.3 CPU minutes).

1 Benches
---------

The following table gives the time of each bench in that run, taken as the
span of the file times in each run folder.  With up to eight runs sharing
eight cores a span is close to the run's CPU time, and a run alone on the
machine takes about two thirds of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Runs
     - Longest run
     - Total
   * - trim
     - whole monitor, search co-simulated
     - 3 + 6 samples
     - 7.5 min
     - 58.5 min
   * - chain
     - whole monitor
     - 3
     - 5.8 min
     - 17.1 min
   * - transfer
     - whole monitor, clock held low
     - 3
     - 3.9 min
     - 10.1 min
   * - model
     - block runs and a settled transfer
     - 3
     - 3.2 min
     - 9.2 min
   * - flatness
     - bias_tree and sense_core, one run a point
     - 3
     - 2.5 min
     - 6.9 min
   * - crossing
     - bias_tree and sense_core
     - 12
     - 0.3 min
     - 2.5 min
   * - trim_flow
     - OpenROAD flow of trim_search
     - 1
     - 1.7 min
     - 1.7 min
   * - start_up
     - bias_tree and sense_core, two runs from EN
     - 3
     - 0.6 min
     - 1.6 min
   * - power, reference_loop
     - whole monitor, AC
     - 4
     - 1.1 min
     - 1.3 min
   * - planted faults
     - chain at tt with the layout drawn again, trim_logic, and sense_core's
       two faults
     - 4
     - about 4 min
     - 4.2 min

sense_core's own sign-off (DRC, LVS, extraction, core_output and its two
faults) took under a minute, and pytest two seconds.

2 Cuts made
-----------

The following cuts took the run from 140 to 112 CPU minutes.  Each bench
was checked at one corner against its figures before the cut.

- trim: the step from a settled zero comes before the search at the
  default code, where the chip settles from EN anyway, instead of after the
  trimmed reads, where DET took 3.2 us to fall to zero.  The ripple at the
  comparator is read over the judged 28 and 32 mVpp windows instead of a
  separate 1.6 us window, and CLK is held low where no read is judged.  The
  bench simulates 16.9 us instead of 20.2 us and takes about two thirds of
  its former CPU time with the same trim codes and detection times and the
  untrimmed error within 0.1 mVpp at tt and ff_hot.
- model: the comparator ramps span 6 mV each way and run over 14 mV only
  when a trip lies outside, which halves their time.
- start_up: 2 ns steps for the zero-ripple run and 1 ns for DET - REP,
  checked against 0.5 ns at tt, which halves the bench.
- faults: the detector mirror-ratio fault is caught by core_output in
  sense_core's configuration in seconds, instead of by the chain at tt.
