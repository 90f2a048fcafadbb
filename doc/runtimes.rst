Run times
=========

These are the times of one whole ``signoff run signoff/islcountclock.toml``
with the drawn core extracted, on a machine with 8 cores, one ngspice thread
a run and eight runs at a time. The whole run took 18 minutes 19 seconds of
wall time and 113 minutes of CPU (user time of the run). The seconds below
are the wall time of each run from its deck to its last file, which with one
thread a run is close to its CPU time. They add up to about 115 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - span
     - 290
     - 181
     - 179
     - 461
   * - duty (20 samples, ss_cold only)
     -
     - 136 at most, 2127 in all
     -
     -
   * - supply
     - 422
     - 300
     - 310
     - 593
   * - wake
     - 344
     - 237
     - 250
     - 572
   * - stability
     - 36
     - 31
     - 31
     - 52
   * - startup
     - 3
     - 3
     - 3
     - 2
   * - power (tt only)
     - 239
     -
     -
     -
   * - function
     - 64
     - 42
     - 36
     - 89

The planted Miller fault reruns the stability bench at every corner and took
64 s. ``signoff run signoff/core.toml`` (DRC, LVS, extraction, the two core
benches and the layout fault) takes about 40 s. The planned limit of 3
minutes of one thread a run is missed by supply and wake at every corner and
by span at tt and ff_hot: their figures now come from runs of 200 to 360 ns
read after the loops settle, because the loops settle in 100 to 200 ns after
an operating-point start (see the design failure notes). On a machine with two
cores the two configurations should take about an hour.

Outside CI, ``make crossings`` took 3 minutes of wall time on two cores, the
rails decks take 1 to 20 s each, and ``make duty-split`` about 30 minutes on
one thread.
