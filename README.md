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

RESULTS_HERE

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
