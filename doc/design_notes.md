# Design notes

Each entry is a failure met while designing Priham, with its cause and the fix. Figures name the run that made them and whether they come from the schematic, the extracted layout or the model.

## Whole-circuit transients too slow for CI

The first whole-circuit run (supply bench, schematic, tt) took 62 s for 61 ns of transient with a 5 ps step, about 5 ms per time point. Half of that time is the trim DAC's 115 PSP devices (the same run without the DAC took 9.7 s for 20 ns, with it 20.7 s). A 1.1 us conversion run at that pace is 12 minutes, and the LO-drive bench at three levels would have been 36 minutes per corner.

Fix: the time step is capped at 20 ps where the measured figure allows it (2.4 times faster, same supply current to 0.01 %), and the LO-drive bench places its tone 20 MHz above 2LO so that one coherent IF period spans 50 ns instead of 1 us. The IF filter's loss at 20 MHz is the same at every LO level, so it drops out of the gain change; the bench's absolute gains are lower than the conversion bench's for that reason and are not used for any row.

## LO node and RF side 17 mV apart with the LO on

The first whole-circuit conversion run (schematic, tt) gave 12.3 dB and printed `lo_rf_dc_mv = 17.1`. In the operating point both sides agreed within 0.2 mV, but with the LO running the LO node's mean rose by 10 mV and the RF side's fell by 7 mV. The RF bias came from a twin follower and a replica pole, whose rectification under drive differs from the real LO node's. A 17 mV DC offset in the drive cuts c2 from 0.20 to 0.17 and lets the LO fundamental through (c1 of 0.10).

Fix: RFB is now low-pass filtered from E1, the emitter of the follower that drives the LO node, through 1.51 kohm of rppd. Together with the 1.06 kohm of the centre taps that equals the DC path from E1 to the LO node (RCOMP, RS and RST), so both sides carry the same base current through the same resistance and take the same mean. The twin follower keeps an equal dummy load. The conversion bench then gave 13.47 dB with `lo_rf_dc_mv = -0.35` (schematic, tt).

## RF bases follow the LO through the pairs' emitters

With the LO running, the RF pins carried 22 mV of LO fundamental (a floating source, schematic, tt, `build/diag` run of the conversion fixture), against 91 mV at the LO node. The pair emitters swing with the LO and drive the RF bases through the RF devices' Cbe, and a floating source gives the bases nothing to hold them. The effective drive then has c0 of 0.52 instead of 0.38, which raised the noise figure (c0/c2 of 2.4) and made every offset depend on the source's common-mode impedance.

Fix: a 38 fF cmim from the antiphase LO (LOB, the replica pole's node, now a port of lo_limiter) to each RF pin cancels the current that Cbe injects. c0 fell to 0.38 and c2 rose to 0.21 in the same run. The replica pole's capacitor was made smaller by the 77 fF that LOB now drives.

## IF buffer sinks above 1.4 V

The vce bench (schematic, fast, 2.9 V, -20 C) gave 1.435 V on the buffer's npn sinks, whose collectors sat on the follower outputs. Fix: about 500 ohm of rsil in each sink's collector, 0.17 V at -20 C. The same run then gave 1.272 V, and the worst HBT at fast became a core device at 1.304 V (85 C, 2.9 V).

## Frozen-LO operating points that did not converge

With the LO node held through 1 mohm, 14 of the first 20 phases of the noise bench went through failed gmin and source stepping to NaN node voltages, and each phase took about 40 s. Fix: the LO node is held through 1 ohm, against about 2.6 kohm from the follower, so the held value is within 0.04 % and every phase converged in a few seconds at tt. The first CI run then lost phase 21 of 32 at the fast corner to the same failure, and the deck wrote phase 20's values for it, because a failed analysis leaves the old vectors in place (signoff voided the run on the ngspice error). The LO node is now held through 10 ohm (0.4 % from the measured waveform), with which all 32 phases converged at fast (12.19 dB, and 12.18 dB through 3 ohm), and each phase's noise starts at -1, which the folding refuses.

## Trim runs too long for CI, then short ones reading low

A trim step of 150 ns from the operating point took about 60 s, so 20 samples of 17 steps would have cost over five CPU-hours. The bench now runs the first step of a sample from the operating point (settled within 0.01 mV by 80 ns, from a 300 ns run of sample 1 at code 39) and starts every later step with OUTP and OUTN held by .ic at the last settled values, shifted by the expected DAC step or by the supply change. With a window of 30 to 50 ns those steps read 0.3 to 0.5 mV low against 200 ns runs of the same points (sample 1, code 39: -0.368 against -0.664 mV at 2.7 V and 27 C, -0.296 against -0.785 mV at 2.9 V and 85 C), because nodes other than the IF outputs still settle after the LO turns on. The window is now 49 to 66 ns (60 to 80 LO periods), and the same points read -0.598 and -0.648 mV, so a trim figure can still read up to about 0.15 mV low. A sample costs about 6 CPU-minutes. A larger time step does not help: 100 ns from the operating point took 35 s at 20, 30 and 40 ps alike.

## Block designs

These failures were met while the blocks were designed with bench stand-ins (block benches, schematic, tt unless named).

- LO swing too small: stage-2 loads of 255 ohm gave a = 1.19 and c2 = 0.16 (lo_shape). The loads are 400 ohm of rsil, so the swing is 0.4 V.
- c0 drifted 2.3 % over -20 to 85 C (lo_shape) because the shaping pole's attenuation grows with temperature while the CML swing over 2Vt stays flat. About 16 % of the shaping resistor is rhigh, whose temperature coefficient offsets it, and the drift is 0.9 %.
- A single 0.3 mA RF-side follower slewed, and unequal follower loads gave a 4.5 % duty-cycle error through Cbc (LO to RF DC error of -8.7 mV, then +20 mV). Twin followers with equal loads and a replica pole removed it.
- Limiter devices reached 1.46 V Vce at 2.9 V, where the PTAT rsil drops are small in the cold. Every limiter sink has a diode-connected npn in series, and the followers share a 120 ohm collector resistor (1.30 V worst).
- The helper loop of the bias block cannot be broken at a pin, and no ideal probe may sit inside the cell, so the stability bench injects current at the IREF pin and at the reference collector and combines the two by Middlebrook's method. A 0.15 pF compensation capacitor gave 35 degrees, and the 2.4 pF used gives 84 degrees or more.
- IBD is a sink, so it could not feed the DAC's NMOS master. A 1:1 sg13_hv PMOS turn-around inside trim_dac feeds it; its mismatch scales the full scale only.
- DAC units of 2u/8u (Vdsat about 0.25 V) with a 16 um bit-5 switch left the bit-5 node at 0.234 V at slow with VDIG at 1.08 V, and the mid-code step was 0.09 LSB off (dac_step). Units of 4u/4u and switches of 2^k um keep every bit node at 0.275 V or more and the error at 0.034 LSB.
- The buffer at 100u/1u lost 0.67 dB (buffer_gain). At 300u/0.5u, body on source in its isolated p-well, it loses 0.44 dB.
- In ngspice control lines `<` and `>` redirect instead of comparing, which once gave a wrong `dac_drain_min_v` and wrote a stray file. The benches use `lt` and `gt`.
- Two xschem labels on one point gave netlist exit code 10 with no message under `-q`. The Makefile now keeps xschem's log in build/spice/CELL.log.
