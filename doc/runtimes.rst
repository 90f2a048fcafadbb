Run times
=========

These are the times of one whole ``signoff run signoff/islcountclock.toml``
on the schematic, on a machine with 8 cores, with one ngspice thread a run
and eight runs at a time. The whole run took 960 s (16 minutes) of wall time.
The seconds are the wall time of each run from its deck to its last file,
which with one thread a run and one run a core is close to its CPU time.
The duty bench was changed after this run (80 ns runs at the low setting).
A single run of the changed bench took 163 s of CPU at ss_cold.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - span
     - 177
     - 70
     - 113
     - 287
   * - duty (20 samples, ss_cold only)
     -
     - 181 at most, 3212 in all
     -
     -
   * - supply
     - 204
     - 149
     - 163
     - 274
   * - wake
     - 267
     - 188
     - 227
     - 393
   * - stability
     - 9
     - 9
     - 7
     - 7
   * - startup
     - 3
     - 4
     - 4
     - 3
   * - power (tt only)
     - 113
     -
     -
     -
   * - function
     - 85
     - 48
     - 56
     - 99

The planned limit of 3 minutes of one thread a run is missed by the wake
bench at every corner (940 ns of the whole macro from EN low, with a 100 ns
disable), by span at ff_hot (eight steps of 60 ns at up to 2.7 GHz) and by
supply at tt and ff_hot (a secant search of four to six runs plus the three
supplies). The planted fault reruns the stability bench at every corner and
took 11 s.

Outside CI, ``make ring-alone`` (ring and restorer on ideal rails, ss_cold,
d = 0.8 V, schematic) took 28 s of CPU.
