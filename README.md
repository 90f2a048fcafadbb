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

The figures come from one whole `signoff run signoff/islcountclock.toml` on a clean clone at the four corners, tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the ring, restorer and first divider stage extracted from the drawn core (capacitance only) and the bias, drivers and test gate as schematics. The duty rows come from 20 fixed-seed mismatch samples at ss_cold in the same run. Frequencies marked settled are read 160 ns or more after an operating-point start, and the span steps from 40 ns, where the clock still runs a few percent high. The model rows compare the real-number model with these transistors; the logic and flow rows come from the counter's RTL and its routed layout.

| Row | Limit | Worst (corner) | Other corners | Status |
|---|---|---|---|---|
| span, top of the control range (settled) | at least 1.0 GHz | 1.417 GHz (ss_cold) | 2.248 tt, 1.809 ss_hot, 3.469 ff_hot | met |
| span, lowest full-swing step | at most 0.5 GHz | 0.484 GHz (ss_cold) | 0.465 tt, 0.348 ss_hot, 0.359 ff_hot | met |
| duty, clock starts after enable | 1 in every sample | 20 of 20 | | met |
| duty, top of the control range (end of the start-up run) | at least 1.0 GHz | 1.330 GHz | 20 samples | met |
| duty, low setting (d = 0.62 V) | at most 0.5 GHz | 0.358 GHz | 20 samples | met |
| duty, lowest (about 1.0 GHz and d = 0.62 V) | at least 45 % | 45.80 % | 20 samples | met |
| duty, highest | at most 55 % | 53.96 % | 20 samples | met |
| supply shift at 0.75 GHz, 1.08 to 1.32 V (settled) | at most 2 % | 1.247 % (ss_hot) | 0.361 tt, 0.803 ss_cold, 0.514 ff_hot | met |
| wake, 300 ns after enable | at most 1 % | 0.093 % (ss_cold) | 0.037 tt, 0.091 ss_hot, 0.016 ff_hot | met |
| top-rail driver phase margin | at least 55 deg | 61.5 deg (ff_hot) | 63.3 tt, 66.6 ss_cold, 66.2 ss_hot | met |
| bottom-rail driver phase margin | at least 55 deg | 65.3 deg (ff_hot) | 69.6 tt, 71.4 ss_cold, 71.9 ss_hot; the bench reads about 6 deg high, see below | met |
| bias current after start-up | at least 0.5 uA | 6.08 uA (ss_cold) | 11.16 tt, 11.00 ss_hot, 22.97 ff_hot | met |
| power at 1.0 GHz, test output off (settled) | at most 0.9 mW | 0.700 mW (tt) | tt only | met |
| divide ratio CLK over TOUT | 7.99 to 8.01 | 8 at every corner | | met |
| CLK swing at 50 fF | at least 95 % of VDD | 100.7 % (ss_hot) | 102.8 tt, 104.1 ss_cold, 100.9 ff_hot | met |
| CLK swing at d = 0.62 V, VDD = 1.32 V | at least 95 % | 102.2 % (ff_hot) | 102.6 tt, 103.1 ss_cold, 102.7 ss_hot | met |
| TOUT edges with TEST low | 0 | 0 at every corner | | met |
| CLK level with EN low | at most 10 % of VDD | 0.0004 % (ff_hot) | | met |
| model against transistors | at most 3 % | 1.80 % (ff_hot) | 0.073 tt, 0.53 ss_cold, 1.16 ss_hot | met |
| self-test counts on the model against the transistors | at most 1 count | 0.57 (ss_cold) | 0.04 tt, 0.47 ss_hot, 0.31 ff_hot | met |
| counter in the loop on the transistor clock (tt) | at most 1 count | 0.005 | 101 counts | met |
| self-test testbench failures, unknown outputs after reset | 0 | 0 and 0 | RTL | met |
| counter routed: violations, setup and hold slack | 0, at least 0 ns | 0, 0.393 ns, 0.111 ns | slow and fast corners, 5 % derate | met |
| stretch: 1.2 GHz at the slow corners (settled) | at least 1.2 GHz | 1.417 GHz (ss_cold) | 1.809 ss_hot | printed only, met |
| stretch: supply shift | at most 1 % | 1.247 % (ss_hot) | | printed only, missed |

Two repairs closed the rows that were still open after the core was drawn. The restorer's devices ahead of the clock drivers are 1.5 times wider, so CLK keeps full swing where the drawn ring runs near 1.8 GHz at ss_hot. The bottom driver's input pair has a quarter of its former area at the same W/L, with divider capacitors to match, so the enable kick on its dividers decays in about 18 ns instead of 70 and the clock is within 0.1 % by 300 ns. doc/failures.rst records both, with the attempts before them.

Three items stay on the open list in `signoff/pending`. At ff, 85 C and 1.08 V, a crossing of the ranges outside the locked corners, CLK swings only 89.6 % at d = 0.8 V (3.15 GHz), above the span (doc/crossings.rst). The stability bench breaks the bottom loop between DIV and the pair gate, which drops the gate's load from DIV, so the bottom margin reads about 6 degrees high at ff_hot; a closed-loop double-injection check (rails alone, schematic) gives 58.9 degrees. The stretch supply shift is missed at ss_hot.

The drawn core signs off on its own configuration (`signoff run signoff/core.toml`): DRC clean and LVS matched for all three cells, and its own rows on the extracted blocks alone. The ring and restorer on stiff bench rails at d = 0.8 V give 2.108 GHz at tt, 1.355 GHz at ss_cold, 1.638 GHz at ss_hot and 3.140 GHz at ff_hot, with duty cycles of 48.4 to 55.0 % (core_ring bench, extracted), against the 1.1 GHz sizing gate at ss_cold. The first divider stage divides a 3.2 GHz input by exactly 2 at ff_hot. The layout fault (a ring stage's second inverter gated from the wrong tap) is caught by LVS, the Miller fault by the stability row, the ring well fault by the model row, and the wrapping count by the logic bench.

## Use

`make setup` makes a virtual environment in build/venv from any python3 of 3.11 or later (Debian's needs its python3-venv package) and installs requirements.txt into it; every Python of the project, the benches that signoff starts included, then runs from there.

Set up and run the main job, the whole circuit at the typical corner (prints the counter-clock frequency, duty and divide ratio at the top of the control range, the enable figures, then the supply power at 1.0 GHz):

```
make setup typical
```

Run the tests (pytest on the measurement package, then the drawn core's GDS, then the whole sign-off of the three configurations, side by side):

```
make test
```

`make test` needs `signoff`, the project's sign-off command, on the PATH, with ngspice, KLayout, Magic and netgen and the IHP SG13G2 kit under `PDK_ROOT`. Its last line for each configuration is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the open list in `signoff/pending`. `signoff/islcountclock.toml` judges the specification's rows on the whole macro with the drawn core extracted; `signoff/selftest.toml` runs the self-test counter in the loop on the same macro at tt, in a configuration of its own because its 1 us window makes it the longest run and it must start first; `signoff/core.toml` checks DRC and LVS of the drawn core and its rows on each drawn block alone. Each configuration's log is kept in build/logs and printed in turn, so each ends on its own verdict.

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
