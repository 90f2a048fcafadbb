islcountclock datasheet
=======================

islcountclock is the counter clock for the column single-slope ADCs of an
image sensor, on IHP SG13G2 with sg13_lv devices. A seven-stage multipath
ring runs between two driven rails, RTOP and RBOT, that sit symmetrically
about the mid reference VMID. Their difference d = V(RTOP) - V(RBOT) sets the
frequency, as the ROVDD and ROGND rails of the LABRADOR3 ripple oscillator do
(The LABRADOR3 RF transient recorder with in-cell Wilkinson ADCs, section
2.1). A cross-coupled restorer brings the ring to full rail as CLK, and a TSPC
divide-by-eight feeds the test output and the self-test counter, which counts
the divided clock over 1 us against limits set on pins, for production
binning.

Every figure below names its source: the transistors with the ring, restorer
and first divider stage extracted from the drawn core (capacitance only) and
the bias, drivers and test gate as schematics, the real-number model, or an
estimate from .noise. Unless a line says otherwise, it comes from the whole
sign-off run described under Results.

Operation
---------

The bench drives VMID at 0.54 V and VCTRL at VMID + d/2. The top driver holds
RTOP at VCTRL, and the bottom driver holds (RTOP + RBOT)/2 at VMID, so the
ring sees d across it. The frequency is steep in d, so the useful span of d is
narrow and moves with the corner: 0.5 to 1.0 GHz runs from about d = 0.65 to
0.73 V at ss_cold and from about 0.43 to 0.52 V at ff_hot (span bench, whole
run, extracted core, steps read from 40 ns). Above the span the clock keeps
running up to d = 0.8 V, the top of the control range, at every corner.

EN is filtered once at the pin. The enable block passes a rising EN at once
and a falling EN only once it has stayed low for T1, as ENF, which gates CLK
and the divider's clock, and T2 later as ENR, which switches everything else.
So a short low glitch on EN leaves the macro running, and when EN falls the
clock stops before the rails do. Each rising EN empties both delays, so a
glitch that follows soon after another EN edge is filtered as fully.

.. list-table::
   :header-rows: 1

   * - Enable filter (schematic, filter alone, EN through 100 ohm)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - sf, 1.32 V, 85 C
   * - T1, EN falling to ENF falling
     - 6.33 ns
     - 11.07 ns
     - 8.32 ns
     - 3.71 ns
     - 4.05 ns
   * - T1 + T2, EN falling to ENR falling
     - 11.92 ns
     - 19.95 ns
     - 15.23 ns
     - 7.09 ns
     - 7.28 ns

An EN-low pulse shorter than T1 (3.7 ns at the fastest corner) reaches
neither output. A longer one is a disable. CLK keeps running for T1 after EN
falls, so up to about 11 more cycles at ss_cold, and the counters must not
take the last few CLK cycles after EN falls as part of a conversion.

While ENR is low the bias and both drivers are off, a CMOS switch shorts RTOP
to RBOT so the ring stops at once, a second one holds the rails on VMID so
that the drivers start from d = 0, the top pass gate is held one threshold
under VDD by a replica so that it conducts as soon as the loop starts, every
divider stage is reset (Q low), and CLK is held low. When ENR falls, a
capacitor charged to VDD is dumped onto the top pass gate, which turns the
pass device off within about 5 ns. TEST high routes CLK/8 to TOUT; TEST low
holds TOUT low.

The restorer still gates CLK with ENF through a plain NAND gate, not a clock
gate, so the high phase in progress when ENF falls can be cut short, and its
latch decides whether CLK rises as EN rises, before the ring runs. Both are
open (Not yet met).

Pins
----

The macro's pins come first, then those of the self-test counter, which is a
separate synthesised block fed by CLK8.

.. list-table::
   :header-rows: 1

   * - Pin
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
   * - REFCLK
     - counter input
     - CMOS, 50 MHz
     - times the 1 us window
   * - RST_N
     - counter input
     - CMOS
     - reset, low active, synchronous to REFCLK
   * - START
     - counter input
     - CMOS
     - a rising edge starts one measurement; synchronous to REFCLK; change it
       away from REFCLK's rising edge (for example on the falling edge)
   * - LIMIT_MIN[8:0], LIMIT_MAX[8:0]
     - counter inputs
     - CMOS
     - count limits of the current measurement
   * - COUNT[8:0]
     - counter output
     - CMOS
     - last count, saturating at 511
   * - DONE, PASS, PASS_ALL
     - counter outputs
     - CMOS
     - measurement finished, its verdict, and the verdict of every
       measurement since reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - VMID
     - 0.54 V from a source of at most 1 kohm, whose resistance times the
       capacitance on the pin is at most 50 ns (for example 50 pF behind
       1 kohm); 10 ohm or less for the count table (see Supply and reference
       currents)
   * - control d = 2 (VCTRL - VMID)
     - 0 to 0.8 V, VCTRL through at most 1 kohm
   * - CLK load
     - 50 fF
   * - REFCLK
     - 50 MHz

Electrical characteristics
--------------------------

The figures come from one whole clean-clone CI run (``signoff run`` of
signoff/islcountclock.toml and signoff/selftest.toml), at tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The
duty rows come from 20 fixed-seed mismatch samples at ss_cold in the same run.
Supply, power and the two duty settings start from preset rails and are held
to 0.1 % (0.1 point of duty) between their last two windows; the span's top
is read from 240 ns under the same guard, and its steps from 40 ns, where the
clock still runs a few percent high. Swings are read per cycle, clipped to
the rails. The source is the transistors with the drawn core extracted and
the bias, drivers and enable filter as schematics, unless the row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Typical (tt)
     - Worst
     - Other corners
     - Source
   * - counter clock at d = 0.8 V, settled
     - at least 1.0 GHz
     - 2.247 GHz
     - 1.414 GHz (ss_cold)
     - 1.805 ss_hot, 3.469 ff_hot
     - span bench
   * - lowest full-swing span step
     - at most 0.5 GHz
     - 0.465 GHz
     - 0.484 GHz (ss_cold)
     - 0.348 ss_hot, 0.359 ff_hot
     - span bench
   * - clock starts after enable, 20 samples
     - every sample
     - ..
     - 1 in each of 20 (ss_cold)
     - ..
     - duty bench
   * - clock at d = 0.8 V, 20 samples
     - at least 1.0 GHz
     - ..
     - 1.345 GHz (ss_cold)
     - up to 1.447
     - duty bench
   * - clock at d = 0.62 V, settled, 20 samples
     - at most 0.5 GHz
     - ..
     - 0.331 GHz (ss_cold)
     - down to 0.279
     - duty bench
   * - duty cycle at d = 0.745 V (about 1.0 GHz) and at d = 0.62 V, settled, 20 samples
     - 45 to 55 %
     - ..
     - 45.69 and 53.63 % (ss_cold)
     - mean 49.84 %, sigma 2.15 points at 0.745 V; 50.48 %, 2.03 at 0.62 V
     - duty bench
   * - frequency shift at 0.75 GHz over 1.08 to 1.32 V, settled
     - at most 2 %
     - 0.348 %
     - 1.142 % (ss_hot)
     - 0.658 ss_cold, 0.514 ff_hot
     - supply bench
   * - divided clock error 300 ns after enable
     - at most 1 %
     - 0.037 %
     - 0.085 % (ss_hot)
     - 0.026 ss_cold, 0.003 ff_hot
     - wake bench
   * - top-rail driver phase margin, d = 0 to 0.8 V, closed loop by double injection
     - at least 55 deg
     - 60.7 deg
     - 58.9 deg (ff_hot)
     - 64.5 ss_cold, 64.1 ss_hot
     - stability bench
   * - bottom-rail driver phase margin, d = 0 to 0.8 V, closed loop by double injection
     - at least 55 deg
     - 63.2 deg
     - 58.9 deg (ff_hot)
     - 65.9 ss_cold, 66.0 ss_hot
     - stability bench
   * - reference current after start-up
     - at least 0.5 uA
     - 11.16 uA
     - 6.08 uA (ss_cold)
     - 11.00 ss_hot, 22.97 ff_hot
     - startup bench (bias, schematic)
   * - supply power at 1.0 GHz, test output off, settled
     - at most 0.9 mW
     - 0.704 mW
     - tt only
     - ..
     - power bench
   * - CLK over TOUT at d = 0.8 V
     - 7.99 to 8.01
     - 8
     - 8 at every corner
     - ..
     - function bench
   * - CLK swing at 50 fF, per cycle
     - at least 95 % of VDD
     - 100 %
     - 98.4 % (ss_hot)
     - 100 ss_cold, 99.1 ff_hot
     - function bench
   * - CLK swing at d = 0.62 V and VDD = 1.32 V, per cycle
     - at least 95 %
     - 100 %
     - 100 % at every corner
     - ..
     - function bench
   * - TOUT edges with TEST low
     - 0
     - 0
     - 0 at every corner
     - ..
     - function bench
   * - CLK level with EN low
     - at most 10 % of VDD
     - 0.00001 %
     - 0.0004 % (ff_hot)
     - ..
     - function bench
   * - model against transistors, lowest span step to d = 0.8 V
     - at most 3 %
     - 0.073 %
     - 1.80 % (ff_hot)
     - 0.53 ss_cold, 1.16 ss_hot
     - model bench (model against extracted core)
   * - self-test counts on the model against the transistor CLK/8
     - at most 1 count
     - 0.04
     - 0.57 (ss_cold)
     - 0.47 ss_hot, 0.32 ff_hot
     - model bench
   * - model against transistors with VMID from 10 ohm, lowest span step to d = 0.8 V
     - at most 3 %
     - 0.997 %
     - 1.28 % (ff_hot)
     - 0.77 ss_cold, 0.96 ss_hot
     - model bench (model against extracted core)
   * - self-test counts on the model against the transistor CLK/8, VMID from 10 ohm
     - at most 1 count
     - 0.38
     - 0.62 (ss_hot)
     - 0.55 ss_cold, 0.21 ff_hot
     - model bench
   * - COUNT less the CLK/8 rises inside its synchronised window
     - 0
     - 0 (101 counts, 101 rises)
     - tt only
     - ..
     - selftest bench (counter in Icarus on the transistors)
   * - CLK's longest period within 200 ns of a 2 ns EN-low pulse, against the settled period
     - at most 1.5
     - 1.0000
     - 1.0006 (ff_hot)
     - 1.0002 ss_cold, 1.0002 ss_hot
     - function bench, d = 0.62 V
   * - self-test counter testbench failures, unknown outputs after reset
     - 0
     - 0 and 0
     - RTL
     - ..
     - logic bench
   * - routing violations, worst setup and hold slack with a 5 % derate
     - 0, at least 0 ns
     - 0, 0.393 ns, 0.111 ns
     - slow and fast corners
     - ..
     - flow bench (routed counter)
   * - stretch: counter clock at d = 0.8 V at the slow corners
     - at least 1.2 GHz
     - ..
     - 1.414 GHz (ss_cold)
     - 1.805 ss_hot
     - span bench, met
   * - stretch: frequency shift over supply
     - at most 1 %
     - 0.348 %
     - 1.142 % (ss_hot)
     - 0.658 ss_cold, 0.514 ff_hot
     - supply bench, missed at ss_hot

Test mode and self-test
-----------------------

A production tester drives VMID from a source of 10 ohm or less, sets the
control to two fixed settings, d = 0.62 V and d = 0.73 V (0.24 and 0.80 GHz
at ss_cold, the slowest corner, and 1.62 and 2.62 GHz at ff_hot), and runs
one measurement at each. The counter counts CLK8 over a
window of exactly 50 REFCLK cycles (1 us at 50 MHz), so COUNT is the clock
frequency divided by 8 MHz, within one count. A sequence looks like this:

1. Hold RST_N low for at least one REFCLK cycle, then release it. COUNT,
   DONE, PASS and PASS_ALL are low.
2. Set the control to the first setting and LIMIT_MIN and LIMIT_MAX to its
   bin, wait for the clock to settle (300 ns after enable, see wake), and
   raise START.
3. DONE falls on the REFCLK edge that takes START and rises 53 REFCLK cycles
   later at the test settings (50 of window, and the stop's way back from the
   CLK8 domain), 77 at most. COUNT and PASS are then valid
   and stay so until the next measurement. START may stay high past DONE;
   only its next rising edge starts another measurement, and edges while a
   measurement runs are ignored.
4. Repeat at the second setting with its limits. PASS_ALL is high only if
   both measurements passed.

The counter guards against a dead clock. The window's start and stop must
each come back from the CLK8 domain within 24 REFCLK cycles. If either does
not, the measurement ends with COUNT = 0, PASS and PASS_ALL low and DONE
high, so a clock that dies at the second setting fails rather than reporting
an old count. A CLK8 of about 7 MHz or more is measured. The count saturates
at 511 (a 4.09 GHz counter clock).

The expected counts come from the whole macro at each corner with VMID from
10 ohm (model bench, transistors), and the counter on the model, with
VMID_SOURCE_RESISTANCE = 10, gives the counts below. Through a 1 kohm source
the same settings count 7 to 22 % higher (101 and 204 at tt, 37 and 112 at
ss_cold), and the model follows that too once it is told the source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor CLK/8 times 1 us at d = 0.62 V
     - at d = 0.73 V
     - COUNT on the model
     - Largest difference
   * - tt
     - 88.62
     - 187.36
     - 89, 187
     - 0.38
   * - ss_cold
     - 30.45
     - 99.61
     - 31, 100
     - 0.55
   * - ss_hot
     - 67.45
     - 148.62
     - 68, 148
     - 0.62
   * - ff_hot
     - 202.06
     - 327.21
     - 202, 327
     - 0.21

Limits for binning should leave at least one count each side of these, plus
the spread of the part's own frequency in mismatch (a sigma of 2.6 % at
d = 0.73 V and 4.6 % at d = 0.62 V over the 20 samples at ss_cold, duty
bench).

One whole-circuit run at tt with the counter in the loop (Icarus through
ngspice's d_cosim, on the transistor CLK8, selftest bench) gave COUNT = 101 against 101.005 from the transistor CLK8 frequency over the same window (d = 0.62 V, 101.0 MHz).

The counter is synthesised and routed by the kit's stock OpenROAD flow with
CLK8 constrained at 2.5 ns and REFCLK at 20 ns. It routes with no violation
and has 0.393 ns and 0.111 ns of worst setup and hold slack at the slow and fast corners
with a 5 % derate (flow bench).

Model
-----

model/countclock_model.sv is a real-number SystemVerilog model for the
sensor's digital simulation. Its drivers turn the control into a rail
difference, d = DRIVER_GAIN 2 (VCTRL - VMID_pin) + DRIVER_OFFSET, where the
pin sits under the source's VMID as the macro's load divides it,
VMID_pin = VMID VMID_LOAD / (VMID_LOAD + VMID_SOURCE_RESISTANCE). The user
sets VMID_SOURCE_RESISTANCE to the resistance of the source that drives VMID
(0 by default). The ring runs at f = I(d) / (2 N C d) with N = 7 stages,
C = 5 fF and

    I(d) = RING_ISPEC x^2 / (1 + RING_THETA x),
    x = ln(1 + exp((d - RING_VT) / (2 RING_SLOPE kT/q))).

Below D_STOP, the lowest d at which the ring and restorer swing full rail,
the model's clock stops. EN low holds CLK low, and TEST gates CLK/8 onto TOUT.
The model bench fits the parameters at each corner from block runs (the ring
with its restorer on bench rails over d, the drivers' operating points with
the ring's current drawn) and compares the model with the whole macro from
the lowest full-swing step of the span to d = 0.8 V, once with VMID through
the bench's 1 kohm and once from 10 ohm.

The fitted parameters per corner (model bench, fitted to the drawn core
extracted and compared with the whole macro on transistors):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - DRIVER_GAIN
     - 0.9396
     - 0.9498
     - 0.9591
     - 0.9222
   * - DRIVER_OFFSET (mV)
     - 41.4
     - 29.0
     - 33.8
     - 67.1
   * - VMID_LOAD (kohm)
     - 67.26
     - 73.46
     - 74.81
     - 61.22
   * - RING_ISPEC (uA)
     - 4.665
     - 3.212
     - 3.704
     - 5.684
   * - RING_VT (V)
     - 0.4553
     - 0.5266
     - 0.4669
     - 0.3707
   * - RING_SLOPE
     - 1.305
     - 1.277
     - 1.070
     - 1.227
   * - RING_THETA
     - 0
     - 0
     - 0.0007
     - 0
   * - D_STOP (V)
     - 0.500
     - 0.600
     - 0.550
     - 0.400
   * - worst error against the whole macro, VMID through 1 kohm
     - 0.073 %
     - 0.53 %
     - 1.16 %
     - 1.80 %
   * - worst error against the whole macro, VMID from 10 ohm
     - 0.997 %
     - 0.77 %
     - 0.96 %
     - 1.28 %

The drivers' law is fitted against VMID at the pin, so DRIVER_OFFSET holds
the drivers' own offset and not the drop across the bench's source, and
VMID_LOAD is read from that drop. The largest errors sit at the ends of the
span, where the EKV law with one slope meets the ring's start. At the test
settings the model is within 0.16 % of the transistors at every corner
through 1 kohm and within 0.25 % from 10 ohm, where the drivers' gain,
fitted on VCTRL, stands in for their response to VMID.

Period jitter
-------------

This is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so `make jitter` takes the noise of one ring stage
held at its switching point from .noise (input tied to output, the stage's
own gates and the restorer's tap as load, 3 fF of wire), divides it by the
node's slope at the crossing from a transient of the ring, and adds the 14
edges of a period as independent. The rails' noise, from .noise of the
drivers with the ring's current drawn, moves d, and the ramp integrates the
resulting frequency error over 1 us. The kit's rppd resistors do make noise
in .noise (a 35 kohm pair reads 16.7 uV over 1 kHz to 1 MHz, against 17.0 uV
from 4kTR). Figures at tt, 1.2 V, schematic ring stage and drivers:

.. list-table::
   :header-rows: 1

   * - Figure
     - d = 0.62 V
     - d = 0.73 V
   * - ring on stiff rails
     - 0.599 GHz
     - 1.311 GHz
   * - stage noise at the switching point
     - 529 uV rms
     - 543 uV rms
   * - edge jitter
     - 266 fs
     - 110 fs
   * - period jitter
     - 0.99 ps
     - 0.41 ps
   * - over a 1 us ramp, from the ring's own noise
     - 24 ps
     - 15 ps
   * - d noise, 1 kHz to 10 GHz
     - 523 uV rms
     - 519 uV rms
   * - over a 1 us ramp, from the rails' noise
     - 1039 ps (233 ps above 1 MHz)
     - 653 ps (145 ps above 1 MHz)
   * - over a 1 us ramp, in counter-clock periods
     - 0.62
     - 0.86

The rails set the accumulated jitter, mostly through their noise below 1 MHz,
which stays nearly constant over one ramp and acts as a gain error of that
ramp. A breakdown of d's noise by device at 100 kHz (.noise of the rails
alone, tt, d = 0.62 V, from the review of the drawn core) puts 45 % of its
power in the top OTA's mirror load, 25 % in the bottom OTA's input pair and
18 % in the dividers, so the amplifiers, not the dividers, are its main
source.

Drawn core
----------

The ring, the level restorer and the first divider stage are drawn by
layout/core.py with the kit's PCells and pass the kit's DRC deck and LVS
against their schematics (signoff/core.toml). Their extracted netlists
(capacitance only) replace the schematics in every bench of the macro.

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
     - 229.9 um2
     - the two sides mirrored about the middle of the row, tap dummies closing
       the row ends
   * - tspc_div2
     - 148.8 um2
     - one PMOS row over one NMOS row

The core configuration runs the ring, restorer and first divider stage on
stiff bench rails at seven corners: the four of the macro and fs, sf and ff
at 85 C and 1.08 V, where the restorer must follow the ring's top with
unequal or fast devices at the low supply. Each corner runs at d = 0.8 V and
at the control that gives 1.0 GHz, found by a regula falsi search (core_ring
bench, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK at d = 0.8 V
     - Swing
     - Duty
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
     - 42.33 % (open)
     - 0.637 V
     - 46.91 %
   * - sf, 85 C, 1.08 V
     - 2.288 GHz
     - 91.88 % (open)
     - 64.00 % (open)
     - 0.647 V
     - 55.30 % (open)
   * - ff, 85 C, 1.08 V
     - 3.150 GHz
     - 88.02 % (open)
     - 61.24 %
     - 0.567 V
     - 52.02 %

CLK swings 100 % at 1.0 GHz at every corner. At the top of the control range
the restorer does not keep up at the hot crossings, and its duty leans with
the ratio of NMOS to PMOS strength; at sf, 85 C it leans past 55 % even at
1.0 GHz. These rows stand open (Not yet met).

.. image:: core_layout.png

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
       (35 kohm units, 0.25 pF compensation), PMOS-input five-transistor OTA (40u/1.5u pair, 48u/8u
       load, 40 uA tail), 90 um NMOS pass device, 0.6 pF Miller MIM with an
       11 kohm nulling resistor
   * - Ring
     - circuits/ring.spice
     - seven stages, each node driven from the node before and from three
       nodes back, 1.75 um NMOS and 2.6 um PMOS per inverter
   * - Level restorer
     - circuits/restorer.spice
     - tap P1 against taps P7 and P2 (1.2 um input), current-limited
       cross-coupled loads, interpolating outputs, gated drivers to CLK and to
       the divider
   * - Enable filter
     - circuits/enable.spice
     - two rhigh and MIM delays of about 4 ns each at tt, emptied by every
       rising EN, kit inverters and OR gates; ENF (EN or EN after T1) and ENR
       (EN or EN after T1 + T2) with its inverse
   * - Divider
     - circuits/tspc_div2.spice
     - TSPC divide-by-two, three in series, each reset (qb held high) while
       ENR is low
   * - Test gate
     - circuits/testgate.spice
     - kit and2 and buffer onto TOUT
   * - Top level
     - circuits/countclock.spice
     - wiring, 2 pF MIM from each rail to VSS, 0.5 pF across, CMOS rail
       short and VMID hold switches
   * - Self-test counter
     - rtl/selftest.sv
     - 38 flip-flops: window and acknowledge through two-flop synchronisers,
       9-bit saturating count in the CLK8 domain, limits and verdicts in the
       REFCLK domain

Supply and reference currents
-----------------------------

The VMID input feeds the bottom driver's reference divider, which loads it
with 61 to 75 kohm while the macro runs (VMID_LOAD in the model), and while
EN is low it also feeds the held rails' sense divider. The drop of that
current across the source's resistance lowers the pin and raises d by twice
as much, about 14 mV through the bench's 1 kohm. The rows are signed off
with VMID through 1 kohm. From a 10 ohm source the clock at a given control
is lower. At d = 0.8 V it runs at 1.303 GHz at ss_cold (1.415 GHz through
1 kohm), and the lowest span step runs at 0.26 to 0.36 GHz over the four
corners, so both span rows still hold, and the model, told the source,
holds within 1.28 % (model bench, whole macro, settled preset runs). The
other rows were not rerun from a stiff source.

The VMID current falls by about 6 uA as EN rises, so a capacitor on the pin
settles with the source's resistance and holds d off its final value after
enable. With 50 pF behind 1 kohm (50 ns) the divided clock is within
0.071 % of its final frequency 300 ns after enable at tt, 0.018 % at
ss_cold, 0.117 % at ss_hot and 0.129 % at ff_hot, against
4.87 % at ss_cold with 330 pF (wake_vmid deck, the wake bench's d = 0.7 V,
extracted core, ``make wake-vmid``). Keep the source's time constant at
50 ns or less.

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

The whole macro's VDD current 100 ns after EN falls, from a transient (function
bench, d = 0.62 V, extracted core, single runs in the work tree), is 0.79 uA at
ss_cold, 6.3 uA at ss_hot and 26.3 uA at ff_hot. Most of it is the restorer,
whose input NMOS stay on at the held rails' 0.52 V and fight its latch. The
divider stages no longer float, since they are reset while disabled.

Mismatch
--------

The drivers' offsets reach d as d = 2(VCTRL - VMID) + 2 Vos,top - 4 Vos,bottom.
The drivers alone give sigma(d) of 3.00, 3.05 and 3.07 mV at d = 0.1, 0.4 and
0.8 V (rails_mismatch deck, 20 samples at ss_cold, MOS and resistor mismatch,
schematic), over the plan's 2 mV budget. The top mirror dominates.
The duty bench's 20 samples at ss_cold (whole clean-clone run, extracted
core, drivers and bias with mismatch, settled readings) give duty cycles of
45.69 to 53.60 % (mean 49.84 %, sigma 2.15 points) at d = 0.745 V, where the
clock runs at 0.964 to 1.053 GHz, and 47.22 to 53.63 % (mean 50.48 %, sigma
2.03) at d = 0.62 V, where it runs at 0.279 to 0.331 GHz, and 1.345 to
1.447 GHz at d = 0.8 V at the end of the start-up run. The three-sigma band
therefore runs from 43.4 to 56.6 %. The duty row passes on this draw and
fails on a further draw of our own: 60 samples at ss_cold (make duty-band,
seed 1, whole macro, extracted core), each read settled at the controls
that give 1.0 and 0.5 GHz, read 43.49 % at 1.0 GHz in sample 10017 and
55.04 % in sample 10051 (mean 49.19 %, sigma 2.08 points at 1.0 GHz; 48.96 %,
1.75 at 0.5 GHz).

Not yet met
-----------

Every binding row is met in the run above, on the duty rows' own draw. These stay open:

- The stretch supply shift of 1 % is missed at ss_hot (1.142 %). It is
  printed and gates nothing.
- At the hot crossings of the core configuration (fs, sf and ff at 85 C and
  1.08 V) the restorer misses four of its own rows: CLK swings 88.02 % at
  ff and 91.88 % at sf at d = 0.8 V, the duty there reads 42.33 % at fs and
  64.00 % at sf, and 55.30 % at sf at the control that gives 1.0 GHz
  (core_ring bench, extracted). The span ends well below d = 0.8 V there, so
  only the last row lies inside it.
- The restorer has no clock gate and is not parked while disabled, so CLK
  can rise as EN rises (once at ss_hot), EN falling can cut a high phase (a
  runt at tt and ff_hot), and the macro draws 26.3 uA at ff_hot 100 ns after
  EN falls against the 5 uA aimed at (function bench). A restorer with clock
  gates, parking and footers was drawn and met these at ss_cold and tt, but
  its own 20-sample duty draw fell outside 45 to 55 %, so it comes with the
  duty servo (design review, Gated restorer, drawn and not landed).
- The duty row fails on a further draw of our own: 43.49 % and 55.04 %
  in 60 samples at ss_cold read at 1.0 and 0.5 GHz (make duty-band), against
  45 to 55 %. The duty's three-sigma band on the duty rows' own 20 samples
  runs from 43.4 to 56.6 % (mean 49.84 % and sigma 2.15 points near
  1.0 GHz).
- sigma(d) is about 3.1 mV against the plan's 2 mV, and the drivers' DC loop
  gain at the 0.75 GHz control is 21 to 33 dB against the 40 dB aimed at.
  These are budgets of the plan, not rows.

Curves
------

Each picture is made by doc/plot_results.py from the whole sign-off run's
folder and names its run at its foot.

.. image:: frequency_against_d.png

.. image:: duty_samples.png

.. image:: wake.png

.. image:: driver_loops.png
