Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements
and the plan, and a second time later. Each finding below was a concrete
failing case worked through the plan. The last column names the bench or run
that now covers it. Findings from the second review were read against the plan
and the circuit. The self-test counter is not built yet, so its two findings
stand as rules for it and as rows on the open list.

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
