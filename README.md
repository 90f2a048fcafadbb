# islcountclock

islcountclock is a counter-clock macro for the column single-slope (Wilkinson) ADCs of an image sensor, on IHP SG13G2 with sg13_lv devices. A seven-stage multipath ring runs between two driven rails whose difference d sets the counter clock from 0.5 to 1.0 GHz. A cross-coupled level restorer brings the ring to full rail as CLK, and a TSPC divide-by-eight feeds a test output for production binning and the self-test counter. The supply is 1.08 to 1.32 V and the temperature -20 to 85 C. The self-test counter (SystemVerilog, through the kit's stock OpenROAD flow) counts CLK/8 over a 1 us window against limits set on pins, and a real-number SystemVerilog model stands in for the macro in the sensor's digital simulation. doc/datasheet.rst is the macro's datasheet.

```
                 VCTRL = VMID + d/2          VMID
                       |                       |
 EN --> bias --+--> top-rail driver ------> RTOP ---+
               |                                    |   seven-stage    taps    level     CLK
               +--> bottom-rail driver ---> RBOT ---+-- multipath ring -----> restorer ---+----> CLK (50 fF)
                    holds (RTOP+RBOT)/2 at VMID          n-well on VMID                   |
                                                                                         v
                                        TEST --> test gate <-- CLK/8 <-- TSPC /2 /2 /2 <--+
                                                     |            |
                                                   TOUT         CLK8 --> self-test counter
```

## Results

The figures come from one whole `signoff run signoff/islcountclock.toml` at the four corners, tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the ring, restorer and first divider stage extracted from the drawn core (capacitance only) and the bias, drivers and test gate as schematics. The duty rows come from 20 fixed-seed mismatch samples at ss_cold in the same run. Frequencies marked settled are read 160 ns or more after an operating-point start. The others are read from 40 ns, where the clock still runs a few percent high.

| Row | Limit | Worst (corner) | Other corners | Status |
|---|---|---|---|---|
| span, top of the control range (settled) | at least 1.0 GHz | 1.481 GHz (ss_cold) | 2.344 tt, 3.607 ff_hot; ss_hot no value | open at ss_hot |
| span, lowest full-swing step | at most 0.5 GHz | 0.487 GHz (tt) | 0.274 ss_cold, 0.372 ff_hot; ss_hot no value | open at ss_hot |
| duty, clock starts after enable | 1 in every sample | 19 of 20 | sample 2 does not swing full rail at d = 0.8 V | open |
| duty, top of the control range (end of the start-up run) | at least 1.0 GHz | 1.423 GHz | 19 samples | open (sample 2) |
| duty, low setting (d = 0.62 V) | at most 0.5 GHz | 0.373 GHz | 19 samples | open (sample 2) |
| duty, lowest (top and bottom of the span) | at least 45 % | 44.31 % (d = 0.73 V, about 1.0 GHz) | low setting 46.41 % at worst | open |
| duty, highest | at most 55 % | 53.15 % | 19 samples | open (sample 2) |
| supply shift at 0.75 GHz, 1.08 to 1.32 V (settled) | at most 2 % | 1.104 % (ss_hot) | 0.284 tt, 0.571 ss_cold, 0.599 ff_hot | met |
| wake, 300 ns after enable | at most 1 % | 1.844 % (ss_hot) | 0.918 tt, 1.419 ss_cold, 0.742 ff_hot | open |
| top-rail driver phase margin | at least 55 deg | 59.99 deg (ff_hot) | 61.70 tt, 64.93 ss_cold, 64.67 ss_hot | met |
| bottom-rail driver phase margin | at least 55 deg | 59.81 deg (ff_hot) | 61.04 tt, 62.25 ss_cold, 63.17 ss_hot | met |
| bias current after start-up | at least 0.5 uA | 6.08 uA (ss_cold) | 11.16 tt, 11.00 ss_hot, 22.97 ff_hot | met |
| power at 1.0 GHz, test output off (settled) | at most 0.9 mW | 0.656 mW (tt) | tt only | met |
| divide ratio CLK over TOUT | 7.99 to 8.01 | 8 at tt, ss_cold, ff_hot | ss_hot no value | open at ss_hot |
| CLK swing at 50 fF | at least 95 % of VDD | 98.65 % (ff_hot) | 101.8 tt, 101.6 ss_cold; ss_hot no value | open at ss_hot |
| TOUT edges with TEST low | 0 | 0 at tt, ss_cold, ff_hot | ss_hot no value | open at ss_hot |
| CLK level with EN low | at most 10 % of VDD | 0.0004 % (ff_hot) | ss_hot no value | open at ss_hot |
| stretch: 1.2 GHz at the slow corners (settled) | at least 1.2 GHz | 1.481 GHz (ss_cold) | ss_hot no value | printed only |
| stretch: supply shift | at most 1 % | 1.104 % (ss_hot) | | printed only |
| model, logic and flow rows | | not built yet | | open |

The span and function rows were met on the schematic core in the previous landing and are now open at ss_hot. The drawn ring is faster than the schematic (its stages share drains), and at ss_hot the loops settle d about 15 mV above a 0.8 V control, mostly from the 7 uA that the drivers' reference divider draws through the bench's 1 kohm VMID source. The ring then runs near 1.85 GHz at the top of the control range, past the restorer's speed at a slow, hot 1.08 V supply, and CLK skips cycles. The span itself (0.5 to 1.0 GHz) lies well below that point at every corner. The same limit shows in one duty sample at ss_cold and at the ff, 85 C, 1.08 V crossing (doc/crossings.rst). Every open row stands in `signoff/pending` with its figure and reason, and doc/failures.rst records the attempts.

The drawn core signs off on its own configuration (`signoff run signoff/core.toml`): DRC clean and LVS matched for all three cells, and its own rows on the extracted blocks alone. The ring and restorer on stiff bench rails at d = 0.8 V give 2.191 GHz at tt, 1.407 GHz at ss_cold, 1.699 GHz at ss_hot and 3.266 GHz at ff_hot (core_ring bench, extracted), against the 1.1 GHz sizing gate at ss_cold. The first divider stage divides a 3.2 GHz input by exactly 2 at ff_hot. The layout fault (a ring stage's second inverter gated from the wrong tap) is caught by LVS.

## Use

Set up and run the main job, the whole circuit at the typical corner (prints the counter-clock frequency, duty and divide ratio at the top of the control range, then the supply power at 1.0 GHz):

```
make setup typical
```

Run the tests (pytest on the measurement package, then the drawn core's GDS, then the whole sign-off of both configurations):

```
make test
```

`make test` needs `signoff`, the project's sign-off command, on the PATH, with ngspice, KLayout, Magic and netgen and the IHP SG13G2 kit under `PDK_ROOT`. Its last line for each configuration is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the open list in `signoff/pending`. `signoff/islcountclock.toml` judges the specification's rows on the whole macro with the drawn core extracted; `signoff/core.toml` checks DRC and LVS of the drawn core and one row on each drawn block alone.

Benches kept outside CI, each in its own run folder under build/runs:

| Target | What it runs |
|---|---|
| `make layout` | the gdstk script that draws the ring, restorer and first divider stage into build/gds |
| `make crossings` | each block's shortest bench at the crossings of the ranges (doc/crossings.rst) |
| `make rails-dc`, `make rails-wake`, `make rails-mismatch` | the rail drivers alone: d against VCTRL at three supplies, d after enable and after a 20 ns pulse, 20 mismatch samples |
| `make duty-split` | duty spread from ring and restorer mismatch apart (about 30 minutes) |
| `make ring-alone`, `make divider-alone` | the ring and restorer on stiff rails, the divider chain with the test gate |
| `make jitter` | the period-jitter estimate from .noise at tt (doc/datasheet.rst) |
| `make plots` | the datasheet's curves from the last whole sign-off run, and the picture of the drawn core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks; `macro.spice` is the shared fixture of the whole macro; `crossings.toml` for the crossings |
| countclock/ | Python measurement of frequency, duty, swing and edges from ngspice raw files, the command benches that search the control, the model bench and the logic bench |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/, tb/ | the self-test counter and its Icarus testbenches |
| flow/ | the counter through the kit's stock OpenROAD flow (`python3 flow/run.py`), with its constraints and timing script |
| layout/ | the gdstk script of the drawn core and its PCell helper |
| signoff/ | the two sign-off configurations, the copy of the locked limits, and the open list |
| doc/ | datasheet, design review, design failures, crossings, run times and the picture of the core |
| tests/ | pytest cases; tests/cases holds the inputs written here, tests/faults the planted faults |
