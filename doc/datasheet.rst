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
narrow and moves with the corner (about 0.65 to 0.8 V at ss_cold and 0.47 to
0.6 V at ff_hot).

While EN is low the bias and both drivers are off, an NMOS switch shorts RTOP
to RBOT so the ring stops at once, and CLK is held low. TEST high routes CLK/8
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
     - NMOS-input five-transistor OTA, 900 um PMOS pass device, 2.5 pF Miller
       MIM
   * - Bottom-rail driver
     - circuits/railbottom.spice
     - compensated rhigh dividers, PMOS-input five-transistor OTA, 45 um NMOS
       pass device, 0.9 pF Miller MIM
   * - Ring
     - circuits/ring.spice
     - seven stages, each node driven from the node before and from three
       nodes back, 1.75 um NMOS and 2.6 um PMOS per inverter
   * - Level restorer
     - circuits/restorer.spice
     - tap P1 against taps P7 and P2, interpolating outputs, gated drivers to
       CLK and to the divider
   * - Divider
     - circuits/tspc_div2.spice
     - TSPC divide-by-two, three in series
   * - Test gate
     - circuits/testgate.spice
     - kit and2 and buffer onto TOUT
   * - Top level
     - circuits/countclock.spice
     - wiring, 2 pF MIM from each rail to VSS, 0.5 pF across, rail short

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

RESULTS_HERE
