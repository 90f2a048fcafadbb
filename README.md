# islcountclock

islcountclock is a counter-clock macro for the column single-slope (Wilkinson) ADCs of an image sensor, on IHP SG13G2 with sg13_lv devices. A seven-stage multipath ring runs between two driven rails whose difference d sets the counter clock from 0.5 to 1.0 GHz. A cross-coupled level restorer brings the ring to full rail as CLK, and a TSPC divide-by-eight feeds a test output for production binning and the self-test counter. The supply is 1.08 to 1.32 V and the temperature -20 to 85 C.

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
                                                   TOUT         CLK8 --> self-test counter (planned)
```

## Results

All figures come from the transistor schematic (no layout is drawn yet), in one whole `signoff run` at the four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The duty rows come from the changed duty bench alone (`signoff sim ... duty --samples 20`), 20 fixed-seed mismatch samples at ss_cold.

| Row | Limit | Worst (corner) | Other corners | Status |
|---|---|---|---|---|
| span, top of the control range | at least 1.0 GHz | 1.174 GHz (ss_cold) | 1.768 tt, 1.684 ss_hot, 2.676 ff_hot | met |
| span, lowest full-swing step | at most 0.5 GHz | 0.402 GHz (ss_hot) | 0.307 tt, 0.331 ss_cold, 0.359 ff_hot | met |
| duty, clock starts after enable | 1 in every sample | 1 (ss_cold) | | met |
| duty, top of the control range | at least 1.0 GHz | 1.129 GHz (ss_cold) | | met |
| duty, low setting (d = 0.66 V) | at most 0.5 GHz | 0.393 GHz (ss_cold) | | met |
| duty, lowest | at least 45 % | 43.3 % (ss_cold, 1 of 20 samples) | | open |
| duty, highest | at most 55 % | 55.04 % (ss_cold, 1 of 20 samples) | | open |
| supply shift at 0.75 GHz, 1.08 to 1.32 V | at most 2 % | 10.7 % (ss_hot) | 3.3 tt, 4.1 ss_cold, 3.7 ff_hot | open |
| wake, 300 ns after enable | at most 1 % | 7.4 % (ss_cold) | 0.93 tt, 2.9 ss_hot, 0.43 ff_hot | open |
| top-rail driver phase margin | at least 55 deg | 69.0 deg (ff_hot) | 72.4 tt, 74.4 ss_cold, 74.0 ss_hot | met |
| bottom-rail driver phase margin | at least 55 deg | 61.9 deg (ff_hot) | 64.3 tt, 66.2 ss_cold, 65.7 ss_hot | met |
| bias current after start-up | at least 0.5 uA | 6.10 uA (ss_cold) | 11.2 tt, 11.0 ss_hot, 23.0 ff_hot | met |
| power at 1.0 GHz, test output off | at most 0.9 mW | 0.648 mW (tt) | tt only | met |
| divide ratio CLK over TOUT | 7.99 to 8.01 | 8 at every corner | | met |
| CLK swing at 50 fF | at least 95 % of VDD | 101.2 % (ss_hot) | | met |
| TOUT edges with TEST low | 0 | 0 at every corner | | met |
| CLK level with EN low | at most 10 % of VDD | 0.0004 % (ff_hot) | | met |
| model, logic and flow rows | | not built yet | | open |

The stretch rows are missed: 1.174 GHz against 1.2 GHz at ss_cold, and a supply shift above 1 % at every corner. Every open row stands in `signoff/pending` with its reason. The ring-alone sizing bench (`make ring-alone`, ring and restorer on ideal rails, schematic, ss_cold, d = 0.8 V) gives 1.132 GHz against the 1.1 GHz sizing gate.

## Use

Set up and run the main job, the whole circuit at the typical corner (prints the counter-clock frequency, duty and divide ratio at the top of the control range, then the supply power at 1.0 GHz):

```
make setup typical
```

Run the tests (pytest on the measurement package, then the whole sign-off):

```
make test
```

`make test` needs `signoff`, the project's sign-off command, on the PATH, with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the open list in `signoff/pending`. `make ring-alone` and `make divider-alone` run the block benches that are kept outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks; `macro.spice` is the shared fixture of the whole macro |
| countclock/ | Python measurement of frequency, duty, swing and edges from ngspice raw files, and the command benches that search the control |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open list |
| doc/ | datasheet, design review, design failures and run times |
| tests/ | pytest cases; tests/cases holds the inputs written here, tests/faults the planted faults |
