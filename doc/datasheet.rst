islcountclock datasheet
=======================

islcountclock is the counter clock for the column single-slope ADCs of an
image sensor, on IHP SG13G2 with sg13_lv devices. A seven-stage multipath
ring runs between two driven rails, RTOP and RBOT, that sit symmetrically
about the mid reference VMID. Their difference d = V(RTOP) - V(RBOT) sets the
frequency, as the ROVDD and ROGND rails of the LABRADOR3 ripple oscillator do
(The LABRADOR3 RF transient recorder with in-cell Wilkinson ADCs, section
2.1). A cross-coupled restorer brings the ring to full rail as CLK, and a TSPC
divide-by-eight feeds the test output.

Operation
---------

The bench drives VMID at 0.54 V and VCTRL at VMID + d/2. The top driver holds
RTOP at VCTRL, and the bottom driver holds (RTOP + RBOT)/2 at VMID, so the
ring sees d across it. The frequency is steep in d, so the useful span of d is
narrow and moves with the corner. With the drawn core, 0.5 to 1.0 GHz runs
from about d = 0.65 to 0.73 V at ss_cold and 0.43 to 0.51 V at ff_hot (span
bench, extracted core, readings at 40 ns that sit a few percent high).

While EN is low the bias and both drivers are off, a CMOS switch shorts RTOP
to RBOT so the ring stops at once, a second one holds the rails on VMID so
that the drivers start from d = 0, the top pass gate is held one threshold
under VDD by a replica so that it conducts as soon as the loop starts, and
CLK is held low. When EN falls, a capacitor charged to VDD is dumped onto the
top pass gate, which turns the pass device off within about 5 ns. TEST high
routes CLK/8 to TOUT; TEST low holds TOUT low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - single supply
   * - EN
     - input
     - CMOS
     - high runs the clock
   * - VMID
     - analog input
     - 0.54 V
     - mid reference, also the ring PMOS n-well
   * - VCTRL
     - analog input
     - 0.54 to 0.94 V
     - top-rail setpoint, VMID + d/2
   * - CLK
     - output
     - full rail
     - counter clock into 50 fF
   * - TEST
     - input
     - CMOS
     - high routes CLK/8 to TOUT
   * - TOUT
     - output
     - full rail
     - CLK/8 in test mode, low otherwise
   * - CLK8
     - output
     - full rail
     - CLK/8 to the self-test counter

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - Bias
     - circuits/bias.spice
     - beta multiplier (K = 4, rhigh resistor) with start-up, enable inverter,
       mirror gates NB and PB (5 uA units), 40 uA bleeders from RTOP to VSS
       and from VDD into RBOT whose gates follow NB and PB through an RC, so
       that they start after the pass devices
   * - Top-rail driver
     - circuits/railtop.spice
     - NMOS-input five-transistor OTA (10u/10u pair, 48u/1u load, 40 uA
       tail), 900 um PMOS pass device, 0.85 pF Miller MIM with an 8 kohm
       nulling resistor, replica pre-bias and turn-off capacitor on the pass
       gate
   * - Bottom-rail driver
     - circuits/railbottom.spice
     - compensated rppd sense and reference dividers of equal impedance
       (35 kohm units), PMOS-input five-transistor OTA (80u/3u pair, 48u/8u
       load, 40 uA tail), 90 um NMOS pass device, 0.6 pF Miller MIM with an
       11 kohm nulling resistor
   * - Ring
     - circuits/ring.spice
     - seven stages, each node driven from the node before and from three
       nodes back, 1.75 um NMOS and 2.6 um PMOS per inverter
   * - Level restorer
     - circuits/restorer.spice
     - tap P1 against taps P7 and P2, current-limited cross-coupled loads,
       interpolating outputs, gated drivers to CLK and to the divider
   * - Divider
     - circuits/tspc_div2.spice
     - TSPC divide-by-two, three in series
   * - Test gate
     - circuits/testgate.spice
     - kit and2 and buffer onto TOUT
   * - Top level
     - circuits/countclock.spice
     - wiring, 2 pF MIM from each rail to VSS, 0.5 pF across, CMOS rail
       short and VMID hold switches

Drawn core
----------

The ring, the level restorer and the first divider stage are drawn by
layout/core.py with the kit's PCells and pass the kit's DRC deck and LVS
against their schematics. Their extracted netlists (capacitance only) replace
the schematics in every bench of the macro.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Drawing
   * - ring
     - 141.8 um2
     - seven stages of two inverters sharing a drain; the seven node tracks
       run over the devices in steps of two stages, with a VSS shield at each
       end, so every node has the same wire length and neighbours at the same
       pitch (5.2 to 5.4 fF a node)
   * - restorer
     - 213.6 um2
     - the two sides mirrored about the middle of the row, tap dummies closing
       the row ends, latch nets near 3 fF
   * - tspc_div2
     - 148.8 um2
     - one PMOS row over one NMOS row

.. image:: core_layout.png

Supply and reference currents
-----------------------------

The VMID input feeds the bottom driver's reference divider, and while EN is
low it also feeds the held rails' sense divider. The bench drives it through
1 kohm, and every microampere that the macro draws there lowers VMID by 1 mV
and so raises d by 2 mV, so VMID should come from a source well under 1 kohm.

.. list-table::
   :header-rows: 1

   * - Current (ss_cold, 1.08 V, rails alone, schematic, rails_wake deck)
     - Running
     - EN low
   * - supply of the bias and both drivers
     - 238 uA
     - 1.0 uA
   * - drawn from VMID
     - 7.3 uA
     - 13.6 uA

VMID draws 7.1 uA at ss_hot, 7.9 uA at tt and 8.7 uA at ff_hot while running
(rails_dc deck). When EN falls, the rails push up to 140 uA back into the VMID
pin for about 5 ns.

Mismatch
--------

The drivers' offsets reach d as d = 2(VCTRL - VMID) + 2 Vos,top - 4 Vos,bottom.
The drivers alone give sigma(d) of 2.92, 2.99 and 3.04 mV at d = 0.1, 0.4 and
0.8 V (rails_mismatch deck, 20 samples at ss_cold, MOS and resistor mismatch,
schematic), over the plan's 2 mV budget. The top mirror dominates. The duty
split (duty-split deck, schematic, ss_cold, d = 0.66 V, 20 samples) gives
46.83 to 51.09 % with mismatch in the restorer alone, 47.64 to 51.61 % in the
ring alone and 45.11 to 51.29 % in both.

Self-test counter
-----------------

The self-test counter is not built yet. It will be synthesisable
SystemVerilog that counts CLK8 over a window of exactly 50 REFCLK cycles
(1 us) into a 9-bit saturating count, and compares the count with
LIMIT_MIN and LIMIT_MAX. The plan's review fixed these rules for it:

- One measurement starts on each rising edge of START and is ignored while a
  measurement runs. DONE falls on that edge and stays high from the end of the
  measurement until the next rising edge, so a tester may hold START high
  until it sees DONE.
- START clears DONE, PASS and COUNT in the REFCLK domain. If the window's
  start and stop are not both acknowledged from the CLK8 domain within a fixed
  number of REFCLK cycles, the measurement ends with COUNT = 0, PASS and
  PASS_ALL low and DONE high. A clock that dies at the second test setting
  then fails instead of reporting the first setting's count.
- PASS_ALL stays high only while every measurement since reset passed.

Results
-------

The figures come from one whole sign-off run at the four corners, tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V,
85 C), with the ring, restorer and first divider stage extracted from the
drawn core and the bias, drivers and test gate as schematics. The duty rows
come from 20 fixed-seed mismatch samples at ss_cold in the same run.
Frequencies marked settled are read 160 ns or more after an operating-point
start, and the others from 40 ns, where the clock still runs a few percent
high.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Other corners
     - Status
   * - span, top of the control range (settled)
     - at least 1.0 GHz
     - 1.481 GHz (ss_cold)
     - 2.344 tt, 3.607 ff_hot; ss_hot no value
     - open at ss_hot
   * - span, lowest full-swing step
     - at most 0.5 GHz
     - 0.487 GHz (tt)
     - 0.274 ss_cold, 0.372 ff_hot; ss_hot no value
     - open at ss_hot
   * - duty, clock starts after enable
     - 1 in every sample
     - 19 of 20
     - sample 2 does not swing full rail at d = 0.8 V
     - open
   * - duty, top of the control range (end of the start-up run)
     - at least 1.0 GHz
     - 1.423 GHz
     - 19 samples
     - open (sample 2)
   * - duty, low setting (d = 0.62 V)
     - at most 0.5 GHz
     - 0.373 GHz
     - 19 samples
     - open (sample 2)
   * - duty, lowest (top and bottom of the span)
     - at least 45 %
     - 44.31 % (d = 0.73 V, about 1.0 GHz)
     - low setting 46.41 % at worst
     - open
   * - duty, highest
     - at most 55 %
     - 53.15 %
     - 19 samples
     - open (sample 2)
   * - supply shift at 0.75 GHz, 1.08 to 1.32 V (settled)
     - at most 2 %
     - 1.104 % (ss_hot)
     - 0.284 tt, 0.571 ss_cold, 0.599 ff_hot
     - met
   * - wake, 300 ns after enable
     - at most 1 %
     - 1.844 % (ss_hot)
     - 0.918 tt, 1.419 ss_cold, 0.742 ff_hot
     - open
   * - top-rail driver phase margin
     - at least 55 deg
     - 59.99 deg (ff_hot)
     - 61.70 tt, 64.93 ss_cold, 64.67 ss_hot
     - met
   * - bottom-rail driver phase margin
     - at least 55 deg
     - 59.81 deg (ff_hot)
     - 61.04 tt, 62.25 ss_cold, 63.17 ss_hot
     - met
   * - bias current after start-up
     - at least 0.5 uA
     - 6.08 uA (ss_cold)
     - 11.16 tt, 11.00 ss_hot, 22.97 ff_hot
     - met
   * - power at 1.0 GHz, test output off (settled)
     - at most 0.9 mW
     - 0.656 mW (tt)
     - tt only
     - met
   * - divide ratio CLK over TOUT
     - 7.99 to 8.01
     - 8 at tt, ss_cold, ff_hot
     - ss_hot no value
     - open at ss_hot
   * - CLK swing at 50 fF
     - at least 95 % of VDD
     - 98.65 % (ff_hot)
     - 101.8 tt, 101.6 ss_cold; ss_hot no value
     - open at ss_hot
   * - TOUT edges with TEST low
     - 0
     - 0 at tt, ss_cold, ff_hot
     - ss_hot no value
     - open at ss_hot
   * - CLK level with EN low
     - at most 10 % of VDD
     - 0.0004 % (ff_hot)
     - ss_hot no value
     - open at ss_hot
   * - stretch: 1.2 GHz at the slow corners (settled)
     - at least 1.2 GHz
     - 1.481 GHz (ss_cold)
     - ss_hot no value
     - printed only
   * - stretch: supply shift
     - at most 1 %
     - 1.104 % (ss_hot)
     - ..
     - printed only
   * - model, logic and flow rows
     - ..
     - not built yet
     - ..
     - open

At ss_hot the loops settle d about 15 mV above a 0.8 V control, mostly from
the 7 uA that the reference divider draws through the bench's 1 kohm VMID
source, and the drawn ring then runs near 1.85 GHz, past the restorer's speed
at a slow, hot 1.08 V supply. CLK skips cycles there, so the span and
function benches give no value at ss_hot. The span itself lies well below
that point at every corner. The open rows stand in signoff/pending with their
figures, and doc/failures.rst records the attempts. The crossings of the
ranges are in doc/crossings.rst.
