.. ------------------------------------------------------------------------------
.. runtime.rst : measured run time of each bench against its budget
.. ------------------------------------------------------------------------------

Run time
========

Each bench run is one single-threaded ngspice process.  The whole
``bash .ci/run`` on a clean clone at commit e73d828, with nothing beside it
and an empty HOME, took 140 CPU minutes of user and system time (8,398 s,
as ``/usr/bin/time`` printed it for the whole run) and 22 minutes on
8 cores.  That is under the 30 minutes aimed at on 8 cores, but over the
120 CPU minutes that a 2-core machine needs to land it within CI's limit, so
ci_runtime stays on the pending list.  The run before this milestone's cuts
took 229 to 250 CPU minutes.

1 Benches
---------

The following table gives the time of each bench in that run, taken as the
span of the file times in each run folder.  With eight runs sharing eight
cores a span is close to the run's CPU time.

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
     - 8.8 min
     - 73.3 min
   * - model
     - block runs and a settled transfer
     - 3
     - 6.1 min
     - 17.9 min
   * - chain
     - whole monitor
     - 3
     - 5.7 min
     - 15.3 min
   * - transfer
     - bias_tree and sense_core, clock held low
     - 3
     - 3.3 min
     - 8.5 min
   * - flatness
     - bias_tree and sense_core, one run a point
     - 3
     - 2.5 min
     - 7.1 min
   * - start_up
     - bias_tree and sense_core, two runs from EN
     - 3
     - 1.7 min
     - 4.3 min
   * - crossing
     - bias_tree and sense_core
     - 12
     - 0.2 min
     - 2.3 min
   * - trim_flow
     - OpenROAD flow of trim_search
     - 1
     - 2.1 min
     - 2.1 min
   * - power, reference_loop
     - whole monitor, AC
     - 4
     - 0.8 min
     - 1.1 min
   * - planted faults
     - chain at tt twice, with the layout drawn again, and trim_logic
     - 3
     - 3.9 min
     - 7.6 min

sense_core's own sign-off (DRC, LVS, extraction, core_output and the
centroid fault) took under a minute, and pytest two seconds.

2 Cuts not yet made
-------------------

The trim bench is half of the run.  Its reads cannot be shortened further
without reading the filter before it settles (1.4 us reads gave 5 to 10
wrong reads at 29 and 31 mVpp), so the cuts left are these.

- trim: the separate 1.6 us window that prints the ripple of DET - THR at
  the clock edges could move into the search, about 9 % of the bench.
- model: its two comparator ramps in the THR network take about 110 s each
  a corner.
- chain: the mirror-ratio fault could be aimed at a shorter bench than the
  chain at tt, about 4 minutes.
