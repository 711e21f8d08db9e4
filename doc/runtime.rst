.. ------------------------------------------------------------------------------
.. runtime.rst : measured run time of each bench against its budget
.. ------------------------------------------------------------------------------

Run time
========

Each bench run is one single-threaded ngspice process.  The times below are
the wall time of each run in the whole ``signoff run`` that ``.ci/run`` made
on a clean clone at commit 2efd5f3 (8 cores, eight runs at a time, sense_core
extracted from its layout), taken from the run folders' file times.  With
eight runs sharing the machine, a wall time overstates the CPU time of a run
alone by a few per cent.  For the last 20 minutes of that run a mismatch run
shared the machine as well, which lengthened the chain runs at ss_cold and
ff_hot and the planted faults.

1 Benches
---------

The following table gives the time of each bench against the budget of the
block plan.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Longest run
     - Total
     - Budget
   * - transfer
     - 15.6 us
     - 3
     - 10.1 min
     - 29.7 min
     - 15 min
   * - flatness
     - 8.2 us, 0.2 ns steps
     - 3
     - 9.8 min
     - 27.0 min
     - 12 min
   * - chain
     - 14.2 us
     - 3
     - 11.0 min
     - 31.2 min
     - 15 min
   * - trim
     - 17.4 us
     - 3 + 6 samples
     - 14.0 min
     - 111.7 min
     - 45 min
   * - crossing
     - 5.5 us, bias_tree and sense_core
     - 12
     - 0.5 min
     - 5.0 min
     -
   * - power
     - 2.5 us
     - 1
     - 1.6 min
     - 1.6 min
     - 4 min with reference_loop
   * - reference_loop
     - AC
     - 3
     - 0.2 min
     - 0.5 min
     -
   * - planted faults
     - chain at tt with the layout drawn again, trim_logic
     - 2
     -
     - 9.7 min
     - 25 min
   * - sense_core sign-off
     - DRC, LVS, extraction, core_output, layout fault
     - 1
     -
     - 1.4 min
     - 15 min with the logic

The simulated benches come to about 206 CPU minutes, and the whole CI run
took 43 minutes on 8 cores (spec 32 minutes, planted faults 10 minutes).
That misses the aim of 30 minutes on 8 cores and the budget of 200 CPU
minutes, which also has to hold the model and the flow that are not built
yet.  Every transient takes about twice its time of the first whole run
(transfer 4.7 to 9.9 minutes a run, chain 4.4 to 10.4, trim 4.5 to 12.4
with its longer search), against the factor of 1.5 that the plan allowed
for the extracted core.  The extracted core, the threshold buffer and gear
integration in the chain bench all add to it, and their shares were not
measured apart.

2 Cuts not yet made
-------------------

The following cuts were identified and not made, because each changes a
bench whose figures are judged and needs a whole run to confirm.

- trim: trimmed read segments of 1.4 us instead of 1.8 us (16 reads still
  judged in each), about 9 % of the bench.
- flatness: a first step of 2.0 us instead of 2.9 us, now that the
  threshold's base no longer drifts after EN.
- transfer: settles sized to the extracted filter's time constants.
- The range fault draws the layout again before its chain run, which is
  the cheapest bench that shows it.
