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
narrow and moves with the corner. From 0.5 to 1.0 GHz it runs from about
d = 0.69 to 0.77 V at ss_cold and 0.49 to 0.58 V at ff_hot (span bench,
schematic).

While EN is low the bias and both drivers are off, an NMOS switch shorts RTOP
to RBOT so the ring stops at once, a second one holds the rails on VMID so
that the drivers start from d = 0, and CLK is held low. TEST high routes CLK/8
to TOUT; TEST low holds TOUT low.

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
       and from VDD into RBOT
   * - Top-rail driver
     - circuits/railtop.spice
     - NMOS-input five-transistor OTA with a 40 uA tail, 900 um PMOS pass
       device, 2.5 pF Miller MIM with a 3.1 kohm nulling resistor
   * - Bottom-rail driver
     - circuits/railbottom.spice
     - compensated rhigh sense and reference dividers of equal impedance,
       PMOS-input five-transistor OTA with a 20 uA tail, 45 um NMOS pass
       device, 0.9 pF Miller MIM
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
     - wiring, 2 pF MIM from each rail to VSS, 0.5 pF across, rail short and
       VMID hold switches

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

All figures come from the transistor schematic (no layout is drawn yet), in one whole ``signoff run`` at the four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The duty rows come from the changed duty bench alone (``signoff sim ... duty --samples 20``), 20 fixed-seed mismatch samples at ss_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Other corners
     - Status
   * - span, top of the control range
     - at least 1.0 GHz
     - 1.174 GHz (ss_cold)
     - 1.768 tt, 1.684 ss_hot, 2.676 ff_hot
     - met
   * - span, lowest full-swing step
     - at most 0.5 GHz
     - 0.402 GHz (ss_hot)
     - 0.307 tt, 0.331 ss_cold, 0.359 ff_hot
     - met
   * - duty, clock starts after enable
     - 1 in every sample
     - 1 (ss_cold)
     - ..
     - met
   * - duty, top of the control range
     - at least 1.0 GHz
     - 1.129 GHz (ss_cold)
     - ..
     - met
   * - duty, low setting (d = 0.66 V)
     - at most 0.5 GHz
     - 0.393 GHz (ss_cold)
     - ..
     - met
   * - duty, lowest
     - at least 45 %
     - 43.3 % (ss_cold, 1 of 20 samples)
     - ..
     - open
   * - duty, highest
     - at most 55 %
     - 55.04 % (ss_cold, 1 of 20 samples)
     - ..
     - open
   * - supply shift at 0.75 GHz, 1.08 to 1.32 V
     - at most 2 %
     - 10.7 % (ss_hot)
     - 3.3 tt, 4.1 ss_cold, 3.7 ff_hot
     - open
   * - wake, 300 ns after enable
     - at most 1 %
     - 7.4 % (ss_cold)
     - 0.93 tt, 2.9 ss_hot, 0.43 ff_hot
     - open
   * - top-rail driver phase margin
     - at least 55 deg
     - 69.0 deg (ff_hot)
     - 72.4 tt, 74.4 ss_cold, 74.0 ss_hot
     - met
   * - bottom-rail driver phase margin
     - at least 55 deg
     - 61.9 deg (ff_hot)
     - 64.3 tt, 66.2 ss_cold, 65.7 ss_hot
     - met
   * - bias current after start-up
     - at least 0.5 uA
     - 6.10 uA (ss_cold)
     - 11.2 tt, 11.0 ss_hot, 23.0 ff_hot
     - met
   * - power at 1.0 GHz, test output off
     - at most 0.9 mW
     - 0.648 mW (tt)
     - tt only
     - met
   * - divide ratio CLK over TOUT
     - 7.99 to 8.01
     - 8 at every corner
     - ..
     - met
   * - CLK swing at 50 fF
     - at least 95 % of VDD
     - 101.2 % (ss_hot)
     - ..
     - met
   * - TOUT edges with TEST low
     - 0
     - 0 at every corner
     - ..
     - met
   * - CLK level with EN low
     - at most 10 % of VDD
     - 0.0004 % (ff_hot)
     - ..
     - met
   * - model, logic and flow rows
     - ..
     - not built yet
     - ..
     - open


The stretch rows are missed: 1.174 GHz against 1.2 GHz at ss_cold, and a supply shift above 1 % at every corner. Every open row stands in signoff/pending with its reason. The ring-alone sizing bench (``make ring-alone``, ring and restorer on ideal rails, schematic, ss_cold, d = 0.8 V) gives 1.132 GHz against the 1.1 GHz sizing gate.

