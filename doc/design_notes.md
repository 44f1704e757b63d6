# Design notes

Each entry is a failure met while designing Priham, with its cause and the fix. Figures name the run that made them and whether they come from the schematic, the extracted layout or the model.

## Whole-circuit transients too slow for CI

The first whole-circuit run (supply bench, schematic, tt) took 62 s for 61 ns of transient with a 5 ps step, about 5 ms per time point. Half of that time is the trim DAC's 115 PSP devices (the same run without the DAC took 9.7 s for 20 ns, with it 20.7 s). A 1.1 us conversion run at that pace is 12 minutes, and the LO-drive bench at three levels would have been 36 minutes per corner.

Fix: the time step is capped at 20 ps where the measured figure allows it (2.4 times faster, same supply current to 0.01 %), and the LO-drive bench places its tone 20 MHz above 2LO so that one coherent IF period spans 50 ns instead of 1 us. The IF filter's loss at 20 MHz is the same at every LO level, so it drops out of the gain change; the bench's absolute gains are lower than the conversion bench's for that reason and are not used for any row.
