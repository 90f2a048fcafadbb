Run times
=========

These are the times of one whole CI run (``.ci/run``) on a clean clone, with
an empty HOME and Debian's python3 first on the PATH, on a machine with 8
cores. The three configurations run side by side: the self-test run on one
core, the core on one, and the macro on eight, so the machine was
oversubscribed, and two more ngspice runs of a design task shared it for the
whole hour. The whole CI took 59 minutes 17 seconds of wall time (3557 s),
which is over the 30-minute aim; the figures were not taken on an idle
machine, so they show where the time goes rather than what an idle machine
takes. The seconds below are the wall time of each run from its deck to its
last file.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - span
     - 763
     - 505
     - 573
     - 1411
   * - supply
     - 426
     - 369
     - 418
     - 703
   * - wake
     - 1215
     - 933
     - 954
     - 1656
   * - stability
     - 85
     - 68
     - 75
     - 103
   * - startup
     - 6
     - 5
     - 5
     - 5
   * - function (with the 510 ns enable run)
     - 573
     - 484
     - 409
     - 799
   * - model
     - 312
     - 338
     - 302
     - 374
   * - duty (20 samples, ss_cold only)
     -
     - 347 at most, 5526 in all
     -
     -
   * - power (tt only)
     - 320
     -
     -
     -
   * - selftest (tt only, its own configuration)
     - 2035
     -
     -
     -
   * - flow and logic (no corner)
     - 216 and 1
     -
     -
     -
   * - core_ring and core_divider (core configuration)
     - 235
     - 90
     - 144
     - 58 and 57
   * - DRC of the three drawn cells (core configuration)
     - 237 in all
     -
     -
     -

The planted faults took 511 s after the macro's rows, and the core
configuration's layout fault 7 s. The self-test run now starts at once, in a
configuration of its own, and ended 34 minutes in, so it no longer sets the
wall time. The macro's runs do: wake and span at ff_hot, which started late
and ran beside eleven other processes, ended last. An earlier clean-clone run
of the landed benches on a quieter machine took 23 to 33 minutes; this round
added the function bench's 510 ns enable run at every corner (about 300 s of
CPU a corner on an idle machine), 40 ns to the span's settled top, and block
runs to the supply, power and duty presets, while the supply and duty runs
themselves became shorter.

Outside CI, ``make crossings`` took about 1 minute of wall time on four
threads, ``make jitter`` about 2 minutes, the rails decks take 1 to 20 s each,
and ``make duty-split`` about 30 minutes on one thread.

A first try of the clean-clone run with Debian's whole /usr/bin ahead of the
PATH, rather than only its python3, failed in pytest: Debian's Icarus
Verilog 12 stops on an assertion in the model's testbench, where the
machine's Icarus 13 in /usr/local/bin passes. The project needs the latter.

Clean-clone run with the core at seven corners
----------------------------------------------

The landing that gave the core configuration its three hot crossings and the
1.0 GHz setting ran ``.ci/run`` once more on a clean clone, with an empty
HOME and nothing else on the machine: 52 minutes 21 seconds of wall time,
exit 0. The macro's spec rows took 2445 s and its faults 619 s, the
counter-in-the-loop run 1683 s, and the core's rows 471 s. The longest runs
were the wake bench at ff_hot (1426 s), span at ff_hot (1038 s) and wake at
tt (966 s). A run before it, with a 20-sample duty run on two more cores
beside it, stopped the wake bench at ff_hot at the 30-minute limit, so the
wake bench is now allowed 45 minutes. Each core_ring run, with its 1.0 GHz
search, took 47 to 75 s.

Clean-clone run with the stiff VMID comparison
----------------------------------------------

The landing that added the model bench's runs with VMID from 10 ohm ran
``.ci/run`` on a clean clone with an empty HOME and nothing else on the
machine: 25 minutes 36 seconds of wall time, exit 0. The macro's spec rows
took 996 s and its faults 507 s, the counter-in-the-loop run 732 s, and the
core's rows 196 s. The model bench's simulations took 159 to 191 s of CPU a
corner with both VMID sources.
