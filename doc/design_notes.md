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

Fix: a cmim of 4.4 x 4.4 um (about 30 fF) from the antiphase LO (LOB, the replica pole's node, now a port of lo_limiter) to each RF pin cancels the current that Cbe injects. c0 fell to 0.38 and c2 rose to 0.21 in the same run. The replica pole's capacitor was made smaller by what LOB now drives. An earlier version of this note gave 38 fF, but every committed top level used 4.4 x 4.4 um. The capacitors were resized for the drawn core (see below).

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

## Trim range too narrow for the spread

The first landing's 20 trim samples gave an untrimmed offset of mean -6.1 mV and sigma 15.8 mV (schematic, CI), while codes 0 to 63 reached about +-47 mV, which is 2.6 sigma on the negative side. Fix: each DAC unit is 7u/4u at 1.42 uA (the master is 9 unit widths at 12.8 uA), so one step is 2.6 mV and the full scale +-82.4 mV at tt, -68.4 mV at slow (dac_step, schematic). Each bit is now one kit MOS of 2^k unit widths and 2^k fingers in the schematic. With one finger the wide devices came out 0.38 LSB off at the middle code (narrow-width effect), and with 2^k fingers the error is 0.02 LSB.

The untrimmed offset over 200 fixed-seed samples (`make offset-spread`, extracted core, tt, middle code) has a mean of +0.06 mV and a sigma of 9.9 mV, from -25.7 to +27.8 mV. The trim range is therefore 8.3 sigma about zero on either side. The sigma breaks down as follows, worked from the kit's mismatch parameters.

| source | kit parameter | offset sigma at the IF output |
|---|---|---|
| pairs | 10 % area per npn13G2 instance; 2.81 mV of Vbe per unit at 62 uA (unit_vbe run), so 1.15 mV for dA - dB | 9.7 mV, at 8.4 V/V from a pair offset to the IF (rf_cm bench, tt) |
| buffer | 10 % area of each Nx=8 sink with 126 ohm of rsil degeneration, follower Vt 7 mV um | 1.9 mV |
| loads | rsil 1.2 % um and 0.01 um of width, 146 um x 1 um | 1.6 mV |
| bleed | sg13_hv_pmos Vt 4.5 mV um, 105 um x 1 um at 0.5 V overdrive | 1.2 mV |
| DAC | sg13_hv_nmos Vt 7 mV um, 63 units of 28 um2 at the middle code | 0.2 mV |
| bias, tails, limiter | common to both pairs | cancels to first order |

The sum in quadrature is 10.1 mV, against 9.9 mV measured over the 200 samples, whose own uncertainty is about 5 %. The pairs are 94 % of the variance. The offset sigma fell from 15.8 to 9.9 mV because the larger drive lowered c0 (see below).

## LO drive measured in the whole circuit, and three attempts at a larger one

The lo_shape block run drove a stand-in core and reported a = 2.23, while the whole circuit carried less. The run now drives the whole circuit through the bench fixture and measures the drive as the LO node less the RF bases' common mode. With the first landing's limiter it gives a = 1.86 at tt (96 mV of fundamental), c2 = 0.211 and c0 = 0.402 (schematic).

Three attempts aimed at nf_dsb_stretch followed. Every figure below comes from the schematic with the core not yet extracted. NF is the estimate from .noise, and the gain is from the frozen-LO transfer (referred to the source EMF) unless it says so.

| attempt | change | a at tt, slow, fast | NF at tt, slow, fast | gain at tt, slow, fast | largest Vce | trimmed offset |
|---|---|---|---|---|---|---|
| first landing | stage-2 loads 400 ohm, common drop 100 ohm | 1.86 at tt | 11.97, 12.39, 12.19 dB | 14.15, 13.81, 13.87 dB (conversion) | 1.315 V | 1.45 mV, 20 samples |
| 1 | loads 556 ohm, common drop 20 ohm | 2.57, not run, 3.09 | 11.25, 10.82, 12.20 dB | 13.93, 14.37, 12.98 dB (1 us conversion) | 1.319 V (slow, 2.9 V, 85 C) | 1.79 mV, 8 samples |
| 2 | loads 480 ohm, common drop 60 ohm | 2.23, 1.86, 2.68 | 11.38, 11.31, 12.04 dB | 14.11, 13.97, 13.76 dB | not run alone | not run alone |
| 3 | loads 400 ohm, shaping resistor 502 to 350 ohm | 2.21, 1.87, 2.60 | 11.72, 11.56, 12.47 dB | 13.71, 13.67, 13.27 dB | not run | not run |

Attempt 2 is kept. Its worst corner (12.04 dB at fast) is the best of the three, its drive stays nearest the specification's 1.5 to 2 times 2Vt peak (a peak of 2.42 at tt), and it keeps the gain. Attempt 3's faster pole made the drive squarer, so c2 fell. The fast corner moved by less than 0.45 dB over the four drives, and no attempt reached 11 dB there, so nf_dsb_stretch stays listed with its best figure. With the core extracted and the capacitors resized for it (see below), the kept design gives a largest Vce of 1.318 V and a trimmed offset of at most 1.93 mV over 20 samples (full spec run on the extracted core, README).

## Whole-circuit runs four times slower on the extracted core

The first runs on the extracted core took 6.0 min for the conversion bench at tt against 1.5 min on the schematic. Magic's extraction keeps the 72 DAC units, the 46 bleed fingers and 69 shorted dummies as separate devices. Fix: tcl/merge_extracted.tcl merges parallel MOS units of equal length into one device of summed width and fingers and drops devices whose terminals share one net, and priham.toml simulates that netlist (2.5 min, gain 13.8313 against 13.8314 dB). The pair units stay separate, since each keeps its own mismatch draw. KLU then took the run to 1.7 min with the same gain. The conversion bench also fits DC and the 1 MHz IF by least squares over 0.2 us after 0.1 us of settling. Against the coherent 1 us record of the same runs the fit is within 0.005 dB at tt, slow and fast (conversion_record, schematic).

## Drawn core slowed the LO and moved the RF common mode

On the first extraction the conversion gain at tt fell from 14.1 to 13.83 dB, and the own row rf_cm_offset_shift read 5.8 mV against 1.2 mV (rf_cm, extracted core, tt), while the schematic gave 0.20 mV. The array's base tracks add 177 fF to the LO node (39 fF to each RF track, 15 fF to each tail, 50 fF to VSS), which slowed the shaping pole, and the 39 fF from LO to each RF pin injects LO common mode that the 30 fF neutralising capacitors did not cover. Fix: the shaping capacitor went from 0.2 pF to 53 fF, the LO wire estimate from 45 to 15 fF (the spine is now in the extraction), the neutralising capacitors to 7.5 x 7.5 um (84 fF), and the replica capacitor on LOB to 0.28 pF. A sweep of 6.0, 6.7, 7.2, 7.5 and 7.8 um gave the smallest shift at 7.5 um: 0.22, 0.47 and 0.11 mV at tt, slow and fast. The gain at tt is then 14.42 dB (conversion, extracted core).

## Layout of the core

- Magic's `save path/name.mag` renamed the cell to the whole path, so signoff found no cell. The scripts set `cellname filepath` and then save.
- Vias painted at the 0.19 um cut size came out without cuts, because Magic's GDS output needs the via area to hold the cut and its border. Vias are painted 0.3 um or larger.
- `getcell` places a cell by its lower-left corner, which for the kit's npn13G2 is not where its GDS box starts, so devices landed 0.07 um off their routing. The pair array places by origin (`getcell CELL child 0 0 parent X Y`).
- A first pair array had 2.8 % more capacitance on one of each pair of nets, because the inner bus ran beside the VSS ring. Twisting each bus pair and each RFP and RFN track pair at the array's axis brought every pair within 0.5 % (RFP 32.62 and RFN 32.77 fF, OUTP 33.01 and OUTN 33.04 fF, TAILA 29.20 and TAILB 29.15 fF, block extraction).
- The first tails had the degeneration segments paired across the axis, whose joins differed by 65 um of Metal1, about 0.9 % tail mismatch. The redrawn rows keep each resistor's four segments together.
- A core script that sourced the four block scripts into one session wrote the generated rsil devices without EXTBlock, so LVS found no resistors. Each block now runs in its own Magic session and the core reads the four GDS files unchanged.
- A procedure of the core script named `port` hid Magic's own command, which then failed with an empty message. It is named `pin`.
- One clean-clone CI run failed the planted fault rf_antiphase because its build failed: signoff builds the fault copies at the same time, and the kit's PyCell library writes preprocessed modules to fixed names in the temp folder and deletes them, so one build deleted the other's file (FileNotFoundError for bondpad_code_pre.py in pairs.log). Two concurrent builds reproduced it. layout/pcells.py now gives each run a temp folder of its own, and the same two builds then passed.

The extracted core (signoff extract of core.toml) carries these capacitances, each to every other net: RFP 168.8 and RFN 169.2 fF, TAILA 161.4 and TAILB 162.3 fF, LO 176.9 fF, and OUTP 231.3 and OUTN 257.0 fF. The outputs differ by 26 fF because the DAC's OUTN tap runs on Metal3 along the lower output track while its OUTP tap crosses on Metal4. Inside the pair array the two outputs match within 0.1 %, and the 26 fF sits beside 1 pF of common-mode capacitor on each output and the IF filter capacitor across them.

## Bench slips on the way

- The first conversion_record run stopped on "no such function as sum": ngspice's control language has mean() but no sum(). The deck averages with mean().
- The first offset_spread run printed no figure, because `meas tran ... avg v(ifp,ifn)` failed and left offset_mv undefined in every sample. The deck now linearizes the window and takes the mean of v(ifp) - v(ifn).
- Three conversion_record runs started at once in the default run folder, and signoff refused the second and third. Every parallel run now gets its own --out folder.

## Verilog-A model and its parameters

model/priham.va holds the two tanh pairs of the core with their offsets, tails and slope factors, the two loads with their IF pole and resting current, the centre taps and the followers' gain. The LO drive enters as a Fourier series of nine harmonics of the LO node against the RF bases' common mode. tcl/model_bench.tcl takes every parameter from runs of the circuit itself at the corner (and sample) that signoff gives it:

| parameter | run that measures it |
|---|---|
| drive (x0, xc1 to xs9) | whole circuit, transient, least-squares fit over the last 8 LO periods |
| load value and IF pole (r_p + r_n, f_if) | whole circuit, AC current probes into OUTP and OUTN at the operating point, 1 kHz and 1 MHz |
| followers' gain (a_buf) | the same AC run, IF over core output at 1 MHz |
| offsets, tails and slope factors (d_a, d_b, it_a, it_b, n_a, n_b) | bias and core at DC, one RF base swept with the other pair held on its LO side; the balance is the peak of the output current's slope |
| load mismatch | the same DC run, each output's holding source stepped by 10 mV |

Slips on the way:
- `ac lin 2 1e3 1e6` gave one point, and `$&vector[0]` in an echo is not allowed. The bench runs one AC analysis per frequency and echoes scalars.
- The fixture's RF source carries `ac 1`, so the first AC load measurement also held the pairs' own conversion of a 1 V RF signal and read 1093 ohm a side at tt. With the source's AC magnitude set to zero it reads 1080 ohm, the same as an AC probe of the core alone (found while measuring the ports).
- The load read 1052 ohm from the DC sweep and 1080 ohm from the AC run of the same core. The IF sees the AC value, so the model takes its load from the AC run and only the mismatch from the DC sweep.
- The balance first came from a parabola through the slope's top points. Its Tcl test with offsets of +1.7 and -2.3 mV read 0.99 and -3.01 mV, because one term of the parabola's solution was wrong. With that fixed, the quartic term of sech^2 still biased the vertex by up to 20 uV when the top was not centred. The bench now fits 1 / sqrt(slope), which is cosh for a tanh pair, over a window kept symmetric about the top, and the test reads within 3 uV.
- A drive record of 20 to 30 ns still moved: its DC part fell from -3.4 to -1.6 mV with a time constant near 5.3 ns (tt, sample 1), while the settled value is -0.41 mV. A 1.3 mV error in x0 moved the model's IM2 by 1.7 %. The first CI run fitted 38.4 to 45 ns, and the iip2 bench with its fault rerun then took a quarter of CI's CPU time. The record now runs to 35 ns and the fit takes the last 8 periods from 28.4 ns, where the remaining error in x0 is about 0.5 mV, about 0.05 dB of IIP2.
- The first patch of the planted fault lo_units left the six removed units in place with every terminal on the LO net. At fast, the DC sweep of 6 of 20 samples then stopped with "timestep too small" at those devices. The patch now leaves the six units out of the schematic and puts unconnected dummies in their places in the layout, and LVS of that copy still matches (core.toml, SIGNOFF PASS).

### Model against transistors

The model's conversion gain is 0.49 to 0.59 dB above the transistors' at every corner (model bench, extracted core, sign-off run in the README). The frozen-LO noise analysis, which is also quasi-static, gives 0.47 dB more gain than the conversion transient at tt, so both seem to show the same high-frequency loss of the drawn core, which neither models.

The IIP2 row judges the model, as the specification defines it. A whole-circuit two-tone run was made beside it (benches/model/iip2_circuit.spice, `make model-check`, tt). It takes about 9 CPU-minutes a run, so it stays outside CI.

| run | model | transistors | dA - dB |
|---|---|---|---|
| tt, sample 1 | 42.25 dBm | 35.21 dBm | -2.59 mV |
| tt, sample 2 | 45.74 dBm | 39.57 dBm | -1.23 mV |
| tt, no mismatch | | 57.71 dBm | |

Without mismatch the core makes little IM2, so the IM2 of the samples follows the mismatch, but at 2.2 times what the model predicts from the offsets. A probe of sample 1 gave 74.6 uV of IM2 at the core's outputs against 71.2 uV at the IF, so the followers do not make it. These were ruled out by running the model or its equations on the same sample:

| change | model IM2 against the tanh model |
|---|---|
| the pairs' measured DC transfer curves in place of the tanh fits | 1.04 times |
| a capacitance of 161 or 322 fF from each tail node to ground (a variant of the model with exponential devices) | 1.00 and 1.02 times |
| a first-order low-pass at 5 to 40 GHz on the drive | 1.01 to 1.23 times |

The extra IM2 is therefore taken to come from the pairs' dynamics at 2.44 GHz, which the quasi-static model leaves out, and the cause has not been shown. The model's IIP2 is optimistic by about 6 to 7 dB at tt. This stays in signoff/pending as model_iip2_fidelity.

### Small K and the planted fault

The drive's shaping makes K = <sech^2 (1 - 3 tanh^2)> small: -0.0155 at tt, -0.0070 at slow and -0.0200 at fast, against about -0.03 to -0.04 for a sine. IIP2 goes as 1/|K|, so the model gives about +51 dBm for 1 mV of dA - dB at tt and fast and +55 dBm at slow. The planted fault lo_units (QA_lo with 18 of its 24 units) adds Vt ln(24/18), 7.4 mV at 27 C. In the sign-off's fault run the iip2 bench gave 29.05 to 48.93 dBm over 20 samples at tt, slow and fast, and only 2 runs fell below 30 dBm, both at fast. The fault is caught, but by about 1 dB on 2 of 60 runs, and this is listed in signoff/pending as fault_lo_units_margin. On transistors the same slip would be caught easily, since the model's IIP2 is 6 to 7 dB high.

## Integration benches: slips and one finding

The port, leakage and sweep benches (benches/ports, benches/leakage, benches/sweeps, outside CI) met these slips on the way:
- In ngspice, `vector(5)` holds 0 to 4, not zeros, so two RF injection runs had 3 V and 4 V tones and saturated the IF. The deck builds zeros with `0*vector(n)`.
- `linearize` with no arguments dropped a scalar made in the transient plot, so the centre-tap resistance read zero. The deck reads it after `linearize`.
- `ac lin 2 100k 1meg` gave one point, and vectors made after `op` landed in the op plot. Each frequency gets its own AC analysis, after `setplot const`.
- `let level = @$source[dc]` inside a `foreach` crashed ngspice (exit -11), because `$source[dc]` reads as an index into a variable. Each source is named on its own line.
- The leakage window first ran past its vector, because `linearize` used the 10 ps transient step instead of a period/200 step, and every frequency read the same. The transient step is now period/200 with a 10 ps maximum.
- signoff refused an `--out` folder that held other files, and the sweeps' run times on the shared machine were 20 to 40 % above CI's, so the LO sweeps were cut from 2 dB to 3 dB steps.

Finding: after a 100 ns supply ramp the IF needs 238 to 395 ns to settle within 0.5 mV of offset and 5 mV of common mode (powerup bench, fast to slow), against the 130 ns that VBN takes. The trim DAC's gate line charges last (90 % after 153 to 302 ns), and the DAC currents then pull the IF common mode down by about 46 mV with a time constant near 45 ns. No row bounds it; the datasheet asks for 0.5 us after power-up before the offset is read.
