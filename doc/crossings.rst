Crossings of the ranges
=======================

The locked corners pair slow transistors with a low supply and fast ones with
a high supply. Each block's shortest bench was also run once, outside CI, at
the crossings that the specification's ranges allow: ss at -20 C and 1.08 V
(the ss_cold corner again, as a reference), ff at 85 C and 1.08 V, ss
transistors with fast passives (res and cap bcs) at -20 C and 1.08 V, and ff
transistors with slow passives (wcs) at 85 C and 1.32 V. ``make crossings``
runs them from ``benches/crossings.toml``, with the bias and both drivers as
schematics and the ring, restorer and first divider stage extracted from the
drawn core. The figures below come from one such run, made after the
restorer was widened (ring and restorer extracted). The two margins come from
a later run of the stability bench alone at the same crossings, once it read
both loops closed by double injection; the loop-break bench before it read
the bottom margin 3 to 6 degrees high.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold
     - ff_hot_low (ff, 85 C, 1.08 V)
     - ss_cold_fast_passives
     - ff_hot_slow_passives
   * - stability, top-rail driver margin
     - at least 55 deg
     - 64.5
     - 58.7
     - 58.6
     - 63.8
   * - stability, bottom-rail driver margin
     - at least 55 deg
     - 65.9
     - 57.8
     - 59.0
     - 65.0
   * - stability, sink against ring current
     - within 20 %
     - 13.3 %
     - 7.0 %
     - 24.1 % (d = 0.6 V)
     - 4.4 %
   * - startup, reference current
     - at least 0.5 uA
     - 6.08 uA
     - 21.0 uA
     - 10.7 uA
     - 12.9 uA
   * - startup, time to 90 % after EN
     - 100 ns budget
     - 156 ns
     - 99 ns
     - 116 ns
     - 125 ns
   * - core_ring, CLK at d = 0.8 V
     - at least 1.0 GHz
     - 1.355 GHz
     - 3.150 GHz
     - 1.355 GHz
     - 3.140 GHz
   * - core_ring, CLK swing at d = 0.8 V
     - at least 95 %
     - 104.6 %
     - 89.6 %
     - 104.6 %
     - 102.1 %
   * - core_ring, duty at d = 0.8 V
     - 45 to 55 %
     - 48.4 %
     - 61.2 %
     - 48.4 %
     - 55.0 %
   * - core_divider, ratio at a 3.2 GHz input
     - 2
     - not run
     - 2.000
     - not run
     - 2.000

Two cases miss:

- At ff, 85 C and 1.08 V the drawn ring runs at 3.15 GHz at the top of the
  control range, while the restorer and its CLK driver, on the low supply,
  cannot quite follow. CLK swings 89.6 % of VDD with 61.2 % duty (55 % and
  85 % before the restorer was made 1.5 times wider). The span there ends far
  below this point (about 1.0 GHz near d = 0.5 V), so the clock is usable
  inside the span, but the top of the control range is not. The case is
  listed on the open list with its figures.
- With fast passives at ss_cold the stability bench's sink draws 24 % more
  than the ring at d = 0.6 V, where the ring has only just started within the
  bench's 12 ns transient. The margins there still hold (57.7 degrees at
  worst).

The bias reaches 90 % of its current 156 ns after EN at ss_cold, against the
100 ns budget of the plan. The wake row covers the effect of that delay on the
clock.

The hot crossings in the core configuration
-------------------------------------------

Since the review of the drawn core, fs, sf and ff at 85 C and 1.08 V are
corners of the core configuration (signoff/core.toml). The core_ring bench
runs the drawn ring, restorer and first divider stage on stiff bench rails at
d = 0.8 V and at the control that gives 1.0 GHz, found by a regula falsi
search. The figures below come from one run of that configuration in the work
tree with the landed restorer (extracted core). Those at d = 0.8 V replace the
ff, 85 C, 1.08 V column above, which came from an earlier run.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK at d = 0.8 V
     - Swing at d = 0.8 V
     - Duty at d = 0.8 V
     - d for 1.0 GHz
     - Duty at 1.0 GHz
   * - tt
     - 2.108 GHz
     - 100 %
     - 51.52 %
     - 0.669 V
     - 49.72 %
   * - ss_cold
     - 1.355 GHz
     - 100 %
     - 48.38 %
     - 0.754 V
     - 48.62 %
   * - ss_hot
     - 1.638 GHz
     - 100 %
     - 51.73 %
     - 0.710 V
     - 50.99 %
   * - ff_hot
     - 3.140 GHz
     - 100 %
     - 54.95 %
     - 0.568 V
     - 50.53 %
   * - fs, 85 C, 1.08 V
     - 2.271 GHz
     - 97.17 %
     - 42.33 %
     - 0.637 V
     - 46.91 %
   * - sf, 85 C, 1.08 V
     - 2.288 GHz
     - 91.88 %
     - 64.00 %
     - 0.647 V
     - 55.30 %
   * - ff, 85 C, 1.08 V
     - 3.150 GHz
     - 88.02 %
     - 61.24 %
     - 0.567 V
     - 52.02 %

CLK swings 100 % at 1.0 GHz at every corner. Four rows miss and stand on the
open list: the swing at ff, 85 C, 1.08 V and sf, 85 C, the duty at d = 0.8 V
at sf and fs, and the duty at 1.0 GHz at sf (55.30 %). The restorer with
clock gates and 3.5u limiters, drawn but not landed, swung at least 98.5 %
and read 42.36 to 54.50 % at d = 0.8 V and 49.96 to 54.29 % at 1.0 GHz at
the same seven corners (the variant on the branch wip/gated-restorer).

The duty bench at sf, 85 C, 1.08 V
----------------------------------

The duty bench was run once at sf, 85 C, 1.08 V with the 20 fixed-seed
samples of the macro's own duty rows (``make crossings-duty``, landed
restorer, extracted core, bias and drivers schematic), where the restorer's
duty leans with slow NMOS. Twelve of the 20 samples did not swing full rail at
the top of the control range in the start-up run, so the bench gave them no
figure, as the core bench's 91.88 % swing there foretells. Sample 8 stopped on
an ngspice error, and sample 11 ran past the bench's 900 s limit on a machine
shared with a whole CI run. The six that ran read duty cycles of 52.13 to
60.20 %: 52.13 to 54.92 % at their lowest setting and 56.40 to 60.20 % at
their highest. At this crossing the landed restorer misses both its swing and
the duty limits, which the gated restorer and the duty servo are meant to
repair together.
