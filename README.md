# islcountclock

islcountclock is a counter-clock macro for the column single-slope (Wilkinson) ADCs of an image sensor, on IHP SG13G2 with sg13_lv devices. A seven-stage multipath ring runs between two driven rails whose difference d sets the counter clock from 0.5 to 1.0 GHz. A cross-coupled level restorer brings the ring to full rail as CLK, and a TSPC divide-by-eight feeds a test output for production binning and the self-test counter. The supply is 1.08 to 1.32 V and the temperature -20 to 85 C. The self-test counter (SystemVerilog, through the kit's stock OpenROAD flow) counts CLK/8 over a 1 us window against limits set on pins, and a real-number SystemVerilog model stands in for the macro in the sensor's digital simulation. doc/datasheet.rst is the macro's datasheet.

```
                 VCTRL = VMID + d/2          VMID
                       |                       |
 ENR --> bias -+--> top-rail driver ------> RTOP ---+
  ^            |                                    |   seven-stage    taps    level     CLK
  |            +--> bottom-rail driver ---> RBOT ---+-- multipath ring -----> restorer ---+----> CLK (50 fF)
 EN --> enable filter (ENF to the restorer,  n-well on VMID                    ^          |
        ENR to the rails and the dividers)  ----------------------------------+          |
                                                                                         v
                                        TEST --> test gate <-- CLK/8 <-- TSPC /2 /2 /2 <--+
                                                     |            |
                                                   TOUT         CLK8 --> self-test counter
```

## Results

The figures come from one whole run of `.ci/run` on a clean clone (repeated for this landing with the same figures to the last digit) (`signoff run` of signoff/islcountclock.toml, signoff/selftest.toml and signoff/core.toml) at the four corners, tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the ring, restorer and first divider stage extracted from the drawn core (capacitance only) and the bias, drivers, enable filter and test gate as schematics. The duty rows come from 20 fixed-seed mismatch samples at ss_cold in the same run; they pass on that draw, and the duty row fails on a further draw of our own (below). Supply, power and the duty settings start from preset rails and are refused unless their last two windows agree within 0.1 % (0.1 point of duty); the span's top is read from 240 ns under the same guard, and its steps from 40 ns, where the clock still runs a few percent high. Swings are read per cycle and clipped to the rails. The model rows compare the real-number model with these transistors, with VMID through the bench's 1 kohm and, in two rows of the project's own, from a 10 ohm source, with the model told the source's resistance; the logic and flow rows come from the counter's RTL and its routed layout.

| Row | Limit | Worst (corner) | Other corners | Status |
|---|---|---|---|---|
| span, top of the control range (settled) | at least 1.0 GHz | 1.414 GHz (ss_cold) | 2.247 tt, 1.805 ss_hot, 3.469 ff_hot | met |
| span, lowest full-swing step | at most 0.5 GHz | 0.484 GHz (ss_cold) | 0.465 tt, 0.348 ss_hot, 0.359 ff_hot | met |
| duty, clock starts after enable | 1 in every sample | 1 in each of the 20 samples | | met |
| duty, top of the control range (end of the start-up run) | at least 1.0 GHz | 1.345 GHz | 20 samples | met |
| duty, low setting (d = 0.62 V, settled) | at most 0.5 GHz | 0.331 GHz | 20 samples | met |
| duty, lowest (d = 0.745 V, about 1.0 GHz, and d = 0.62 V, settled) | at least 45 % | 45.69 % | mean 49.84 %, sigma 2.15 near 1.0 GHz; 50.48 %, 2.03 at 0.62 V | met |
| duty, highest | at most 55 % | 53.63 % | 20 samples | met |
| duty on a further draw of our own (make duty-band: whole macro, extracted core, 60 samples at ss_cold, seed 1, read at 1.0 and 0.5 GHz) | 45 to 55 % | 43.49 % and 55.04 % | mean 49.19 %, sigma 2.08 at 1.0 GHz; 48.96 %, 1.75 at 0.5 GHz | missed, open list |
| supply shift at 0.75 GHz, 1.08 to 1.32 V (settled) | at most 2 % | 1.142 % (ss_hot) | 0.348 tt, 0.658 ss_cold, 0.514 ff_hot | met |
| wake, 300 ns after enable | at most 1 % | 0.085 % (ss_hot) | 0.037 tt, 0.026 ss_cold, 0.003 ff_hot | met |
| top-rail driver phase margin (closed loop, double injection) | at least 55 deg | 58.9 deg (ff_hot) | 60.7 tt, 64.5 ss_cold, 64.1 ss_hot | met |
| bottom-rail driver phase margin (closed loop, double injection) | at least 55 deg | 58.9 deg (ff_hot) | 63.2 tt, 65.9 ss_cold, 66.0 ss_hot | met |
| bias current after start-up | at least 0.5 uA | 6.08 uA (ss_cold) | 11.16 tt, 11.00 ss_hot, 22.97 ff_hot | met |
| power at 1.0 GHz, test output off (settled) | at most 0.9 mW | 0.704 mW (tt) | tt only | met |
| divide ratio CLK over TOUT | 7.99 to 8.01 | 8 at every corner | | met |
| CLK swing at 50 fF, per cycle | at least 95 % of VDD | 98.4 % (ss_hot) | 100 tt, 100 ss_cold, 99.1 ff_hot | met |
| CLK swing at d = 0.62 V, VDD = 1.32 V, per cycle | at least 95 % | 100 % at every corner | | met |
| TOUT edges with TEST low | 0 | 0 at every corner | | met |
| CLK level with EN low | at most 10 % of VDD | 0.0004 % (ff_hot) | | met |
| CLK's longest period after a 2 ns EN-low pulse, against the settled period | at most 1.5 | 1.0006 (ff_hot) | 1.0000 tt, 1.0002 ss_cold, 1.0002 ss_hot | met |
| model against transistors | at most 3 % | 1.80 % (ff_hot) | 0.072 tt, 0.53 ss_cold, 1.16 ss_hot | met |
| self-test counts on the model against the transistors | at most 1 count | 0.57 (ss_cold) | 0.04 tt, 0.47 ss_hot, 0.32 ff_hot | met |
| model against transistors, VMID from 10 ohm | at most 3 % | 1.28 % (ff_hot) | 0.997 tt, 0.77 ss_cold, 0.96 ss_hot | met |
| self-test counts on the model against the transistors, VMID from 10 ohm | at most 1 count | 0.62 (ss_hot) | 0.38 tt, 0.55 ss_cold, 0.21 ff_hot | met |
| counter in the loop on the transistor clock (tt): COUNT less the CLK8 rises in its window | 0 | 0 | 101 counts | met |
| self-test testbench failures, unknown outputs after reset | 0 | 0 and 0 | RTL | met |
| counter routed: violations, setup and hold slack | 0, at least 0 ns | 0, 0.393 ns, 0.111 ns | slow and fast corners, 5 % derate | met |
| stretch: 1.2 GHz at the slow corners (settled) | at least 1.2 GHz | 1.414 GHz (ss_cold) | 1.805 ss_hot | printed only, met |
| stretch: supply shift | at most 1 % | 1.142 % (ss_hot) | | printed only, missed |

The enable run of the function bench (d = 0.62 V) also prints figures whose rows come with the restorer's clock gates and parking, which are not built yet. CLK rose once before the ring's first full-swing cycle at ss_hot (0 elsewhere), EN falling left a runt on CLK at tt and ff_hot (the shortest high phase was 99.7 to 99.8 % of the settled half period at ss_cold and ss_hot), and the macro drew 26.3 uA at ff_hot, 6.3 uA at ss_hot, 5.5 uA at tt and 0.79 uA at ss_cold 100 ns after EN fell, against the 5 uA aimed at. These stand on the open list with the restorer's hot skewed corners and the duty's three-sigma band, which reaches 43.4 to 56.6 % with the duty now read settled. The stretch supply shift is missed at ss_hot.

The drawn core has its own configuration (`signoff run signoff/core.toml`): DRC clean and LVS matched for all three cells, and its own rows on the extracted blocks alone at seven corners, the four above and fs, sf and ff at 85 C and 1.08 V. The ring and restorer on stiff bench rails at d = 0.8 V give 2.108 GHz at tt, 1.355 GHz at ss_cold, 1.638 GHz at ss_hot and 3.140 GHz at ff_hot, with duty cycles of 48.4 to 55.0 % (core_ring bench, extracted), against the 1.1 GHz sizing gate at ss_cold, and at the control that gives 1.0 GHz the duty reads 48.6 to 51.0 % at those four corners. At the three hot crossings the restorer misses four rows, which stand on the open list, so this configuration ends in SIGNOFF OPEN: CLK swings 88.0 % at ff and 91.9 % at sf at d = 0.8 V, the duty there reads 42.3 % at fs and 64.0 % at sf, and 55.3 % at sf at 1.0 GHz. The first divider stage divides a 3.2 GHz input by exactly 2 at ff_hot. The layout fault (a ring stage's second inverter gated from the wrong tap) is caught by LVS, the Miller fault by the stability row, the ring well fault by the model row, and the wrapping count by the logic bench.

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
| `make crossings-duty` | the duty bench's 20 samples at sf, 85 C, 1.08 V (doc/crossings.rst) |
| `make duty-band` | a further draw of 60 mismatch samples at ss_cold (seed 1), each read settled at 1.0 and 0.5 GHz, the ends of the span; rows duty_band_low and duty_band_high in benches/duty.toml (about 15 minutes on 6 cores; datasheet, Mismatch) |
| `make rails-dc`, `make rails-wake`, `make rails-mismatch` | the rail drivers alone: d against VCTRL at three supplies, d after enable and after a 20 ns pulse, 20 mismatch samples |
| `make duty-split` | duty spread from ring and restorer mismatch apart (about 30 minutes) |
| `make ring-alone`, `make divider-alone` | the ring and restorer on stiff rails, the divider chain with the test gate |
| `make wake-vmid` | the wake deck with 50 pF on VMID behind 1 kohm at the four corners, and 330 pF at ss_cold (datasheet, Supply and reference currents) |
| `make jitter` | the period-jitter estimate from .noise at tt (doc/datasheet.rst) |
| `make plots` | the datasheet's curves from the last whole sign-off run, and the picture of the drawn core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks; `macro.spice` is the shared fixture of the whole macro; `crossings.toml` for the crossings, `duty.toml` for the further duty draw |
| countclock/ | Python measurement of frequency, duty, swing and edges from ngspice raw files, the command benches that search the control, the model bench and the logic bench |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/, tb/ | the self-test counter and its Icarus testbenches |
| flow/ | the counter through the kit's stock OpenROAD flow (`python3 flow/run.py`), with its constraints and timing script |
| layout/ | the gdstk script of the drawn core and its PCell helper |
| signoff/ | the two sign-off configurations, the copy of the locked limits, and the open list |
| doc/ | datasheet, design review, design failures, crossings, run times and the picture of the core |
| tests/ | pytest cases; tests/cases holds the inputs written here, tests/faults the planted faults |
