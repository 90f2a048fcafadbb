Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements
and the plan, and a second time later. Each finding below was a concrete
failing case worked through the plan. The last column names the bench or run
that now covers it. Findings from the second review were read against the plan
and the circuit. The self-test counter is not built yet, so its two findings
stand as rules for it and as rows on the open list.

The first whole circuit was then read at its landing, and the rail drivers
were changed. The changed drivers were reviewed twice, once as a plan with
prototype runs and once as built, each time by a reviewer who had no part in
them. Those findings are in the later sections.

Plan and second review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - A plain seven-stage ring is too slow, and ss_cold is its slowest corner
     - ss_cold, d = 0.8 V: a plain ring of unit inverters reaches about
       0.54 GHz, below the 1.0 GHz top of the span
     - serious
     - Multipath ring: each node is driven from the node before and from three
       nodes back. The ring PMOS n-well sits on VMID and is forward-biased by
       d/2. Sized at ss_cold.
     - span bench at every corner; the ring-alone bench at ss_cold
   * - A restorer that compares one tap with VMID latches up, and its two
       edges differ in drive by a large factor
     - ss_cold, 1.08 V, d = 0.8 V: the VMID-side device has about 0.07 V of
       overdrive against 0.47 V on the tap side
     - serious
     - Cross-coupled stage driven by tap k on one side and taps k-1 and k+1 at
       half width on the other. VMID is not used in the restorer, and every
       other tap carries an equal dummy.
     - duty bench, 20 samples at ss_cold with a supply sweep at the low
       setting; function_swing
   * - With the rail as the dominant pole the driver loops have about 20
       degrees of margin
     - ss_cold, d = 0.8 V: pass gate pole near 9 MHz, rail pole near 60 MHz,
       loop gain about 45
     - serious
     - Miller MIM from each pass gate to its own rail, unity gain at 10 to
       20 MHz, output pole at least 2.5 times above it, compensated feedback
       dividers
     - stability bench over d = 0 to 0.8 V at every corner
   * - A floating decoupling capacitor keeps the ring running down after EN
       falls
     - ss_cold, d = 0.8 V, EN falls: runt edges on CLK and TOUT for hundreds of
       nanoseconds; a short EN pulse leaves d partly charged
     - serious
     - Decoupling from each rail to VSS plus a small one across. An NMOS
       shorts RTOP to RBOT while EN is low, and CLK is gated low.
     - wake bench, from power-up and after a 100 ns disable; function_hold
   * - The bottom driver offset enters d four times
     - ss_cold near 0.45 GHz, where d ln f / dd is about 12 per volt: a
       sigma(d) of 9 mV gives an 11 % sigma in frequency
     - moderate
     - sigma(d) budget of 2 mV, from sigma(Vos) of 0.4 mV (bottom pair) and
       0.6 mV (top pair); common-centroid dividers; the duty bench's low
       setting is placed from this spread
     - duty_bottom and duty_top, 20 samples
   * - The CI time did not close
     - the whole circuit costs roughly 0.3 s of CPU per simulated ns, and every
       bench waited out the 300 ns wake
     - serious
     - Benches start from an operating point with EN high and the ring kicked,
       and measure from 40 ns on. Only wake and duty start from EN low.
     - the Run times note in doc/
   * - The self-test count overflows, and a dead clock passes
     - ff_hot, d = 0.8 V: about 385 counts in 1 us wrap 8 bits; with no CLK/8
       edges DONE never rises
     - serious
     - 9-bit saturating count, CLK/8 constrained at 2.5 ns, the window always
       ends on REFCLK and a dead clock reads 0
     - not built yet: open rows for the logic and the flow
   * - The model must be within a fraction of a percent at the test settings
     - the top test setting is 125 counts, so one count of quantisation leaves
       about half a count for model error
     - serious
     - The ring's law is fitted at each corner from ring runs that include
       both test settings, loaded as in the macro
     - not built yet: open rows for the model
   * - The divider was budgeted only to 1.2 GHz
     - ff_hot, d = 0.8 V: the ring runs near 3 GHz
     - moderate
     - The first TSPC stage is sized to toggle at 3.2 GHz at ff_hot and
       1.4 GHz at ss_cold
     - function bench at every corner; divider-alone bench
   * - A bleeder from RTOP to RBOT carries nothing at d = 0
     - d = 0: RTOP and RBOT both sit at 0.54 V, the ring draws nothing, and the
       sense divider pulls current out of RBOT, so the NMOS pass device has
       nothing to sink and its pole falls near 1.6 MHz
     - serious
     - Two mirrored bleeders from the bias, one from RTOP to VSS and one from
       VDD into RBOT, so both pass devices conduct at every d. They carry
       40 uA, not 20 uA, because the wider bottom pass device leaks more than
       20 uA at ff_hot
     - stability bench, whose sweep starts at d = 0
   * - A clock that dies at the second test setting can still be binned as a
       pass
     - setting 1 passes with COUNT = 125; at setting 2 the ring is dead, the
       window enable never crosses into the CLK/8 domain, and the old COUNT and
       PASS_ALL stand
     - serious
     - Rule for the counter: START clears DONE, PASS and COUNT in the REFCLK
       domain; unless start and stop are both acknowledged within a fixed
       number of REFCLK cycles, the measurement ends with COUNT 0, PASS and
       PASS_ALL low, DONE high
     - not built yet: open row selftest_dead_clock
   * - START held high starts a second window
     - a tester holds START until DONE, the controller reads START as a level
       and opens a window that straddles the change of setting; a good part
       fails
     - serious
     - Rule for the counter: one measurement per rising edge of START,
       ignored while busy; DONE falls on that edge and stays high from
       completion until the next
     - not built yet: open row selftest_start_edge

Review of the first whole circuit
---------------------------------

Each repair below came from reading the netlists, the benches and the
outputs of one clean-clone CI run, and from two short runs. The figures in
the last column name their run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The supply shift is the drivers', not the ring's
     - ss_hot, d = 0.7 V: d is 0.7087 V at 1.08 V and 0.6922 V at 1.32 V,
       because the top pair's mirror-side device has 0.11 to 0.15 V across
       it; the ring alone moves 0.68 %
     - serious
     - The top pair runs at W/L 1 (10u/10u) on a 48u/1u load, so FOLD sits
       high enough for both pair devices at 1.08 V. The bottom driver keeps
       the compensated (RTOP + RBOT)/4 against VMID/2 comparison, now on rppd
       dividers with an 80u/3u pair, a 48u/8u load and a pass device twice as
       wide. The DC loop gain at the 0.75 GHz control is 21 to 33 dB, short of
       the 40 dB aimed at, because the ring's low resistance loads the pass
       devices; the shift of d stays under the 2 mV aim except at ss_hot
     - supply row (whole run, extracted core: 1.247 % at ss_hot, 0.361 to 0.803 % elsewhere); rails_dc deck, shift of d at the 0.75 GHz
       control: +0.16 mV ss_cold, +0.30 tt, -2.30 ss_hot, +0.68 ff_hot
       (rails alone, schematic)
   * - The wake figure's reference was not settled
     - ss_cold: the divided clock still rose by 0.24 MHz a cycle at the end of
       the run, so the error read 7.4 % against about 9.4 %
     - serious
     - The reference is the last 60 ns window of a run with EN high from the
       operating point, and the post refuses it unless the window before
       agrees within 0.1 %. The two enables are separate runs, each as long
       as its measurement.
     - wake row; pytest cases with a slow tail (the old reference would read
       0.75 % where the true error is above 1 %), an unsettled reference and
       a clock that never starts
   * - Wake was set by a late start and the slowest loop
     - ss_cold: first whole divided-clock cycle 222 ns after enable, rails
       inverted for about 100 ns, bottom loop at 3.1 MHz, REF recovering over
       270 ns
     - serious
     - The top pass gate is pre-biased from a replica while disabled and the
       bleeders start through an RC after the pass devices conduct, so the
       rails start the right way. Divider units of a quarter of the
       resistance cut the REF tail from 270 to about 70 ns. A slow loop mode
       near 40 ns under the ring's load remains, and three attempts to remove
       it are recorded in the design failure notes. A fourth change fixed
       it: the bottom pair at a quarter of its area and the divider
       capacitors to match bring the dividers' time constant, which the
       tail's kick decays with, from 70 to about 18 ns
     - wake row (whole run, extracted core: 0.093 % ss_cold, 0.091 % ss_hot,
       0.037 % tt, 0.016 % ff_hot, met)
   * - Duty spread in mismatch
     - ss_cold, 1.08 V, d = 0.66 V: 43.3 and 55.04 % in 20 samples
     - serious
     - The split showed the ring's own mismatch as large as the restorer's
       (47.64 to 51.61 % against 46.83 to 51.09 %), and the interpolator NMOS,
       not the limiters, as the largest restorer term. Three interpolator
       resizes broke corner tracking or power and were not kept. After the
       core was drawn the side B limiters were widened to 0.55u to centre the
       extracted duty at ss_cold. The duty bench now holds duty at the top
       (d = 0.76 V, about 1.0 GHz) and bottom of the span; at d = 0.8 V the
       ring runs near 1.5 GHz, above the span, and the duty there is printed
       but not held
     - duty rows, 20 samples (whole run, extracted core, after the
       restorer ahead of its drivers was made 1.5 times wider: 45.80 to
       53.96 %, every sample starting, met); duty split deck (make
       duty-split, schematic, ss_cold, d = 0.66 V)
   * - The stability bench's sink did not draw the ring's current
     - ss_hot: 186 uA at d = 0.7 V against about 144 uA for the ring, and a
       square law that gives 408 uA at 0.8 V
     - moderate
     - At each d the bench runs the ring and its restorer for 12 ns at the d
       that the loop copies settle to, and widens the diode sink until it
       draws that average current. The bench prints both currents and the
       worst error.
     - stability rows; the bench's sink_error_pct (whole run: within 5.0 to 13.3 % of the ring where it runs in the bench)

Review of the changed rail drivers, as a plan
---------------------------------------------

The changed plan kept both five-transistor OTAs and the compensated
(RTOP + RBOT)/4 against VMID/2 comparison, with a low-W/L top pair and a wide
top load, a doubled bottom tail and smaller Miller capacitors. It was backed by
prototype runs of the rails alone (schematic). The reviewer ran the
prototypes at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The top loop was below 55 degrees at light load at every corner
     - ff_hot, d = 0: 39.7 degrees, from the mirror pole of two 96u/2u loads
       and a top tail in triode
     - serious
     - top load 48u/1u, same W/L and a quarter of the area
     - stability rows at every corner
   * - Wake failed at ss_cold, with the rails inverted first
     - EN up: d bottoms at -318 mV at 97 ns and is 1.86 mV off at 300 ns
       (about 1.6 % in frequency)
     - serious
     - top pass gate pre-biased from a replica while disabled; bleeders
       delayed by an RC so that they start after the pass devices
     - rails_wake deck; wake row
   * - sigma(d) over the 2 mV budget once the divider resistors are counted
     - ss_cold, 40 samples: 3.55 to 3.75 mV, of which the rhigh units give
       2.05 to 2.64 mV
     - moderate
     - rppd divider units and a larger bottom pair and load
     - rails_mismatch deck (2.92 to 3.04 mV, still over the budget)
   * - The rail short and VMID hold were too weak at ss_cold
     - EN low: rails rest at 0.502 and 0.498 V instead of 0.54 V
     - serious
     - CMOS switches about ten times wider
     - rails_wake deck (disabled rails 0.538 and 0.534 V)
   * - A detector on the top gate would not have fixed wake
     - its release came 97.7 ns after EN with d at -79 mV
     - serious
     - dropped
     - rails_wake deck
   * - The REF kick decays with the divider, not the loop
     - REF rises by 42 mV and is still 19 mV up at 400 ns
     - moderate
     - divider units of a quarter of the resistance (about 70 ns), then a
       bottom pair of a quarter of the area with divider capacitors to match
       (about 18 ns); the kick itself remains but is gone by 300 ns
     - rails_wake deck; wake row
   * - The top pair leaves saturation at the top of the range at 1.08 V
     - ss_hot, d = 0.8 V: -0.04 V of margin, shift -2.6 mV at d = 0.74 V
     - moderate
     - top pair at W/L 1 on a wide load; at ss_hot the shift is -2.30 mV at
       the control, just over the 2 mV aim
     - rails_dc deck; supply row
   * - Little margin at the top of the range at ss_cold
     - d = 0.788 V at a 0.8 V control, and 3 sigma of mismatch takes 11 mV
       more
     - moderate
     - bottom mirror rebalanced (d = 0.794 V at 0.8 V)
     - span and duty_top rows
   * - The bottom pass device is in triode at ff_hot at high d
     - ff_hot, d = 0.8 V: bottom loop gain 14.9 dB
     - minor
     - bottom pass twice as wide (22 dB)
     - stability rows

Review of the changed rail drivers, as built
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The top pass device stayed on when EN fell
     - ss_cold: 240 uA through the VMID hold into the VMID pin, which rose to
       0.79 V and stayed above 0.55 V for 335 ns
     - serious
     - a 3 pF capacitor charged to VDD while enabled is dumped onto the gate
       when EN falls; the gate reaches 0.90 V within 5 ns
     - rails_wake deck (EN falling case)
   * - A 20 ns EN pulse broke wake
     - ss_cold: 8.4 mV of d 300 ns after re-enable, about 7 % in frequency
     - serious
     - the top pass device now turns off at once, and with the faster
       dividers the pulse leaves -0.13 % in frequency 300 ns after it
       (rails alone, schematic, ss_cold)
     - rails_wake deck (20 ns pulse case)
   * - Wake missed 1 % from a long disable at three corners
     - d error at 300 ns: 1.27 % ss_cold, 2.7 % tt, 3.6 % ff_hot in
       frequency, from a 230 ns divider time constant
     - serious
     - divider units of a quarter of the resistance (70 ns)
     - wake row
   * - The bottom tail's trickle left TAIL far below its operating voltage
     - REF kicked 34 to 82 mV at enable
     - moderate
     - two larger trickles and a FOLD clamp moved the error without shrinking
       it and were not kept (open)
     - rails_wake deck
   * - The divider balance depends on the pair's MOS gate capacitance
     - about 1 mV of d per 0.1 pF of imbalance
     - moderate
     - shorter divider time constant; MIM values kept
     - wake row
   * - Standby current and current pushed into VMID
     - ff_hot, EN low: 9.5 uA from the supply, 2.4 uA into VMID
     - minor
     - the replica is fed at 0.2 uA; at ss_cold the macro draws 1.0 uA from
       the supply and 13.6 uA from VMID while disabled, which the datasheet
       states
     - rails_wake deck; datasheet
   * - rails_wake printed its error as a share of d
     - -0.18 % of d is 1.3 to 1.5 % in frequency at ss_cold
     - minor
     - prints the error in frequency from the corner's slope
     - rails_wake deck
   * - sigma(d) still over 2 mV
     - 2.13 to 2.19 mV
     - minor
     - not reached: 3.00 to 3.07 mV with the smaller bottom pair, set by the
       48u/1u top mirror that the top loop's margin needs (open)
     - rails_mismatch deck

Changes after the core was drawn
--------------------------------

Two sizing changes closed the rows that the drawn core had left open. Neither
changes a block's topology, a port or a loop, so neither went through a new
plan review; each was checked bench by bench at every corner before the
whole run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The restorer could not follow the drawn ring at ss_hot
     - whole macro, ss_hot, d = 0.8 V: the ring near 1.85 GHz, CLK skipping
       cycles, so span and function gave no value
     - serious
     - every restorer device ahead of the clock drivers 1.5 times wider;
       101.9 % swing at d = 0.815 V on stiff rails
     - span, function and duty rows (whole run: 1.809 GHz settled at ss_hot,
       100.7 % swing, duty 45.80 to 53.96 %)
   * - The bottom dividers' time constant set the wake tail
     - ss_cold: 1.51 % 300 ns after a 100 ns disable
     - serious
     - bottom pair 40u/1.5u instead of 80u/3u, divider MIM 0.25 pF across
       and 0.1 pF to VSS
     - wake row (whole run: 0.093 % at worst)
   * - The stability bench drops the pair's gate from DIV
     - ff_hot: bottom margin 65.3 deg from the bench, 58.9 deg from a
       closed-loop double-injection check at d = 0
     - moderate
     - none yet: the bench needs a replica of the gate load on DIV or a
       double-injection measurement (open list)
     - stability_bottom row on the lower figure
   * - The model bench's load table turned down past its last run
     - ss_cold: the drivers' operating point settled at d = 1.018 V for a
       0.8 V control, and the model row gave no value
     - serious
     - the table rises along its last measured step beyond the runs
     - model and model_counts rows at every corner

Enable path and clock gating
----------------------------

The landed macro let CLK rise as EN rose, cut its last high phase when EN fell,
drew 82.8 uA from VDD with EN low at ff_hot, and restarted on a 3 ns EN glitch.
The plan that mends these adds a block (an enable filter at the pin), two
clock-gate latches in the restorer, parking devices in the restorer and a reset
in each TSPC stage, so it went to one reviewer who had no part in it, with the
landed circuits and the whole plan. The reviewer ran sketches of the new parts
on the schematic (one thread a run, its own folder) and reported six faults.
The plan was changed for each before the restorer was redrawn.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - CKDIV's clock-gate latch is never reset
     - ff_hot, d = 0 with EN high: the landed restorer rests with mixb high,
       so the CKDIV latch, transparent only while mixb is low, keeps its old
       "enabled" through the disable; the divider then sits with its clock
       high and draws 117 to 299 uA, and CKDIV's first rise at the next wake
       is not a ring edge
     - serious
     - both latches are reset to "disabled" while ENR is low, and ENR is a
       third input of both clock NAND gates, so CLK and CKDIV are low whenever
       ENR is low
     - function_standby and function_first_edge at every corner
   * - mixb is no complement of mixa
     - d = 0.8 V: mixa and mixb are both above VDD/2 for about 17 % of each
       period (ff_hot and ss_cold), so a latch clocked by the pair stays open
       54 ps into a 158 ps high phase at ff_hot and an ENF edge there gives a
       runt on CLK
     - moderate
     - each latch is clocked by a true complement pair that leads its NAND
       input: outa with compa for CLK, outb with compb for CKDIV, with equal
       loads on both sides of the latch
     - function_last_pulse at every corner
   * - The filter remembers earlier EN edges
     - every corner: EN high for 3 ns after a long low, then low for 2 ns,
       reaches ENF and ENR in full; ff_hot: EN low 5 ns, high 2 ns, low 2 ns
       gives a 1.98 ns low on ENR, which shorts the rails as the landed
       macro's glitch did
     - moderate
     - each rising EN empties both delay lines at once through a switch on
       each RC node; a pulse longer than T1 + T2 is a disable, and then the
       clock gates have closed T2 before the rails stop
     - enable filter bench at five corners (below); function_en_glitch
   * - The shortest filter delay is not at ff_hot
     - with the reviewer's sketch, T1 is 2.90 ns at sf, 1.32 V, 85 C, bcs
       against 3.02 ns at ff_hot
     - minor
     - rhigh 0.5u by 22u into 0.1 pF: T1 is 3.71 ns at ff_hot and 4.05 ns at
       that crossing, T1 + T2 at most 19.95 ns (ss_cold)
     - enable filter bench
   * - CLK runs on for T1 and up to a period after EN falls
     - ss_cold: about 11 further CLK cycles before the gate closes
     - minor
     - intended, since it is what filters the glitch; the datasheet gives the
       stop latency, and function_hold holds the level with EN low from the
       start of its run
     - datasheet, Enable
   * - A shared footer leans the duty
     - schematic sketch, d = 0.8 V: a 3u footer shared by the restorer's
       three input NMOS moves the duty from 50.26 to 48.32 % at ss_hot
     - minor
     - footer sized with the inputs and the duty re-centred with it
     - core_ring duty rows, duty rows with 20 samples

The enable filter alone (schematic, one bench a corner, EN through 100 ohm, ENR
loaded with 80 fF) gives T1, from EN falling to ENF falling, of 6.33 ns at tt,
11.07 ns at ss_cold, 8.32 ns at ss_hot, 3.71 ns at ff_hot and 4.05 ns at sf,
1.32 V, 85 C, bcs. ENR falls 11.92, 19.95, 15.23, 7.09 and 7.28 ns after EN.
Rising edges pass in 0.15 to 0.33 ns. ENR stays above 99.9 % of VDD at every one
of these corners for a single 2 ns low, for a 2 ns low 3 ns after EN rose from a
100 ns low, and for a 5 ns low, 2 ns high and 2 ns low in a row. The block draws
under 0.1 uA when idle.

Gated restorer, drawn and not landed
------------------------------------

The plan above was built and drawn: a footer under each side's inputs at
twice that side's input width, both on ENR; the restorer parked with outa high
and outb low while ENR is low; two clock-gate latches, CKDIV's taking ENF and
CLK's taking CKDIV's enable, both reset while ENR is low, so that CKDIV starts
on the parked restorer's second edge and CLK on its third; limiters of 3.5u
and loads of 1.5u for the hot skewed corners; and a second enable delay about
three times longer. Building it changed the plan twice. CKDIV's latch could not
be clocked by outb and compb, because outb rises for only about 60 ps a cycle
at ss_hot, d = 0.8 V, so each latch was clocked by its own mixer. That change
went to one reviewer who had no part in it, with the circuit and stiff-rail
decks of the ring and restorer (extracted ring, schematic restorer, ENF and
ENR driven through 100 ohm); the reviewer did not test the wake, the standby
current or the 2 ns glitch.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - A disable cuts the last CLK high phase when the period is longer than
       T2
     - ff_hot, d = 0.42 V, period 5.43 ns, T2 = 3.38 ns: ENF falls 54 ps
       after mixb rises, ENR falls inside the next high phase, and the reset
       and parking cut it to 0.91 ns against 2.71 ns
     - moderate
     - T2 about three times longer (rhigh 0.5u by 66u): 9.9 ns at ff_hot and
       9.3 ns at sf, 1.32 V, 85 C (filter alone, schematic); the same cases
       with T2 = 10.1 ns kept 2777 ps against 2710 ps at d = 0.42 V and
       5198 ps against 5130 ps at d = 0.38 V
     - the reviewer's disable runs, repeated
   * - CKDIV's latch can go metastable and pass a runt to CLK
     - tt, d = 0.62 V: ENF falling 23 ps before mixb rises left holdb near
       0.60 V for 0.6 ns behind a 0.15u/1u keeper, and CLK gave a 107 ps runt
       (a window of about 0.08 ps, some 5e-5 of disables)
     - minor
     - clocked full-size keepers behind three inverters that square the
       mixer; on the raw mixer the keeper fought the pass gate at mid-level
       at ss_cold, d = 0.8 V, and a stronger always-on keeper stopped the
       latch at every corner
     - core_ring at seven corners, function bench at ss_cold and tt
   * - The mixers do not always overlap high
     - d = 0.62 V: 3 ps of overlap at tt, 27 and 71 ps at ss_cold, and at
       fs_hot both mixers are low together for about 6 ps
     - minor
     - none: latch B's path from mixb falling to enb moving takes about
       180 ps at tt, which covers the few picoseconds of common low time
     - function_last_pulse
   * - A cut CKDIV pulse is harmless only if ENR follows
     - an EN-low pulse longer than T1 and shorter than T1 + T2 closes the
       gates while ENR stays high
     - minor
     - none: a cut CKDIV pulse can move the divided clock's phase by one
       CKDIV edge, which costs the self-test at most one count
     - not run

With the squaring inverters, the first of them of high threshold, the gated
restorer met function_first_edge, function_last_pulse and function_standby
at ss_cold and tt (function bench, extracted core: 0 early edges, shortest
high phase 97.4 and 102.5 % of the settled half period, 0.74 and 2.24 uA
450 ns after EN falls) and gave full swing on the core bench at all seven
corners. It was not landed, because the duty bench's 20 fixed-seed samples
at ss_cold, drawn anew by the redrawn restorer, read 44.51 to 55.88 % (a range
of 11.4 points, so no centring fits it inside 45 to 55 %; run on the variant
just before the first squaring inverter got its high threshold, which moved
the core's duty by about half a point), and the duty rows bind. Its sigma of about 2 points is the one that the duty servo is meant to
remove, so the gates, parking and footers land with the servo. The circuit
and its drawing are on the branch wip/gated-restorer, and what failed on the
way is in the design failure notes.

Repairs after the review of the drawn core
-------------------------------------------

The review of the landing with every row met asked for thirteen repairs. This
table gives each one's state and the run that shows it. Work-tree runs are
single benches through ``signoff sim`` at one corner, with the drawn core
extracted and the bias, drivers and enable filter as schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 12 40 24

   * - Repair
     - State
     - What was done
     - Covering run
   * - Restorer full swing at fs_hot, sf_hot and ff at 1.08 V, with those
       corners in the core configuration
     - part
     - fs_hot, sf_hot and ff_hot_low are corners of the core configuration,
       with core_ring rows at d = 0.8 V and at the control that gives
       1.0 GHz; the landed restorer misses four of them (open list); the
       gated restorer, with 3.5u limiters, swung at least 98.5 % there but is
       not landed
     - core_ring at seven corners (extracted): 88.02 % swing at ff_hot_low,
       64.00 % duty at sf_hot and 42.33 % at fs_hot at d = 0.8 V, 55.30 % at
       1.0 GHz at sf_hot
   * - Duty centred near 50 % with a smaller spread, held by two 3-sigma rows
     - moved to the duty servo
     - sizing has not held a 3-sigma band in a landed design (Faults found
       after landing), so the duty servo takes this repair and the two rows
       come with it (open list, duty_3sigma)
     - duty bench, 20 samples at ss_cold
   * - CLK's first rise from the ring, and no cut high phase at EN falling
     - built, not landed
     - the gated restorer above met both rows at ss_cold and tt; it waits
       for the duty servo (open list)
     - function bench figures first_edges and last_pulse_pct, printed
   * - Standby current with EN low
     - part
     - every TSPC stage is reset while ENR is low; an earlier cut of the
       gated restorer parked and drew 0.07 uA with EN held low at ff_hot
       (schematic), but it is not landed. The top pass gate settles on its
       pre-bias for about 400 ns after EN falls, so the row, when it lands,
       should read the current later than 100 ns
     - function bench figure standby_ua, printed (open list)
   * - A short EN-low glitch restarts the macro
     - fixed
     - the enable filter at the pin (above); a 2 ns EN-low pulse leaves every
       block after the pin untouched
     - function_en_glitch at every corner
   * - Duty low setting read while the clock still slows
     - fixed
     - duty settings start from preset rails and are refused unless their
       duty holds within 0.1 point between the last two windows
     - duty bench, ss_cold, two samples: at most 0.011 point of drift
   * - Settled supply, power and span_top runs still drift
     - fixed
     - preset rails for supply and power, 240 ns for the span's top, each
       with a 0.1 % guard between its last two windows
     - supply bench at every corner (largest drift 0.013 %), power at tt,
       span at ss_cold and ss_hot
   * - Swing rows count overshoot
     - fixed
     - swing per cycle, clipped to the rails, for function_swing,
       function_high_supply, core_ring_swing and core_divider_swing
     - function bench at ss_cold (100 % against 104.05 % before); core_ring
       at the four corners and core_divider at ff_hot, 100 %
   * - selftest_count passes a one-count over-count
     - fixed
     - COUNT is held to exactly the CLK8 rises in the synchronised window,
       in the selftest post and in the RTL testbench
     - selftest at tt: COUNT 101 against 101 rises; logic bench
   * - Stability bench's bottom break
     - fixed
     - both loops closed, read by double injection
     - stability rows at every corner (58.9 degrees for both loops at
       ff_hot)
   * - CI's longest run starts last; CI under 30 minutes
     - fixed, times in doc/runtimes.rst
     - the counter-in-the-loop run has its own configuration, started
       beside the other two
     - the clean-clone CI run
   * - CI's pip fails on a system Python
     - fixed
     - build/venv from any python3 of 3.11 or later; .ci/run installs
       python3-venv where venv cannot be made
     - the clean-clone CI run with Debian's python3 first on the PATH
   * - No reasons beside the ring's sizes
     - fixed
     - reasons for the widths, the length and the second inverter's tap
     - circuits/ring.spice; the edge balance from the ring on stiff rails
       at ss_cold

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 36 24

   * - Fault
     - Severity
     - Fix
     - Covering run
   * - Model and count table held only with VMID through 1 kohm
     - major
     - model carries the source's resistance and the macro's VMID load;
       counts stated for a 10 ohm test source
     - model bench, stiff-source rows
   * - Duty row met on one 20-sample draw; a further draw read 43.49 %
     - minor
     - open: wider latch devices met it (46.43 %) but broke a model row, so were not landed
     - make duty-band, 60 samples at ss_cold
   * - START's timing against REFCLK not stated; an edge at REFCLK's rise can start no window or an empty one
     - minor
     - pin table: START synchronous to REFCLK, changed away from its rising edge
     - documents only
