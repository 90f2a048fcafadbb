Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix. Entries marked open are also on the open list in signoff/pending.

Ring too slow with real junctions
  A bare ring of 1 um NMOS and 2 um PMOS units reached only 1.05 GHz at
  ss_cold, d = 0.8 V, once junction areas were given (0.95 GHz with the
  restorer), against the review's 1.35 GHz without them. The units were
  widened to 1.75 um and 2.6 um, which gives 1.18 GHz loaded on ideal rails
  (ring-alone bench, schematic, ss_cold).

Restorer duty from a single latch output
  Taking CLK from one side of the cross-coupled stage gave 62 to 66 % duty,
  because the latch's rising edge is late. Each side is now averaged with the
  inverted other side by a pair of interpolating inverters.

Staggered half-width inputs fall late
  With taps k-1 and k+1 at half width each, side B fell 45 ps (ss_cold) to
  178 ps (tt, d = 0.6 V) after side A. Each half is now 0.72 of side A's
  width.

Standard NAND in the clock path
  The kit's nand2_1 used to hold CLK low added 5.6 % to the duty and did not
  swing fully at ss_cold. A transistor-level NAND sized for equal edges
  replaced it.

Wide single-finger PMOS
  The kit's model gives an 80 um single-finger PMOS a threshold near 0.82 V,
  against 0.52 V in 5 um fingers. Every wide device is fingered at 5 um or
  less.

Pass devices at minimum length
  At 0.14 V across the pass device and about 0.55 V of gate drive (ss_cold),
  L = 0.3 um carries 2.4 (PMOS) to 3.4 (NMOS) times the current of minimum
  length at the same width. Both pass devices use L = 0.3 um.

Miller capacitor of 0.6 pF
  The top pass gate alone adds about 2 pF, so 0.6 pF left the top loop short
  of margin at ff_hot. The top driver now uses 2.5 pF and the bottom driver
  0.9 pF.

Slow loops, slow rails
  The first drivers crossed unity gain at 0.6 to 3 MHz, and after the ring
  started the rails were still moving 300 ns later. The input pairs now run in
  moderate inversion with twice the tail current, which gives 2 to 8 MHz with
  at least 63 degrees (stability bench, schematic, every corner). A slow tail
  remains: at ss_cold, d = 0.8 V the clock still falls by about 1 % per 100 ns
  at 200 ns (open, listed under the rows it touches).

Rail difference short under load
  With the ring drawing 200 to 600 uA at d = 0.8 V, d settles 20 to 35 mV
  short (stability bench, schematic). At 0.14 V across them the pass devices
  run in triode, where the loop gain falls to 6 to 14 dB at ss_cold and
  ss_hot. Widening the bottom pass device from 30 um to 45 um took the
  error at ss_cold from 50 mV to 35 mV. This stays open.

False state of the top driver
  With a faster input pair and the old mirror load, the operating point at
  ss_hot, d = 0.8 V had RTOP near 1.0 V and the pass device on: the input
  pair had left saturation and the loop gain had changed sign. A wider,
  shorter load keeps FOLD high enough for inputs up to 0.94 V at 1.08 V.

Divider compensation after the pair change
  The smaller bottom pair has only 0.39 pF of gate, so the compensated sense
  divider overshot by 18 % at high frequency, which gave a slow settling
  doublet. The capacitors on DIV and REF were retuned from an AC run of the
  divider alone (now within 2 % at 10 MHz, tt).

Leakage past the bleeders at ff_hot
  With the wider bottom pass device, d sat 27 mV above the control at d = 0,
  ff_hot, because the pass device leaked more than the 20 uA bleeder. The
  bleeders were raised to 40 uA, which leaves 11 to 19 mV at ff_hot (open).

Operating point of the whole macro
  At ss_cold, d = 0.75 and 0.8 V, the operating point failed with KLU and,
  without it, gmin and source stepping still failed with NaN in the divider.
  Dropping KLU and adding rshunt = 1e12 to every deck lets it converge.

Frequency read before the rails settle
  Runs that start from an operating point begin with the ring's current
  missing, so the rails dip when the ring starts. Reading the clock 10 to
  30 ns after the start gave a frequency several percent off. Benches now read
  from 40 ns on (see the slow tail above).

Rails inverted at enable
  With EN low both rails were discharged to VSS. After enable the bleeders
  pulled RTOP down and RBOT up faster than the top pass gate could slew from
  VDD, so d went to -1 V and the bottom loop drove RBOT to VDD to hold the
  common mode. At ss_cold the rails were still inverted 600 ns after enable,
  and in the whole macro the clock had not started 400 ns after enable
  (duty bench, schematic, ss_cold). Three changes: an NMOS holds RTOP on VMID
  while EN is low, so the rails start from d = 0; the top tail rose from
  10 uA to 40 uA, which raises the Miller slew to 16 V/us; and a 3.1 kohm
  nulling resistor in series with the top Miller capacitor keeps at least 69
  degrees. The rails now still dip to d = -0.36 V for about 100 ns (bleeders
  against a pass device that is not yet on), then come up (rails-alone run
  with a diode-connected sink for the ring, schematic).

Reference node kicked by the tail at enable
  When the bottom OTA's tail turns on, its node jumps by about 0.8 V and
  couples through the pair's gate capacitance into REF. REF sits behind
  68 kohm and 4 pF, so it decays over about 270 ns, and the bottom loop turns
  each millivolt on REF into 4 mV on RBOT. The REF network now copies the
  sense divider, which cut the kick from 0.15 V to 0.03 V, and d now settles
  within 1 % in 90 ns (ff_hot) to 350 ns (ss_cold) after enable. Settling to
  the 0.1 % that the wake row needs still takes 150 to 490 ns (open).

Restorer stuck at the high supply
  At ss_cold, d = 0.62 V and VDD = 1.32 V the ring ran but CLK stayed low:
  the cross-coupled PMOS loads get 1.32 V of drive while the ring taps reach
  only 0.87 V (duty bench, schematic, ss_cold, the supply sweep at the low
  setting). A PMOS in series with each cross-coupled load, gated
  by the input of its own side, limits the load while that side is pulled
  down, as in a current-limited level shifter. CLK now switches full swing at
  every supply from 1.08 to 1.32 V on the ring-alone bench at ss_cold, ss_hot,
  tt and ff_hot (schematic). The limiters cost 3 to 5 % of ring frequency
  through their tap load, and the duty at ff_hot, d = 0.8 V rose from 51 % to
  55 % (open).

Stability bench stalled on the ring's transient
  The stability bench now runs the ring and its restorer for 12 ns at each d
  to measure the current that its sink must draw. With trapezoidal
  integration on the stiff bench rails (10 ohm into 2 pF) the time step fell
  to 0.5 ps once the ring ran, and one 12 ns run took over five minutes. The
  bench switches to gear for that transient only, which takes about 5 s, and
  the whole bench about 40 s a corner.

Sink current measured at the wrong d
  The sink was first scaled from the ring's current at the commanded d, but
  the loop copies settle a few mV away from it, and the diode sink follows d
  steeply. The sink then drew 10 to 30 % more than the ring at ss_hot. The
  ring is now run at the d that the loop copies settle to, and the bench
  prints the error (7.4 % at ss_cold, schematic, first drivers).

Ring wiring on a track channel
  The first drawing of the ring put the seven node tracks in a channel
  between the PMOS and NMOS rows, in stage order at minimum space. Nearly
  opposite phases then sat side by side, each node carried 11.2 fF, and the
  ring ran 15 % slow. Phase-ordered tracks at a 0.8 um pitch and columns
  beside columns of their own net brought it to 9.8 fF a node and
  1.081 GHz at ss_cold, d = 0.8 V (extracted ring and restorer, core_ring
  bench), still short of the 1.1 GHz sizing gate.

Restorer stopped with long tracks
  With full-length tracks and the dummies in the middle of the row, the
  latch node outa carried 15.7 fF and compb 13.6 fF, and CLK never toggled at
  ss_cold (extracted). Trimmed tracks brought them to 9.3 and 6.2 fF and the
  clock back, but the duty then read 44.0 % at tt and 91.6 % at ss_hot with
  52.9 % swing (core_ring bench, extracted). The restorer is drawn again
  compactly (open until then).

Kit layout traps
  The buried n-layer that the kit adds under wide wells left 0.48 um slivers
  where an ntap's own buried layer stuck out, so the end taps now sit 1 um in
  from the well edge. Evenly spaced taps fell off the 5 nm grid and are now
  rounded to 10 nm. The 0.22 um NMOS PCell is dog-boned with its Metal1 20 nm
  inside the device, so a rail strap missed it and LVS saw an open; straps
  now cover the whole contact strip, and via landings on 0.3 um devices were
  enlarged to 0.30 by 0.32 um for M1.d.

Duty spread at the low setting (three resizes)
  The duty split deck (ring and restorer on stiff rails, ss_cold, 1.08 V,
  d = 0.66 V, 20 seeds, schematic) gives 46.83 to 51.09 % with mismatch in
  the restorer alone, 47.64 to 51.61 % in the ring alone and 45.11 to 51.29 %
  in both. The limiter PMOS suspected first move the duty by only 0.24 points
  per sigma. The largest single term is the interpolator NMOS xmixa2n (0.99
  points per sigma), because the fighting interpolator pairs settle at the
  NAND threshold. Three resizes of the interpolators were tried. A 0.26 um
  NMOS length gave 45.60 to 52.62 % but 52.1 % nominal at tt. Long NMOS and
  PMOS (0.22u/0.52u and 0.6u/0.195u) gave 45.09 to 51.07 % and again 52.1 % at
  tt, because long devices stop tracking the short ones across corners. A
  wider pair (0.6u/0.78u and 1.8u/0.26u) drew 314 uW against the 200 uW
  budget. The restorer was kept. The ring's own mismatch leaves little room
  inside 47 to 53 %, so a restorer that is less sensitive to the ring's
  timing is the next step (open).

Sensitivity runs that changed nothing
  Threshold shifts through alter on @p.xrest... paths did nothing, because the
  kit's OSDI devices sit under @n. whatever their type, and the runs returned
  the nominal duty. A sensitivity of exactly zero is now checked before it is
  believed.

Top loop margin at light load with the new load
  The second plan's top load (96u/2u) put about 3 pF on the mirror node, and
  at d = 0 the top tail ran in triode, so the mirror pole sat near the unity
  gain: 39.7 degrees at ff_hot, 43.8 at tt (stability bench, schematic). The
  plan blamed the pass device's output pole, and its two remedies (a
  doubled bleeder, a 16 kohm nulling resistor) gave only 45.7 and 44.3
  degrees. A 48u/1u load (same W/L, a quarter of the area) gives 58.9 degrees
  at ff_hot, at the cost of the top pair's offset.

Rails inverted by the bleeders at enable
  With the top pass gate pulled to VDD while disabled, it slewed for about
  60 ns after enable (23 uA into about 4.6 pF) while the bleeders pulled d to
  -318 mV at ss_cold (rails alone, schematic). The gate is now pre-biased
  while disabled from a replica of the pass device, and the bleeder gates
  follow NB and PB through an RC of 30 to 50 ns, so the bleeders start after
  the pass devices conduct. The rails now start the right way.

Pass device left on when EN falls
  With only the replica to lift it, the top pass gate fell further when EN
  dropped, because the rail short pulled RTOP down and the Miller capacitor
  dragged GATE with it. About 240 uA then flowed through the VMID hold into
  the VMID pin, which rose to 0.79 V and stayed above 0.55 V for 335 ns at
  ss_cold; a 20 ns EN pulse missed the wake row by about 7 % (rails alone,
  schematic). A 3 pF capacitor charged to VDD while enabled is now dumped
  onto the gate when EN falls, which turns the pass device off within 5 ns.

Divider tail after enable
  The bottom driver's compensated dividers balance their capacitors against
  the input pair's gate, which is MOS capacitance and moves with the corner,
  so no single MIM value balanced every corner (about 1 mV of d per 0.1 pF).
  With 136 kohm units the imbalance decayed over about 230 ns and wake missed
  1 % at three corners (rails alone). Units of a quarter of the resistance
  cut the tail to about 70 ns at the cost of 7 to 9 uA drawn from VMID.

Rails-alone wake read in the wrong unit
  rails_wake.sp first printed its error as a share of d, and -0.18 % of d read
  as a pass while it is 1.3 to 1.5 % in frequency at ss_cold. It now prints
  the error in frequency from the corner's slope of ln f against d.

Restorer duty off centre once drawn
  The compact drawing left the restorer's latch nets near 3 fF, but the duty
  fell to 45.5 % at ss_cold and rose to 54.6 % at ff_hot at d = 0.8 V
  (core_ring bench, extracted). At ss_cold it drops about 4 points per fF on
  outb, the side whose load is fed through the two half-width limiters. A
  first compact drawing with 3.7 fF on outb gave 40.7 %. Widening the side B
  limiters from 0.45u to 0.55u gives 50.0 % at d = 0.8 V and 48.8 % at
  d = 0.66 V at ss_cold. The duty then rises with frequency at the other
  corners (56.5 % at ss_hot and 57.6 % at ff_hot at d = 0.8 V, above the
  span) while staying at 50.7 to 53.3 % at d = 0.66 V. A lower NAND threshold
  (2.0u NMOS) lifted ss_cold further but took the ss_hot swing at
  d = 0.8 V to 92 %, and was not kept.

Slow settling of the loops under the ring's load (wake, fixed at the fourth attempt)
  With the ring running, its low resistance between the rails (about
  0.75 kohm above d = 0.5 V) and the other loop leave each pass stage with a
  gain near one, so a slow mode near 40 ns appears that neither loop-break
  shows (both cross cleanly at 7 to 9 MHz at ss_cold). After a 10 % step of
  the ring's current, d takes 84 ns at ss_cold to come within 0.1 % (rails
  alone, schematic). Separately, the bottom tail's turn-on kicks REF by about
  31 mV, which decays with the divider's 72 ns. Three attempts at the wake
  row are recorded:

  1. Pre-biased top pass gate, delayed bleeders and rppd dividers: the rails
     no longer invert, but the 230 ns divider tail left 1.27 % (ss_cold),
     2.7 % (tt) and 3.6 % (ff_hot) in frequency 300 ns after enable (rails
     alone, schematic, second review).
  2. Dump capacitor on the top gate and quarter-resistance dividers: whole
     macro with the drawn core extracted, ss_cold, 0.71 % from power-up and
     1.42 % after a 100 ns disable (wake bench); tt 0.97 and 0.45 %
     (schematic core).
  3. Faster loops (top pair 20u/5u with 1.27 pF and 5 kohm, 450u pass device,
     bottom Miller 0.45 pF, bottom tail 60 uA, in three combinations): the
     best gave 0.86 and 0.15 % at ss_cold but 52.5 degrees on the bottom loop
     at ff_hot; the others missed tt (1.05 to 1.18 %), lost the ss_hot supply
     shift (-8.7 mV) or left the settled run drifting. None was kept.

  A fourth change fixed it. The tail kick on REF and DIV decays with the
  dividers' time constant, 17.5 kohm times the node's whole capacitance, and
  the 80u/3u bottom pair (about 2 pF of gate) with 2 pF of MIM made that
  70 ns. A 40u/1.5u pair keeps the W/L, so gm and headroom stay, with a
  quarter of the gate, and the divider capacitors shrink to 0.25 pF across
  and 0.1 pF to VSS, so the time constant is about 18 ns. The wake error is
  then 0.093 % at ss_cold, 0.091 % at ss_hot, 0.037 % at tt and 0.016 % at
  ff_hot, the margins rise to 61.5 and 65.3 degrees at ff_hot and 66.6 and
  71.4 degrees at ss_cold, and the supply shift at ss_hot is 1.25 % (single
  runs of each bench, extracted core). The pair's own offset doubles, but sigma(d)
  moves only from 2.92 to 3.04 mV to 3.00 to 3.07 mV (rails_mismatch deck,
  20 samples, ss_cold, schematic), because the top mirror dominates it.

sigma(d) over its budget
  The drivers alone give sigma(d) of 2.92, 2.99 and 3.04 mV at d = 0.1, 0.4
  and 0.8 V (rails_mismatch, 20 samples, ss_cold, schematic) against the 2 mV
  budget of the plan. A MOS-only run gives the same, so the rppd dividers add
  nothing, and a wider top pair alone brings it to 2.4 mV: the 48u/1u top
  mirror, shrunk for the top loop's margin, is the largest term (open).

Wider limiters cost the swing at ss_hot
  With the side B limiters at 0.55u, the whole macro at ss_hot, d = 0.8 V
  (the ring near 2 GHz with the drawn core) no longer swung CLK full rail, so
  the span and function benches stopped there (whole run, extracted core).
  On stiff rails the swing had been 95.5 %, already close. The limiters went
  back to half width (99.1 % on stiff rails). The duty at ss_cold then sits
  low at high frequency, which the duty rows show (open).

Duty read above the span
  The drawn ring is faster than the schematic (shared drains halve the drain
  junctions), so d = 0.8 V gives about 1.5 GHz at ss_cold and d = 0.76 V still
  about 1.2 GHz. The restorer's duty spread grows with frequency: 45.1 to
  57.0 % at 1.2 GHz against 46.7 to 52.9 % at 0.35 GHz (20 samples,
  ss_cold, extracted core, restorer limiters at 0.55u). The duty bench now
  holds duty near 1.0 GHz (d = 0.73 V) and at 0.62 V, the top and bottom of
  the span, and prints the duty at d = 0.8 V as a figure.

Operating point with EN low at tt
  The wake bench's power-up run failed its operating point at tt: gmin and
  source stepping failed and the transient fallback stopped with a time step
  too small (whole run, extracted core). The disabled drivers leave nodes
  held only by leakage. With rshunt at 1e10 instead of 1e12 (0.1 nA a node
  at 1.2 V) the same point converges at once.

Clock read before the rails settle
  Runs that start from an operating point begin without the ring's current.
  The settled run of the wake bench shows the clock 9 % high at 40 ns at
  ss_cold and 5.5 % high at tt, and within 0.2 % only after about 200 ns,
  because of the slow loop mode noted above. The span top, and the supply
  and power searches, now take their figures from runs read from 160 ns on;
  the short runs only steer the searches. The duty bench reads the top from
  the last 40 ns of its 250 ns start-up run. Its top- and bottom-of-span
  frequencies still come from runs read from 40 ns, which read high: that is
  conservative for the bottom and is said in the results.

Clock lost at the top of the control range at ss_hot (fixed at the fourth attempt)
  With the drawn core extracted, the whole macro at ss_hot, d = 0.8 V runs
  the ring near 1.85 GHz: the drawn ring is faster than the schematic, and
  the loops settle d about 15 mV high there (stability bench, 0.8147 V at a
  0.8 V control), mostly from the 7 uA that the reference divider draws
  through the bench's 1 kohm VMID source. The restorer on a slow, hot 1.08 V
  supply follows about 1.8 GHz at most (core_ring, extracted: 1.70 GHz at
  d = 0.8 V swings full rail, 2.1 GHz at d = 0.85 V swings 65 %), so CLK
  skips cycles, and the span and function benches give no value at ss_hot.
  Three attempts are recorded, none kept:

  1. A stronger CLK pull-down (xdrvn 3.2u and 4.0u): full swing at 1.7 GHz
     but no change to the 1.8 to 2.1 GHz limit, and the ss_cold duty at
     d = 0.8 V fell to 43 and 41 % (core_ring, extracted).
  2. VMID fed through 100 ohm instead of 1 kohm, as a test of the bench's
     share: the span and function benches still stopped at ss_hot.
  3. The reference divider back on 1u/520u rppd units, a quarter of the
     VMID current: d settles at 0.8052 V at ss_hot, but span and function
     still stopped there, and the wake error at ss_hot rose to 62 % (the
     REF network no longer matched the sense divider).

  The fix came with a fourth change. Every restorer device ahead of the
  clock drivers was made 1.5 times wider (drawn by the same script, DRC and
  LVS clean, 229.9 um2). The latch and its followers then outrun their own
  wiring, and the larger taps slow the ring a little. On stiff rails at
  ss_hot (extracted ring and restorer) CLK swings 101.9 % at d = 0.815 V
  (1.75 GHz) and 98.6 % at d = 0.84 V (1.95 GHz), and the duty at ss_cold
  moved from 45.5 % to 48.4 % at d = 0.8 V. In the whole macro at ss_hot the
  span bench gives 1.817 GHz at the top (settled) and 0.351 GHz at the
  bottom, and the function bench a divide ratio of 8 with 100.4 % swing
  (single-corner runs, extracted core). The ff, 85 C, 1.08 V crossing, where
  the ring runs near 3.1 GHz, is still too fast for the restorer (80 % swing
  on stiff rails).

Asynchronous reset not seen in the reset test
  The self-test counter's reset test held RST_N low from time zero, so the
  CLK/8-domain flops never saw a falling edge, and with CLK/8 dead their
  outputs read x. RST_N now falls from an unknown level at 5 ns, as at
  power-up. A counter with no asynchronous reset in the CLK/8 domain also
  passed at first, because ``if (ack)`` reads an unknown acknowledge as false;
  the start flag is now assigned without the ``if``, so the reset test shows
  such a counter as 44 unknown outputs (logic bench, RTL).

Slow CLK/8 case missed its worst phase
  The 10 MHz case of the logic testbench drifted with the DONE latency and
  only met start acknowledges 180 to 200 ns after START, so a 12-cycle
  acknowledge bound passed. The testbench clock is now anchored to a REFCLK
  edge and swept over twenty phases 5 ns apart (160 to 260 ns), which fails
  that bound. The counter allows 24 REFCLK cycles for each acknowledge.

Routing tracks off the cell grid
  The platform's tracks on ihp-sg13g2 miss the standard cells' grid, and pin
  access alone took 88 s for 229 cells in each routing step. Tracks of
  0.48 um by 0.42 um on Metal1 to Metal5 (flow/tracks.tcl) and a layer
  adjustment of 0.3 bring the whole flow to about 2 minutes.

Empty reports of a clean route
  A clean route leaves 5_route_drc.rpt and the antenna log empty, so the
  flow script reads the counts from the router's own log (DRT-0199,
  ANT-0002) and requires the report's marker count to agree. OpenSTA 3.1
  crashed on ``sta::max_fanout_violation_count`` (exit 139), so the script
  uses ``report_check_types -violators``.

Reset port caught by the crossing bound
  A 2.5 ns bound between the two clocks also took the RST_N input path to
  the CLK/8 reset pins, whose 4 ns input delay alone exceeds it (-1.83 ns
  that repair could not mend). A port-specific bound of one REFCLK period
  now covers the reset release; the release is safe because the window is
  low then.

Divider capacitor balanced against the wrong gate load
  Scaling the bottom divider's MIM by a quarter with the pair assumed that
  the pair's gate loads DIV with about a third of its capacitance. It loads
  it with nearly all of it, so the divider sagged to 0.74 of its ratio at
  ff_hot and a closed-loop check put the bottom loop at 54.7 degrees. An AC
  ratio check of DIV at every corner set the capacitor to VSS at 0.1 pF
  (0.92 to 1.06 of the DC ratio up to 100 MHz, 58.9 degrees).

Stability bench drops the pair's gate from DIV (fixed)
  The stability bench broke each loop at its OTA input, which took the pair
  gate's load off DIV (bottom loop) and off RTOP (top loop). With the smaller
  bottom pair the gate is most of DIV's capacitance, and the bench read the
  bottom margin about 6.5 degrees high at ff_hot (65.3 degrees against 58.9
  from a closed-loop check) and the top about 2.6 degrees high. The bench now
  keeps both loops closed and reads each by Middlebrook's double injection at
  the OTA input: 58.9 degrees for both loops at ff_hot (stability bench,
  drivers schematic, core extracted). A rails-alone check that injects on the
  other side of the break, combined also by Tian's formula, agrees within
  0.03 degrees at ff_hot and ss_cold for d = 0 and 0.8 V. In the first cut of
  the new bench a node named VMID took over the vmid parameter in the ring's
  period measures, so they failed; the loop's nodes were renamed.

Model bench load table turned down past its runs
  The model bench draws the ring's and restorer's measured currents in its
  driver run through a table against d. Past the last block run the table
  followed its cubic, which turned down, and its end point at 2 V was
  negative. At ss_cold the drivers then found a second operating point at
  d = 1.018 V for a 0.8 V control, and the model row gave no value in a
  whole clean-clone run (so the ring well fault read as failing without the
  fault). The table now rises along its last measured step beyond the runs;
  the model row reads 0.53 % at ss_cold (whole run).

Model fit readings
  Four faults of the model bench's first cut, each found on one corner:

  - Trapezoidal steps of 20 ps read the ring 0.4 to 0.5 % slow at 2.2 to
    2.5 GHz, alike in block and macro runs. The model bench steps at a
    hundredth of a period. The span, supply, wake and function decks still
    use 20 ps; their rows hold with more margin than that.
  - A macro run started from the driver run's state still drifted 0.25 mV
    in d for 40 ns, because VDD was 0.27 mV off without the restorer's
    current. The driver run now draws the restorer's current and holds VDD.
  - The first two or three ring periods after the kick run fast, so
    d = 0.55 V read 0.07 % high; block runs now skip four periods.
  - The drivers hold d 20 to 50 mV above the control, so D_STOP, read at the
    control, came out above d at the 0.62 V test setting at ss_cold and the
    model's clock stopped there. The span steps are read at the d the drivers
    hold.

Duty low setting read while the clock still slowed
  The duty bench started both settings from an operating point, which holds
  the drivers without the ring's current, and read them from 40 ns. The loops
  take that current up with a constant of about 45 ns, so at d = 0.62 V the
  clock fell from 0.328 to 0.307 GHz over the run and its duty climbed 0.4
  points (ss_cold, worst sample). A step of d in the middle of a run was
  worse: 0.8 to 0.73 V still read 6 % high 100 ns later. The duty, supply and
  power benches now start each setting from preset rails: a short block run
  gives the ring's and restorer's currents at two d 16 mV apart, an operating
  point of the rails alone draws them, and the macro starts from that state.
  Each reading is refused unless its last two 20 ns windows agree within
  0.1 point of duty (duty) or 0.1 % of frequency (supply, power). The span's
  settled top runs to 240 ns under the same frequency guard.

Preset rails started fast
  The first preset started the clock up to 2 % fast. The block currents were
  integrated over the samples but divided by the span between edges, so they
  read up to 1.3 % low and the rails jumped about 2 mV at the start. They are
  now averaged over whole periods. A later cut, which looked the loaded d up
  in the model bench's current table, read 0.75 % fast at d = 0.73 V, because
  the loaded d fell below both block points, where the table runs straight to
  zero. The two block points now bracket the loaded d and are joined by an
  exponential.

Swing read from the highest and lowest sample
  The swing rows took the highest minus the lowest sample of the window, so
  overshoot past the rails counted as swing (104.6 % at ss_cold, core_ring).
  The swing is now read per cycle, as the lowest high level less the highest
  low level, each clipped to the rails; the function bench at ss_cold reads
  100 % where the old reading gave 104.05 %.

Self-test count held to a tolerance
  selftest_count held COUNT within one count of the CLK8 frequency times the
  window, 101.005 at tt, so a counter that read one too many passed. The
  selftest post now counts the CLK8 rises that the counter can see, those
  after the REFCLK edge that opens the window up to the one that closes it,
  from the raw file, and the row holds COUNT less that number at 0. The RTL
  testbench compares every case with the exact number of rises in the same
  way.

Divide ratio one count short
  The function bench counted CLK rises between the first and last TOUT rise
  and divided by the TOUT periods. TOUT rises a fixed delay after a CLK rise,
  and once the divider stages gained their reset device that delay sat near a
  whole CLK period at ss_cold, so one end of the count dropped a rise and the
  ratio read 7.833 (function bench, ss_cold, d = 0.8 V) while every TOUT
  period held eight CLK periods. Both ends of the count now move back by half
  a CLK period; the same run reads 8.

Model fitted with the bench's VMID drop
  The bottom driver's reference divider loads VMID with 61 to 75 kohm, so
  the bench's 1 kohm source left the pin about 7 mV low and d about 14 mV
  high. The model took that drop into DRIVER_OFFSET, and with VMID from
  a 10 ohm source it read 22.56 % fast at ss_cold, d = 0.62 V, and the
  self-test on it 11.4 counts high (model bench with the drawn core
  extracted, stiff comparison, before the fix). Making the divider draw less
  brings back the tail after enable (see Divider tail after enable), so the
  model now carries the source instead:
  the drivers' law is fitted against VMID at the pin, the load is a parameter
  (VMID_LOAD), and the user sets VMID_SOURCE_RESISTANCE. The same run then
  reads 0.77 % and 0.55 counts, and the worst corner 1.28 % (ff_hot).

Decoupling on VMID slows the wake
  The VMID current steps from about 13.6 uA to 7.3 uA as EN rises, so a
  capacitor on the pin settles with the source's resistance. With 330 pF
  behind 1 kohm the divided clock was 4.87 % off 300 ns after enable at
  ss_cold (wake_vmid deck, d = 0.7 V, extracted core). With 50 pF it was
  0.018 % there and at most 0.129 % at the other corners, so the datasheet
  limits the source's time constant to 50 ns.

CLK/8 window of the model bench under a slow macro
  The model bench's whole-macro runs last 24 periods of the clock that the
  block runs predict, and counted CLK rises between TOUT rises without the
  half-period shift of the function bench (see Divide ratio one count
  short). With the ring well fault, whose macro runs about a quarter slower
  than its blocks, the 10 ohm run at ff_hot, d = 0.62 V, held only two TOUT
  rises and counted 7 CLK rises over one TOUT period, so the bench stopped
  and the model row gave no value rather than a miss (clean-clone CI run).
  A run with fewer than three TOUT rises is now repeated once at the clock's
  own period, and the count moves back by half a CLK period. The same fault
  run now reads 73.59 % on the model row at ff_hot.

Duty row held on one draw
  The duty rows passed on the project's 20 samples at ss_cold (lowest
  45.69 %), but a further draw of 60 samples (make duty-band, seed 1, each
  read at 1.0 and 0.5 GHz, whole macro, extracted core) read 43.49 % in
  sample 10017 and 55.04 % in sample 10051 (sigma 2.08 points at 1.0 GHz,
  1.75 at 0.5 GHz). Cause: the mixers average each latch side's slow rising
  edge with the other side's fast falling edge and fight until both have
  come, and near the NAND threshold a small offset in the fight moves CLK's
  edge a long way. Mismatch kept on one group at a time (ring and restorer
  on stiff rails, ss_cold, 30 seeds) gave 1.78 points sigma from the mixers
  (1.62 from xmixa2n alone), 0.88 from the ring and 0.66 from the inputs.
  Tried: limiters of 2.7u (halves 1.35u), loads of 1.2u and inputs of 1.5u
  (halves 1.09u) bring the rising edges sooner and shorten the fight. The
  same draw then reads 46.43 to 53.29 % (sigma 1.29 and 1.22), and the
  core's swing and two of its duty rows at the hot crossings are met. Not
  landed (third attempt, branch wip/restorer-e4): in the whole clean-clone
  run the model's self-test counts with VMID from 10 ohm read 1.046 at tt
  against 1 count (0.38 before), because the model's fit did not follow the
  faster latch there, and the ring well fault's model run stopped at tt
  with two TOUT rises in its window, so the fault gave no value. The duty
  row stays open on this draw (open list, duty_band).

Mixer sizings that did not shorten the fight (first attempt)
  On the extracted core with widths set in its netlist (ring and restorer
  on stiff rails, ss_cold, 21 seeds): mixers twice as wide loaded the latch
  and read 44.2 % at 1.0 GHz with sigma 2.6; the fighting pair alone twice
  as wide, 45.2 % and 2.25; xmixa2n at 0.9u/0.26u moved the duty to 33 %;
  20 fF on mixa moved it to 53.5 % and stopped CLK at fs and sf, 85 C, at
  d = 0.8 V. Halved mixers were drawn wrongly by the layout script (a
  mixer's NMOS came out in series), so they were not simulated.

Tap dummies matched to the wider limiters (second attempt)
  PMOS dummies of 2.7u on every tap kept the seven loads equal but slowed
  the ring at a higher supply: the supply shift at ss_hot read 1.447 %
  (supply bench), against 1.142 % before, a listed miss made worse. In the
  third attempt the PMOS dummies stay at their old width, the NMOS dummies
  match the 1.5u inputs, and the supply shift reads 1.218 %.

Gated restorer (not landed)
  The notes from here to the end concern the restorer with clock gates,
  parking, footers and wider limiters, which was drawn and simulated whole
  but not landed, because its 20-sample duty draw fell outside the duty
  rows (last note). Its circuit and drawing are on the branch
  wip/gated-restorer.

Gate latch pass gate weaker than its keeper
  The first cut of the clock-gate latches had 0.3u pass gates against an
  always-on 0.3u/0.5u keeper. At tt, d = 0.8 V, outa's high phase lasts
  about 0.2 ns, and the latch node reached only 0.38 V in it, so CLK never
  started (ring and restorer on stiff rails, schematic). The pass gates are
  0.6u and the keepers 0.15u/1u.

Restorer stuck at fs, 85 C, 1.08 V
  With the gate latches added and the old 0.75u loads, outa reached 0.84 V
  and outb 0.62 V at d = 0.8 V (fs_hot, extracted ring, schematic
  restorer), so CLK's gate latch never opened and CLK stayed low. Side B
  can only rise between outa falling and P7 rising, about a seventh of a
  period. Loads of 1.5u and limiters of 3.5u (halves of 1.75u on side B)
  give 2.00 GHz at 46.5 % duty there, at the cost of about 7 % of ring
  speed at ss_cold.

Gate latch clocked by outb
  The first gate plan clocked CKDIV's latch by outb and compb. In the whole
  macro at ss_hot, d = 0.8 V (schematic), outb only rises for about 60 ps
  to 0.87 V a cycle and compb falls to 0.4 V, so the latch node never passed
  0.22 V and neither clock started. Each latch is now clocked by its own
  mixer and a local inverter, which swing full rail.

Restorer duty at fs, 85 C, at the top of the range (open)
  With slow PMOS and fast NMOS the latch's rising outputs lag, and CLK's
  high phase shortens as the period does. At d = 0.8 V (about 2.1 GHz) the
  duty read, with limiters and loads of 2.0u and 1.5u, 36.6 %; of 2.7u and
  1.5u, 42.6 %; of 3.5u and 1.5u, 46.5 % (ring extracted, restorer
  schematic, stiff rails). Wider mixer NMOS stopped the clock at fs_hot and
  sf_hot, and smaller clock NAND gates, smaller complement inverters or a
  wider CLK driver moved it by under a point. 4.5u limiters gave 48.8 %
  but slowed the ring at ss_cold to 1.14 GHz, so 3.5u was kept. Smaller
  complement inverters gained 2.7 points there on the schematic but little
  once drawn. Drawn and extracted it reads 42.19 % (core_ring, fs_hot),
  while the control that gives 1.0 GHz there reads 49.62 %. The lean is
  left to the duty servo, which acts on both sides' timing.

Standby read while the rails still shut down
  The first standby reading, 100 ns after EN falls, gave 5.45 uA at ss_hot
  and 10.3 uA at ff_hot (function bench, schematic), against 1.19 and
  3.13 uA with EN held low from the start. The restorer drew 0.07 uA of it.
  The rest is the top pass device, whose gate settles on its pre-bias with
  a time constant near 160 ns after the dump capacitor lifts it, and 250 ns
  after EN it still read 5.31 uA at ff_hot. The gated design's enable run
  kept EN low for 500 ns and read standby 450 ns after EN falls. That bench
  change waits with the gated restorer: with the landed restorer, whose
  inputs fight its latch while the rails are held, one clean-clone run of it
  read 34.3 uA at ff_hot 450 ns after EN fell, against 26.3 uA at 100 ns.

Second enable delay shorter than a slow clock period
  With T2 at 3.4 ns (ff_hot), a disable whose ENR fell inside a CLK high
  phase cut it to 0.91 ns against 2.71 ns (d = 0.42 V, 0.18 GHz, ring and
  restorer on stiff rails), because the rails stop and the restorer parks
  on ENR. The gated design lengthened T2 to about 10 ns at the fast corners.

Always-on keeper strong enough to regenerate
  A 0.15u/0.13u keeper, which would have closed the latch's metastable
  window, fought the pass gate and no clock started at any corner. The
  keepers are now clocked inverters that only act while the latch is shut.

Gate latch clocked by a near-triangle mixer
  A clocked full-size keeper, meant to let CKDIV's latch regenerate within a
  gate delay, stopped both latches from taking ENF in the whole macro at
  ss_cold, d = 0.8 V (function bench, extracted core): near 1.6 GHz the
  mixers are near triangles with a low phase of about a third of a period,
  the local inverter reached only 0.56 V, and the pass gate and the keeper
  conducted together at mid-level, so holdb stopped near 0.3 V and fell back
  every cycle. The weak always-on keepers did no better there from an
  operating point (no TOUT edge in 80 ns). Three squaring inverters of 0.3u
  and 0.45u worked on the schematic, but once drawn the last one reached
  only 0.47 V in the mixer's short low phase. Clocks taken from outa, which
  swings full with even phases, arrived half a period late once drawn,
  behind the wiring to both strips, and stopped the clock at every corner at
  d = 0.8 V. With the squaring inverters at 0.8u/1.2u and 1.0u/1.5u the
  whole macro at ss_cold started CLK 4.3 ns into the run from an operating
  point, but at ff_hot, where the mixers dip only to about 0.35 V of 1.32 V
  near 3.8 GHz, the latches still did not open. A first squaring inverter
  of high threshold (0.6u NMOS, 3.0u PMOS, like the CLK NAND) started the
  clock at both corners (whole macro, extracted restorer, 12 ns runs).

Gated restorer's duty draw
  The redrawn restorer draws its mismatch anew, and the duty bench's 20
  fixed-seed samples at ss_cold read 44.51 % (sample 2, low setting) to
  55.88 % (sample 17, near 1.0 GHz), a range of 11.4 points that no
  centring fits inside 45 to 55 % (whole macro, extracted core, the variant
  before the first squaring inverter got its high threshold). Earlier cuts
  read 45.38 to 54.06 % (mixer-clocked latches with weak keepers, which did
  not start the clock at ss_cold from an operating point) and 43.83 % and
  44.78 % at sample 2 in two more. With a sigma near 2 points a draw of 20
  samples passes or fails by luck, so the restorer stays as landed and the
  gates, parking and footers come with the duty servo.
