Run times
=========

These are the times of one whole CI run (``.ci/run``) on a clean clone, on a
machine with 8 cores, one ngspice thread a run and eight runs at a time. The
whole CI took 23 minutes 17 seconds of wall time and 115 minutes of CPU (user time, pip, pytest,
the layout, both configurations and their faults). The seconds below are the
wall time of each run from its deck to its last file; with one thread a run
and eight runs sharing the machine they are somewhat above the run's own CPU
time. They add up to about 116 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - span
     - 168
     - 107
     - 123
     - 328
   * - supply
     - 317
     - 269
     - 231
     - 361
   * - wake
     - 291
     - 204
     - 217
     - 478
   * - stability
     - 31
     - 25
     - 27
     - 43
   * - startup
     - 2
     - 2
     - 2
     - 2
   * - function
     - 72
     - 52
     - 48
     - 110
   * - model
     - 118
     - 129
     - 117
     - 152
   * - duty (20 samples, ss_cold only)
     -
     - 86 at most, 1488 in all
     -
     -
   * - power (tt only)
     - 200
     -
     -
     -
   * - selftest (tt only)
     - 1117
     -
     -
     -
   * - flow and logic (no corner)
     - 107 and 1
     -
     -
     -

A second clean-clone run of the same benches a little later (figures equal to
the last digit) took 32 minutes 43 seconds of wall time and 165 minutes of CPU,
with every run 1.4 to 1.9 times slower and the selftest run at 1724 s, so the
machine's own speed moves the total by half. That run is over the 30-minute
aim; the selftest run, which sets the wall time, is the one to shorten first.

The planted faults rerun their rows: the Miller fault the stability bench at
every corner, the ring well fault the model bench at every corner, and the
wrapping count the logic bench; together they took 248 s of wall time
after the main runs. ``signoff run signoff/core.toml`` (DRC, LVS, extraction,
the two core benches and the layout fault) takes about 30 s.

The counter-in-the-loop run (selftest) is the longest: 1.18 us of the whole
macro at tt, because the count window is 1 us. On an idle machine it takes
about 12 minutes, and in CI, beside seven other runs, 19 minutes, which sets
the wall time. The planned limit of 3 minutes of one thread a run is
also missed by span, supply and wake at some corners, because their figures
come from runs read after the loops settle. On a machine with two cores the
two configurations should take a little over an hour.

Outside CI, ``make crossings`` took about 1 minute of wall time on four
threads, ``make jitter`` about 2 minutes, the rails decks take 1 to 20 s each,
and ``make duty-split`` about 30 minutes on one thread.
