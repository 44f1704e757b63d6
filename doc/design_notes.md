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

A trim step of 150 ns from the operating point took about 60 s, so 20 samples of 17 steps would have cost over five CPU-hours. The bench now runs the first step of a sample from the operating point (settled within 0.01 mV by 80 ns, from a 300 ns run of sample 1 at code 39) and starts every later step with OUTP and OUTN held by .ic at the last settled values, shifted by the expected DAC step or by the supply change. With a window of 30 to 50 ns those steps read 0.3 to 0.5 mV low against 200 ns runs of the same points (sample 1, code 39: -0.368 against -0.664 mV at 2.7 V and 27 C, -0.296 against -0.785 mV at 2.9 V and 85 C), because nodes other than the IF outputs still settle after the LO turns on. The window is now 49 to 66 ns (60 to 80 LO periods), and the same points read -0.598 and -0.648 mV, so a trim figure can still read up to about 0.15 mV low (a later check against settled runs found up to 0.54 mV, see Trim points restarted from a settled state). A sample costs about 6 CPU-minutes. A larger time step does not help: 100 ns from the operating point took 35 s at 20, 30 and 40 ps alike.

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

The first landing's 20 trim samples gave an untrimmed offset of mean -6.1 mV and sigma 15.8 mV (schematic, CI), while codes 0 to 63 reached about +-47 mV, which is 2.6 sigma on the negative side. Fix: each DAC unit is 7u/4u at 1.42 uA (the master is 9 unit widths at 12.8 uA), so one step came to 2.6 mV and the full scale to +-82.4 mV at tt and -68.4 mV at slow on the schematic of that step (dac_step, schematic). On the extracted core of the final circuit the step is 2.78 mV and the full scale +-87.6 mV at tt (dac_step, extracted core). Each bit is now one kit MOS of 2^k unit widths and 2^k fingers in the schematic. With one finger the wide devices came out 0.38 LSB off at the middle code (narrow-width effect), and with 2^k fingers the error is 0.02 LSB.

The untrimmed offset over 200 fixed-seed samples (`make offset-spread`, extracted core, tt, middle code) has a mean of +0.06 mV and a sigma of 9.9 mV, from -25.7 to +27.8 mV. The trim range of +-87.6 mV (dac_step, extracted core) is therefore 8.9 sigma about zero on either side. The sigma breaks down as follows, worked from the kit's mismatch parameters.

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

Attempt 2 is kept. Its worst corner (12.04 dB at fast) is the best of the three, its drive stays nearest the specification's 1.5 to 2 times 2Vt peak (a peak of 2.42 at tt, schematic), and it keeps the gain. Attempt 3's faster pole made the drive squarer, so c2 fell. The fast corner moved by less than 0.45 dB over the four drives, and no attempt reached 11 dB there, so nf_dsb_stretch stays listed with its best figure. With the core extracted and the capacitors resized for it (see below), the kept design gives a drive of a = 2.33 at tt with a peak of 2.54 (lo_shape, extracted core), a largest Vce of 1.318 V and a trimmed offset of at most 1.93 mV over 20 samples (full spec run on the extracted core, README).

## Whole-circuit runs four times slower on the extracted core

The first runs on the extracted core took 6.0 min for the conversion bench at tt against 1.5 min on the schematic. Magic's extraction keeps the 72 DAC units, the 46 bleed fingers and 69 shorted dummies as separate devices. Fix: layout/merge_extracted.tcl merges parallel MOS units of equal length into one device of summed width and fingers and drops devices whose terminals share one net, and priham.toml simulates that netlist (2.5 min, gain 13.8313 against 13.8314 dB). The pair units stay separate, since each keeps its own mismatch draw. KLU then took the run to 1.7 min with the same gain. The conversion bench also fits DC and the 1 MHz IF by least squares over 0.2 us after 0.1 us of settling. Against the coherent 1 us record of the same runs the fit is within 0.005 dB at tt, slow and fast (conversion_record, schematic).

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

model/priham.va holds the two tanh pairs of the core with their offsets, tails and slope factors, the two loads with their IF pole and resting current, the centre taps and the followers' gain. The LO drive enters as a Fourier series of nine harmonics of the LO node against the RF bases' common mode. benches/scripts/model_bench.tcl takes every parameter from runs of the circuit itself at the corner (and sample) that signoff gives it:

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

The extra IM2 was then taken to come from the pairs' dynamics at 2.44 GHz. Later group runs that keep each sample's draws located most of it in the tails' DC current mismatch instead (see IIP2 on transistors and what makes it, below), and the difference is now the own row model_iip2_error in signoff/pending.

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

## Centre-tapped RF source held by a stiff AC ground

The rf_cm bench held the centre tap of its RF source with 10 pF from each source terminal to ground, which is 13 ohm at 1.22 GHz, so its centre-tapped case was not the 50 ohm to AC ground that the row describes. A larger capacitor alone does not settle in the bench's window. The LO raises the DC level of the RF bases by 13.0 mV at tt (9.0 mV at slow, 18.6 mV at fast) above the operating point, and a capacitor charged at the operating point follows that through the 2 kohm centre taps with a time constant of about 200 ns for 100 pF and 2 us for 1 nF. Unprecharged, 100 pF read a shift of 0.163, 0.178 and 0.190 mV over 100 to 150, 150 to 200 and 200 to 250 ns, and 1 nF held the tap at its operating-point level and read 0.122 mV (tt, extracted core, build/repairs/cm/run_cm_a_tt and run_cm_b_tt).

Fix: each source terminal now sees 1 nF (0.13 ohm at the LO, 0.07 ohm at 2LO) to a tap node driven by an ideal source. That source steps by the rise of the RF common mode measured in the floating run, within the first nanosecond, so the capacitors start at the level that they would settle at. The tap then stays within 0.1 mV of the floating run's level, and the shift is the same in all three windows to 0.0003 mV (build/repairs/cm/run_settle_tt, _slow and _fast, 250 ns runs of the same deck). 100 pF precharged the same way gives 0.244 mV at tt against 0.247 mV for 1 nF (build/repairs/cm/run_pre_100p_tt and run_pre_1n_tt).

| corner | shift, 10 pF ground | shift, 1 nF precharged | run folder |
|---|---|---|---|
| tt | 0.22 mV | 0.247 mV | build/repairs/rf_cm_tt |
| slow | 0.47 mV | 0.495 mV | build/repairs/rf_cm_slow |
| fast | 0.11 mV | 0.090 mV | build/repairs/rf_cm_fast |

Every figure is from the extracted core. The 10 pF figures are those of the CI run in the README, and the specification's limit of 1.2 mV is met at every corner.

## Warnings while the operating point is found

The if_port bench printed the resistor model's "voltage is greater than specified by vmax" 300 times per operating point at tt (900 over its three analyses), 84 times at fast and never at slow. Each of the 75 rsil and rppd instances warned twice on both terminals, which the model does only when a terminal's voltage to the resistor's body passes the r3_cmc default vmax of 9.9e9 V (the kit sets none). Every operating point of the whole circuit begins with a direct Newton attempt from zero that fails (the HBTs' self-heating prints the one NaN message) and then steps gmin. At zero bias every MOS of the trim DAC is cut off, so the bit drains and the DAC's gate line have no conductance. With KLU the first gmin step reports this as "singular matrix: check node xdut.xcore.xdac_ds4" (conversion and rf_cm benches, for example), and the default Sparse solver instead solves through the small pivot and lands on the far-off iterate that triggers the warnings.

These variants of the operating point at tt support the cause (build/repairs/op):
- trim code 63, all bits on, gave no warning, while codes 0 and 32 gave 300
- `.options rshunt=1e12` removed the warnings, and under KLU the singular-matrix note too (at code 0 the note then named the limiter node xlo.e2)
- `.options noopiter` removed the warnings but not the KLU note

The final operating point was the same in every variant to six digits (IF offset -1.38827 mV at tt), and the DAC's nodes there are well defined (ds4 at 0.467 V, its OUTN switch on). The messages are harmless, and the circuit is not at fault.

Fix: the if_port bench sets `.options rshunt=1e12`, 1 Tohm from every node to ground. Its figures are unchanged to five digits at tt, slow and fast, and it prints no warning (build/repairs/if_port_tt, _slow and _fast, against build/repairs/if_port_tt_before). The other benches still print the note under KLU or the warnings under the default solver during their operating point, and they were left as they are because the note is harmless there for the same reason.

## IIP2 on transistors and what makes it

The iip2 row judges the model, and the model did not follow the transistors' two-tone IIP2 from sample to sample (tt, extracted core: transistors 35.2, 39.6, 54.8, 63.5, 44.0, 40.5, 45.6 and 42.1 dBm on samples 1 to 8, model 42.2, 45.7, 48.0, 48.0, 44.8, 58.0, 41.1 and 54.8 dBm). The runs below look for the IM2 that the model leaves out. Every two-tone figure comes from benches/model/iip2_circuit.spice (tones of 20 mV EMF at 2LO + 5 and 6 MHz, one coherent microsecond after 0.1 us) on the whole circuit with the core extracted and the other blocks as schematics, at tt.

### A shorter record does not agree

A 200 ns record would cut a run from about 5 to 1.3 CPU-minutes. It was checked against the coherent microsecond on samples 1 to 3 (`signoff sim benches/model/model_check.toml iip2_circuit iip2_circuit_short --samples 3`, build/check_short, and copies of the short deck with the settling or the tones changed, build/explore):

| record | sample 1 | sample 2 | sample 3 |
|---|---|---|---|
| one coherent microsecond, tones at 2LO + 5 and 6 MHz | 35.21 dBm | 39.57 dBm | 54.77 dBm |
| 200 ns after 100 ns, tones at 2LO + 15 and 20 MHz (iip2_circuit_short) | 33.11 dBm | 40.33 dBm | 47.11 dBm |
| the same after 300 ns | 34.43 dBm | 39.56 dBm | 49.93 dBm |
| one coherent microsecond, tones at 2LO + 15 and 16 MHz | 34.83 dBm | 39.39 dBm | 52.12 dBm |

The short record misses the 0.5 dB aim on samples 1 and 3, partly because the circuit still settles after 100 ns and partly because the IM2 itself moves with the tones' offset from 2LO (last row). Every transistor figure therefore uses the coherent microsecond.

### Switching a group's mismatch off moves the other draws

The kit's `mm_ok=0` does not keep the other instances' draws. In a deck of three npn13G2 with seed 4, the area factors were 0.9987, 0.9523 and 1.0415, and with `mm_ok=0` on the second instance the first took 0.9523. Group runs made that way compare different samples. benches/scripts/iip2_groups.tcl therefore reads every HBT's area factor from the full sample, then reruns the two-tone deck with the kit's nominal libraries and sets the area factors of one group back by `alter`. Altering the area reproduces a mismatched instance's current to 1e-6 in a small deck. MOS, resistor and capacitor draws are off in every group run except "full".

### Mismatch by device group

Samples 4 and 6 are those where the model and the transistors differ most. The runs used signoff's header of each sample (build/mechanism, made by benches/scripts/iip2_groups.tcl; `make iip2-mechanism` runs the same groups on samples 1 to 6).

| HBT draws kept | sample 4 | sample 6 |
|---|---|---|
| every device, MOS and passives too (full sample) | 63.5 dBm | 40.45 dBm |
| every HBT, nothing else | 57.82 dBm | 40.76 dBm |
| the 96 pair units | 44.44 dBm | 42.34 dBm |
| the 6 tail transistors | 41.45 dBm | 38.79 dBm |
| limiter | 57.68 dBm | 58.03 dBm |
| bias | 57.77 dBm | 57.90 dBm |
| IF buffer sinks | 53.32 dBm | 62.97 dBm |
| none | 57.71 dBm | 57.71 dBm |
| model, full sample (iip2 bench, core-only DC deck, so another part's draws) | 48.0 dBm | 58.0 dBm |

The tails alone make the most IM2 in both samples, and the pair units the next most. In sample 4 the two nearly cancel, and the MOS and passive draws move the result by a further 6 dB. The tails' own IM2 comes with no change of the IF offset (-1.70 mV against -1.44 mV without mismatch, sample 6), so it is not the offset term that the model carries.

### The tails' IM2 comes from their current

Sample 6 draws 1.329 for one tail transistor of pair A (X419). On the nominal circuit that one area factor alone gives 42.95 dBm (29.5 uV of IM2). Scaling only its saturation currents (is, ibei, iben, ibci and ibcn by 1.329 with `altermod`), with its capacitances and resistances nominal, gives 43.95 dBm (26.3 uV). About 90 % of the IM2 therefore comes from the DC current that the area sets in the tail, and little from what scales with it.

### Static or dynamic

The same groups were run quasi-statically: the LO node was held at 32 phases of its measured waveform (as the noise bench does), and at each phase the RF EMF was stepped by -3, 0 and +3 mV, giving the IF's first and second derivatives against the pin voltage. Their mean and second harmonic give an IIP2 (sample 6, group draws set after the reset; an exploration deck built on the noise bench's hold, build/explore/frozen_im2.spice, not kept in the project).

| HBT draws kept | frozen LO | two tones |
|---|---|---|
| none | 81.9 dBm | 57.7 dBm |
| tails | 32.9 dBm | 38.8 dBm |
| pair units | 46.1 dBm | 42.3 dBm |

Without mismatch the circuit's IM2 is dynamic, and with the tails' or the pairs' draws the frozen analysis finds IM2 of the same size as the two tones. The frozen runs are a weak guide here, though. With the tails' draws the IF output at DC swings from -80 to +73 mV with the LO phase (-1.4 mV at every phase without mismatch), because unequal tail currents leave (it_a - it_b) tanh(x) / 2 of LO current on each output, which at DC no output capacitance shunts. The frozen first derivative is also far from half-wave symmetric (3.4 V/V at one crest of the LO and 0.6 V/V at the other, which a tanh pair gives for peaks near +92 and -140 mV), because a held LO node does not move the RF bases' common mode as the running LO does through Cbe and the neutralising capacitors. Neither holds in the running circuit.

### What is known and what is not

The runs locate the missing IM2 in the DC current mismatch of the tails (the saturation-current run), with a second share from the pair units beyond the offsets that the model takes. The model's pairs do carry it_a and it_b, but a tanh pair turns a current mismatch into IM2 only through the mean of tanh'' over the drive, which the measured drive's even harmonics keep small: with sample 4's drive and no offsets, a 1 % tail mismatch gives 62 dBm in the model's equations, while one tail transistor's current step (then taken as about 1 %) gives 44 dBm on transistors. That step is about 3.7 % of its tail, not 1 % (one device at area 1.1 raises its tail by 1.12 %, see The tail devices' charge, below), so the transistors are about 9 dB, not 20 dB, more sensitive than the model's equations. The term that makes them so has not been found, so it is not in the model, and model_iip2_error stays listed. Not run: the same samples at ten times lower LO and RF frequencies, and a pair unit at area 1.1 against a series source. (Later, on the repaired bench: the tail devices' charge below names the tails' part, and a pair-unit step shows the pairs' part with the other sign from the model's; the charge term puts both in the model.)

## Noise bench: the RF referred to the pins at 2.441 GHz

The noise bench's frozen-LO analysis ran at 1 MHz only, so it referred the RF to the pins through the 1 MHz divider (0.977 of the EMF, the centre taps' 4.2 kohm) instead of the 2.441 GHz one (0.937, 25.9 - j330 ohm between the pins), and read its frozen gain 0.47 dB above the conversion transient at tt. The bench now runs a second .ac at 2.441 GHz at each of the 32 phases. benches/scripts/noise_post.tcl scales each phase's 1 MHz transfer by the ratio of the pin voltage per unit EMF at 2.441 GHz to that at 1 MHz. This refers the signal converted from the two sidebands of 2LO to the pins at the RF and keeps the transfer from the pins to the IF at 1 MHz. The reference of the NF and frozen_gain_db come from that transfer. The source's own noise takes the EMF's transfer exactly, because the two source resistors sit in series with the EMF in one floating branch. So its 2LO sideband terms in the output density, 4kTR(|c2|^2 + |c-2|^2), are swapped for the referred ones, and its baseband term (through c0) and every other source stay at 1 MHz. The pin voltage at 2.441 GHz varies from 0.930 to 0.949 of the EMF over the phases (tt), with a mean of 0.937 against 0.937 in the transient, so the ratio is taken phase by phase. Referring the source's other sidebands (1LO, 3LO, 4LO and up) at their own frequencies would lower the NF by 0.016 dB at tt, so they are left at 1 MHz, which is conservative (build/noise_rf/explore/run_tt).

Finding on the way: ngspice 45 makes a resistor written with temp=16.85 noise at 317 K (300.15 K + 16.85) at every circuit temperature, though its resistance does take 16.85 C. This was checked on a bare divider at -20, 27 and 85 C, where dtemp=-10.15 gave 290 K at 27 C only. The fixture's 100 ohm source was therefore 9.3 % too noisy in every .noise, and the noise_shares bench's 45 % source share carries the same excess. The deck now also writes the source resistors' own output density (noise_source.txt), and the folding counts the source at 290 K (4kT0R |h_k|^2 at each phase). It refuses a run whose source noise does not follow 4kTR |h_k|^2 to 2 % of the largest, and it prints source_noise_temp_k (317.00 at every corner). The fixture itself is unchanged. Writing the source as dtemp would fix it at 27 C only.

| corner | NF, 1 MHz only (as before) | RF referred, source as simulated | RF referred, source at 290 K (the bench now) | frozen gain to the EMF, 1 MHz / RF referred | conversion transient to the EMF | frozen minus transient | run folder |
|---|---|---|---|---|---|---|---|
| tt | 11.531 dB | 11.885 dB | 11.797 dB | 14.270 / 13.883 dB | 13.795 dB (14.361 dB, 0.8376 mV) | +0.088 dB | build/noise_rf/tt |
| slow | 11.317 dB | 11.701 dB | 11.591 dB | 14.165 / 13.750 dB | 13.944 dB (14.531 dB, 0.8356 mV) | -0.194 dB | build/noise_rf/slow |
| fast | 12.170 dB | 12.500 dB | 12.432 dB | 14.056 / 13.693 dB | 13.300 dB (13.854 dB, 0.8388 mV) | +0.393 dB | build/noise_rf/fast |

Every figure is from the extracted core, and each NF is an estimate from .noise. The transient's gain to the EMF is gain_db + 20 log10(rf_pin_amplitude_mv / 0.894). The target was agreement within 0.15 dB at every corner, which tt meets and slow and fast do not. The IF side was ruled out first: the transient's IF over the core outputs is -0.450 dB and the frozen .ac's is -0.441 dB at all eight phases tried (tt, build/noise_rf/explore/conv_out_tt and ifside_tt). Three fixes were then tried in build/noise_rf/explore. The gain columns below are frozen (RF referred) minus transient, both to the EMF, at tt, slow and fast.

| fix | frozen minus transient | NF | what it shows |
|---|---|---|---|
| 1. refer at the pair outputs: the ratio of the core outputs' short-circuit current at 2.441 GHz to that at 1 MHz instead of the pins' (split_slow, split_fast) | not run, -0.069, +0.485 dB | not run | the pairs' own transfer from the pins to their output current is 0.04 to 0.07 dB larger at 2.441 GHz than at 1 MHz, so the pairs lose nothing at the RF in a frozen analysis |
| 2. hold the drive, not the LO node: the LO node set by three operating-point steps so that the LO node less the RF bases' common mode equals the transient's at each phase, within 0.01 mV (nd_tt, nd_slow, nd_fast) | +0.405, +0.338, +0.487 dB | 11.220, 10.752, 12.117 dB | the LO-node hold leaves the RF bases' common mode 8 mV (slow) to 18 mV (fast) lower than in the transient (the LO raises it). That puts a DC offset on the drive of the held points, and c1/c2 is 0.26 where the transient's drive gives 0.01 to 0.02. With the drive held, c0/c2 falls from 1.94 to 1.61 at tt |
| 3. self-heating off (selft=0 on every HBT) in both analyses, by hand-edited copies of the run netlists (tt_selft0, slow_selft0, fast_selft0; nd_selft0_tt, _slow, _fast) | LO-node hold: -0.010, -0.237, +0.224 dB. Drive hold: +0.339, +0.321, +0.354 dB | LO-node hold: 11.823, 11.577, 12.510 dB. Drive hold: 11.212, 10.706, 12.161 dB | the transient moves by +0.03 to +0.06 dB and the frozen gain by -0.14 dB at fast. Each held phase heats its devices to that phase's static current, and the 1 MHz small signal includes the electrothermal loop, neither of which the transient at 1.22 GHz has |

Fix 3 changes the circuit and cannot be set from the deck. Fix 2 changes the NF by 0.3 to 0.8 dB, while its gain stays 0.34 to 0.49 dB above the transient. Neither is kept. The bench keeps the LO-node hold with the RF referral and the 290 K source, and its agreement at tt is partly the drive offset (which lowers c2) cancelling the pairs' dynamic loss. With the drive held and self-heating off, the frozen gain is a uniform 0.32 to 0.35 dB above the transient at all three corners. No frozen analysis holds that loss of the pairs at the LO rate, and the quasi-static model's gain excess points the same way. If the loss applied only to the signal and the source's RF-band noise, the drive-hold NF would rise to about 11.60, 11.06 and 12.57 dB (1 + (F - 1) times the gain ratio). That is within 0.5 dB of the bench's figures. The estimate should therefore be read as good to a few tenths of a dB, without a known sign.

## Model gain above the transistors: pairs' current and the AC load

The model bench read the model's conversion gain 0.535, 0.489 and 0.585 dB above the transistors' at tt, slow and fast (model and extracted core, build/model_gain/before_tt, before_slow and before_fast). Both gains are referred to the RF pins. The gap had two causes, found with the runs below (tt, extracted core, decks and results in build/model_gain/scratch).

| run | result |
|---|---|
| the model's gain with each pair's measured DC curve in place of its tanh | 0.06 dB higher, so the tanh fit is not the cause |
| outputs held at their resting levels, +-2 mV DC at the RF source, LO on; 2LO part of the pairs' transconductance over the LO period | transistors 5.247 mS, model 5.420 mS (0.28 dB high) |
| pair A's 48 collector currents summed over the LO period | 1.10 to 1.64 mA about a mean of 1.414 mA, 9.6 % at LO and 11.2 % at 2LO; the tail devices alone swing from 1.32 to 1.56 mA, because VBN carries 5.9 mV at LO and 2.9 mV at 2LO, and the tail node's capacitance adds the rest |
| the model's transconductance with that current in place of the constant tail | 5.178 mS, 0.11 dB below the transistors' |
| outputs held, a tone at 2LO + 20 MHz | 5.202 mS, 0.075 dB below the DC-offset figure, the pairs' loss at 2.441 GHz |
| 2 uA at 1 MHz into OUTP and out of OUTN, transient, LO on and off | 1052.6 and 1034.8 ohm a side at 1 MHz, against 1075.9 ohm from the AC probe |
| the same with selft=0 in every HBT | 1055.1 ohm in the transient and 1055.2 ohm in AC |
| one npn13G2 unit at 0.62 mA and 1.5 V | output conductance +89 uS at DC and in a 1 MHz transient, -58 uS in AC; 2.7 uS in all three with selft=0 |

The pairs' current therefore varies over the LO period, which the model's constant tails left out (0.35 to 0.47 dB), and ngspice's AC analysis handles the HBTs' self-heating wrongly, so the AC probe put the load above what the IF sees (0.18 to 0.23 dB). The frozen-LO points of the noise bench agreed with the transient only by a near cancellation. They hold the LO node against the RF bases at their DC level, and that drive alone gives 0.54 dB less than the model's drive (LO node less the RF bases' common mode, which carries 10 mV at LO and 9.5 mV at 2LO).

Fix: the model scales the pairs' current by a Fourier series about its mean, which the model bench fits over the same 8 LO periods as the drive, from the summed collector currents of the pair devices in its whole-circuit transient. The first cut used one series for both pairs (mc1 to ms9). It now takes one for each pair (mac1 to mas9 from pair A's 48 devices, mbc1 to mbs9 from pair B's), which moved the gain by less than 0.01 dB (see the attempts at the model's IIP2 below). In gain mode the bench also runs a second 0.3 us transient with the LO on and 2 uA at 1 MHz into the outputs, and takes the load, its pole and the followers' gain from it. The iip2 mode keeps the AC values, because its figure does not depend on them. The RF input's capacitance c_in comes from an AC run at 2.441 GHz at the operating point, with the LO sources at zero. The port bench's LO-on figures (doc/records/ports.csv) differ from it by 0.2 fF at most.

| corner | transistors | model before | with c_in | with the pairs' current | with the LO-on load | model after | c_in |
|---|---|---|---|---|---|---|---|
| tt | 14.362 dB | 14.897 dB | 14.897 dB | -0.408 dB | -0.202 dB | 14.287 dB | 196.5 fF |
| slow | 14.532 dB | 15.021 dB | 15.021 dB | -0.353 dB | -0.180 dB | 14.489 dB | 204.8 fF |
| fast | 13.855 dB | 14.440 dB | 14.440 dB | -0.466 dB | -0.229 dB | 13.746 dB | 188.5 fF |

The transistors' and the model's figures before and after come from the model bench (build/model_gain/before_CORNER and after_CORNER). The columns between them are the model's tone run on the parameters of those two runs, each term added alone (build/model_gain/scratch/var_CORNER). The gain error is now 0.075, 0.043 and 0.110 dB, with the model below. c_in does not move the gain referred to the pins, but the model's pins now carry 0.837 mV for the circuit's 0.838 mV at tt. The pairs' loss at 2.441 GHz is not modeled. The model bench takes 2.6 to 3.2 minutes a corner instead of 1.4 to 1.6 on the shared machine.

The term also lowers the model's IIP2. On tt samples 1 and 2 the iip2 bench gives 38.75 and 44.43 dBm, against 42.25 and 45.74 dBm before (build/model_gain/iip2_tt, and the previous bench script by hand on the same samples in build/model_gain/scratch/old), and 42.26 and 45.75 dBm with c_in alone. The transistors give 35.21 and 39.57 dBm. Over 20 samples the worst is 37.66, 40.32 and 36.98 dBm at tt, slow and fast (build/model_gain/iip2_20_tt, _slow and _fast), and 11 of the 60 runs miss +40 dBm.

Slips on the way:
- The first scratch deck run outside signoff stopped on "Unable to find definition of model ... res_rppd", because ngspice found no .spiceinit to load the kit's OSDI models. The scratch folder now holds a copy of signoff's .spiceinit.
- After `save`, the AC run kept only the saved vectors, so i(vrf) was missing. A second `save i(vrf)` before the AC analysis adds it to the list.
- The first check of the pairs' current accepted a record with no mean and returned terms of 1e17. The extraction now refuses a term of 1 or more.

### Three attempts at the model's IIP2, made on other draws

These three attempts were made before the repair in Model bench on the sample's own draws, so their model took its pair offsets, tails and load mismatch from a core-only deck that drew another part than the transistors. Their errors compare different parts, and the attempts at model_iip2_error are counted afresh on the repaired bench (IIP2 at every corner on the sample's own draws, below).

The own row model_iip2_error asks the model's IIP2 to sit within 3 dB of the transistors' on tt samples 1 to 4 (iip2_error bench, which runs the model bench and the transistors' two tones on the same sample). Each attempt below added a term measured by block runs, with no constant fitted to the two-tone runs.

| attempt | model | sample 1 | sample 2 | sample 3 | sample 4 |
|---|---|---|---|---|---|
| transistors | | 35.21 dBm | 39.57 dBm | 54.77 dBm | 63.52 dBm |
| 1 | pair offsets, tails, slope factors and loads (the landed model) | 42.25 dBm (7.0 dB) | 45.74 dBm (6.2 dB) | 48.00 dBm (6.8 dB) | 47.95 dBm (15.6 dB) |
| 2 | with one series for both pairs' current over the LO period, from the summed collector currents | 38.75 dBm (3.5 dB) | 44.43 dBm (4.9 dB) | not run | not run |
| 3 | with each pair's own current series (mac_k, mbc_k), kept | 38.33 dBm (3.1 dB) | 45.57 dBm (6.0 dB) | 47.33 dBm (7.4 dB) | 49.32 dBm (14.2 dB) |

Attempt 1 is the sign-off run's iip2 bench, attempt 2 the model bench runs in build/model_gain/iip2_tt, attempt 3 the iip2_error bench in build/iip2_error_a3. The pairs' current swings by 9 to 10 % at LO and 11 to 12 % at 2LO (the tails follow VBN's LO ripple, and the tail nodes' capacitance charges with the LO), which adds IM2 through the pair offsets and brings the worst samples closer. The two pairs' series differ by less than 0.2 % of the mean, so the tails' mismatch does not show there, and samples 3 and 4, where the tails' and pairs' IM2 cancel on transistors, stay far off. Over 20 samples the kept model sits -17.0 to +20.0 dB from the transistors (doc/records/iip2_transistors.csv), so it does not predict a sample's IIP2. Its worst of 20 at tt (37.23 dBm) is 2.0 dB above the transistors' worst (35.21 dBm). model_iip2_error stays listed with its best figure.

### Fault run stopped by a check of the pair sizes

The first clean-clone CI run with each pair's own current series failed the planted fault lo_units: every one of its 60 iip2 runs stopped with "the netlist ... has 42 and 48 devices in its pairs", because the model bench refused pairs of unequal unit counts, which is exactly what the fault makes. Fix: the bench requires only that each pair has devices, and each pair's series is taken about its own mean. The next CI run (commit 7b7b526) caught the fault at every corner.

## Trim points restarted from a settled state

A trim point after the first held only OUTP and OUTN by .ic and left every other node at its LO-off operating point. Turning the LO on moves the RF bases' common mode by about 40 mV (time constant about 6 ns), changes every HBT's dissipation (self-heating settles with 12 ns and more), and an error left at the outputs settles with the IF pole (about 15 ns). After 49 ns those points still read 0.06 to 0.54 mV from runs of 180 LO periods from the operating point, and the error changes with the sample and the temperature, so it does not cancel between codes. On sample 1 at tt it chose the wrong code: codes 26 and 27 read +1.543 and -1.465 mV, where settled they read +1.240 and -1.768 mV (build/h_trim/explore).

Fix: every point after the first starts with every node held by .ic at a settled state, shifted by the change of the LO-off operating point, v_start = v_settled(reference) + k (v_op(point) - v_op(reference)). Each point's operating point comes from its own short deck (about 0.6 s). A code step starts from the last code at the same supply and temperature, with k the ratio of the settled to the operating-point step of the last code step (1.019 before the first is measured, because the LO makes the DAC's step at the outputs about 2 % larger). A supply step starts from the same code at 2.7 V with k = 1. A new temperature has no settled state, so its 2.7 V point runs from the operating point like the first point (holding a 27 C state at 85 C left 0.18 mV after 60 periods). Every run ends on a whole LO period, so the held state matches the LO's phase at the restart. Four limiter nodes that only resistors touch have no matrix diagonal under KLU and cannot be held, and the trim inputs and DAC switch gates take their new levels from the operating point. The bench leaves these free and refuses a point where ngspice reports that it dropped a held node.

| point | start | run, LO periods | window, LO periods |
|---|---|---|---|
| first point, and 2.7 V at -20 and 85 C | operating point | 122 (100 ns) | 24 |
| first code step of the search | last code, k = 1.019 | 60 | 20 |
| later code steps | last code, learnt k | 24 | 20 |
| 2.5 and 2.9 V | same code at 2.7 V, k = 1 | 40 | 20 |

Restarted points read within 0.01 mV of the settled runs (sample 1: code 27 at 2.7 V and 27 C -1.768 against -1.773 mV, code 26 at 2.5 V and -20 C +1.073 against +1.066 mV). On tt samples 1 to 3 (build/h_trim/before and after, `signoff sim signoff/priham.toml trim --samples 3`, extracted core) the first point, and so offset_before_mv, is unchanged, the codes are 26, 33 and 31 (27, 33 and 31 before), offset_after_mv is 1.255, 1.079 and 1.812 mV (1.933, 1.117 and 1.827 mV before), and a sample costs 2.8 instead of 4.5 CPU-minutes.

Slip on the way: ngspice 45's snsave and snload would have resumed the exact state, but snload stopped with a segmentation fault when KLU was on (it ran without KLU, which is 1.5 times slower here).

## Model bench on the sample's own draws

The model bench measured each sample's pair offsets, tails and load mismatch on a DC deck that held the bias and the core alone, while its whole-circuit transient (and every transistor bench) held the bias, limiter, core, buffer, taps and capacitors. The kit draws mismatch instance by instance in the order that ngspice expands the netlist, so the core's devices took other draws in the DC deck, and the model was built for another part with the same sample number. Rebuilt with the same header, the core-only deck printed other area factors than the whole circuit for 13 of 15 core and bias devices checked (the bias agreed, because xbias comes first in both decks; build/h_audit/command).

Fix: the DC deck now holds the whole circuit, fixture and top level, with the LO and RF sources at zero, and holds the LO node, the RF pins and the outputs by sources placed after every instance of the circuit, so no draw moves. After its first analysis every deck of the bench (the whole-circuit record, the LO-on load run, the DC sweep and, in error mode, the transistors' two tones) prints the area factor of all 96 pair units and 6 tail transistors (`print @q.xdut.xcore.X.qnpn13g2[area]`), and the bench exits non-zero when any differs from the whole circuit's record (extract::same_draws, with the Tcl tests draws_same_part and draws_other_part_refused on planted logs). The loads, bleeds and trim DAC are in the same deck, so they carry the sample's draws too. On tt sample 1 the bench now measures dA - dB = -1.904 mV, where the core-only deck gave -2.59 mV.

Every other bench and script that runs with mismatch was looked through for decks of part of the circuit (tables, decks and scripts read in full; the listed runs rebuilt each deck in its script's form under signoff's header of tt samples 1 and 2 and printed the area factors of 19 devices of every block, build/h_audit/draws and build/h_audit/command). Only the model bench compared draws across decks of different instance lists, so nothing else was repaired.

| bench or script | decks | whole circuit's instances and order | compares decks of one sample | action |
|---|---|---|---|---|
| trim (benches/scripts/trim_bench.tcl), 20 samples | one deck a point (and one a point for its operating point), each the whole circuit | yes, by run (0 of 19 devices differ, a check point at 2.9 V and 85 C included) | yes, search and check points | none |
| model, iip2, iip2_error (benches/scripts/model_bench.tcl), fault lo_units | whole-circuit record, LO-on load run, DC sweep, the model's decks, transistors' two tones | DC sweep no before the fix (13 of 15 differ), the others yes (0 of 19) | yes | repaired, with the draw check |
| iip2_circuit (`make model-check`, `make iip2-transistors`) and iip2_circuit_short | one deck, primitive sources after the circuit | yes, by run (0 of 19) | with the model, same sample | none |
| iip2_groups (`make iip2-mechanism`) | areas, full, one deck a group on the nominal libraries with the areas set by alter | yes, by run (within the 7 decimals written) | yes, groups against full | none |
| rf_leakage (`make leakage`), 20 samples | one deck, floating then centre-tapped by alterparam and reset | yes, by run (same areas after the reset) | no, one process | none |
| offset_spread (`make offset-spread`), 200 samples | one deck of the fixture | yes | no | none |
| unit_vbe, 2 samples | 192 npn13G2 units alone | no, by design (not the circuit) | no | none |
| records/iip2-transistors.tcl, records/records.tcl, records/leakage.tcl | none, they read figures | inherit their benches' | model minus transistors (iip2 record) | records rerun on the repaired bench |

Every other bench runs without mismatch. stability, buffer_gain, dac_step, core_mix and dac_full_scale are decks of part of the circuit with their own stand-ins, and rf_port adds a kit rppd, so if you run one of them with `--samples` it simulates another part than the whole-circuit benches of the same sample number. A new extraction that orders the core differently also gives every sample new draws, so compare figures of one sample within one build.


## IIP2 at every corner on the sample's own draws

`make iip2-transistors` now runs the transistors' two tones (benches/model/iip2_circuit.spice, one coherent microsecond, extracted core) and the model's iip2 bench on the same 20 samples at tt, slow and fast, and doc/records/iip2_transistors.csv holds one row a corner and sample. The two-tone deck now takes the IF pole that corrects its 5 and 6 MHz fundamentals to 1 MHz from AC probes on the outputs at the corner's operating point (10.93 to 11.02 MHz at slow, 11.50 to 11.59 MHz at tt, 12.28 to 12.41 MHz at fast), where it held tt's 11.54 MHz at every corner. The tt figures are the same as before to 0.01 dB (sample 1 35.217 dBm).

| corner | transistors, worst of 20 | transistors, median | model, worst of 20 | model minus transistors | transistors below +30 dBm |
|---|---|---|---|---|---|
| tt | 35.22 dBm (sample 1) | 42.22 dBm | 40.75 dBm (sample 1) | -21.2 to +12.9 dB | none |
| slow | 29.68 dBm (sample 1) | 37.24 dBm | 41.63 dBm (sample 1) | -15.6 to +19.9 dB | samples 1 and 20 (29.87 dBm) |
| fast | 43.78 dBm (sample 1) | 52.14 dBm | 41.35 dBm (sample 1) | -24.8 to +4.8 dB | none |

Run folders build/iip2_transistors/circuit and build/iip2_transistors/model, with the model bench repaired and the per-pair drive below. The model's worst sample is the transistors' worst at every corner, but sample by sample it is still far off, and at slow it is 12 to 20 dB optimistic on 15 of 20 samples. Two samples at slow fall below +30 dBm on transistors, so the iip2 row, which the specification judges on the model, passes a part whose transistors fail it. That is listed in signoff/pending (iip2_transistors_slow), and matched tails are the first repair.

The two decks of a sample in this record (the two-tone deck and the model bench's whole-circuit record) must carry the same draws. The two-tone deck now prints the area factor of every pair and tail device after its transient, and records/iip2-transistors.tcl refuses a sample whose two runs printed different area factors (test iip2_record_model_beside_transistors, with a planted case of other draws). The record above was made before that check, so its transistor runs printed no areas. For it, the draws were checked in two other ways: the six samples that CI's iip2_error bench ran (tt 1 to 4, slow 1 and 2), whose model bench compares the two-tone deck's draws with its own record on every run, gave the same transistor IIP2 as the record to 0.001 dB, and the audit run above rebuilt the two-tone deck under signoff's header and found the same areas as the whole circuit on all 19 devices checked.

Slip on the way: the first clean-clone CI run with the two-tone deck's own area prints stopped every iip2_error run with "xdut.xcore.x322 printed twice with different values", because the model bench adds its own prints to that deck and extract::drawn_areas compared the second print's text with the first's parsed number. The two rows' pending entries then covered runs that had measured nothing, and SIGNOFF OPEN did not show it. The comparison is now numeric, with a test of a device printed twice (draws_same_part), and the rows were read again in the next CI run.

Checked and rejected on the way: a maximum step of 20 ps in place of 10 ps would halve a two-tone run, but read 52.06 dBm for tt sample 4 against 63.52 dBm (build/mb/step20), so every two-tone run keeps 10 ps.

### Attempts at the model's IIP2 on the repaired bench

| attempt | model | tt 1 | tt 2 | tt 3 | tt 4 | slow 1 | slow 2 |
|---|---|---|---|---|---|---|---|
| | transistors | 35.22 dBm | 39.57 dBm | 54.78 dBm | 63.52 dBm | 29.68 dBm | 33.81 dBm |
| 0 | the landed model on the repaired bench, u = 0 | 41.51 dBm | 49.41 dBm | 53.89 dBm | 49.01 dBm | 42.73 dBm | 53.97 dBm |
| 1 | each pair's own drive: the LO at the RF pins, RFP less RFN with the RF off, as a nine-harmonic series u(t), so pair A takes x - u/2 and pair B x + u/2 (finding 24) | 40.75 dBm (5.53 dB) | 49.27 dBm (9.70 dB) | 54.08 dBm (0.70 dB) | 48.01 dBm (15.52 dB) | 41.63 dBm (11.95 dB) | 53.69 dBm (19.88 dB) |
| 2 | attempt 1 and the tail devices' share of a nominal tail step (real tails less ideal sinks, `make tail-charge` at f640e4f) as a current g_tc (it_a - it_b) / mean * v_pins^2 at the outputs | 69.88 dBm (34.66 dB) | 51.61 dBm (12.04 dB) | 50.89 dBm (3.88 dB) | 37.45 dBm (26.07 dB) | 42.66 dBm (12.98 dB) | 41.37 dBm (7.56 dB) |
| 3 | attempt 1 and the charge term: the transistors' IM2 less the model's on the nominal circuit, per unit of the pairs' offset difference and of the tails' current difference, from three nominal runs (`make charge`), as a current (g_0 + g_d (d_a - d_b) + g_t (it_a - it_b) / mean) v_pins^2 at the outputs | 34.93 dBm (0.29 dB) | 39.99 dBm (0.43 dB) | 50.51 dBm (4.27 dB) | 64.69 dBm (1.17 dB) | 29.54 dBm (0.14 dB) | 34.31 dBm (0.50 dB) |

The series u comes from the model bench's own whole-circuit record in iip2 and error modes (48.9 uV at LO and 26.2 uV at 2LO on tt sample 1). Gain mode leaves it at zero, because its record carries the RF tone next to 2LO. Row 0 is the same model parameters with u set to zero (build/iip2_transistors/model/spec/iip2/*/scratch_no_u). The per-pair drive moves the model by 0.2 to 1.1 dB and is kept.

Rows 2 and 3 are the iip2_error bench at tt and slow, samples 1 to 4 (build/att/a2 and build/att/a3; the transistors' figures are the same to 0.001 dB in every run, and every run checked that its decks carried the same draws). Attempt 2 made the model worse: the samples' IM2 does not follow their tail difference alone (next sections). Attempt 3 is kept. It meets model_iip2_error_slow (0.50 dB at most) and misses model_iip2_error by 1.27 dB on tt sample 3, whose IM2 is only 7.5 uV, so that 5 uV of error is 4.3 dB. On slow samples 3 and 4, outside the row, it reads 1.88 and 10.08 dB: sample 4's transistors make 1.4 uV (66.68 dBm), where the model gives 6.9 uV. The model's IIP2 is therefore good to about 1 dB where the IM2 is large, which is where the iip2 row's worst samples are, and off by several dB on samples whose IM2 nearly cancels. model_iip2_error stays listed after three recorded attempts with its best figure, 4.27 dB. `make iip2-transistors` gives the model's error on 20 samples at every corner with attempt 3 (doc/records/iip2_transistors.csv).

### Where the IM2 appears

Two runs of tt sample 1 with more nodes saved (build/mb/probe, the same two tones) give the 1 MHz phasors below. The RF pins carry 0.004 uV of differential IM2, so the IM2 is not rectified at the RF input and passed through c0. The RF bases, the LO node and RFB move together by -4.4 uV, and the drive (LO node less the RF bases' common mode) by 0.07 uV. The tail nodes carry 140.6 and 138.6 uV, the rectified v^2 of each pair's emitters. The pairs' collector currents at 1 MHz give each pair's own IM2 (LO device less RF device) of -51.7 nA for pair A and +20.6 nA for pair B, whose difference is the output's 72 nA, where the model's equations on the same parameters give -46.4 and -82.5 nA (build/mb/perpair.py). Pair A is near the model, and pair B is far off.

### A tail step on transistors and in the model

On the nominal circuit, X419 of tail A at area 1.1 raises tail A by 1.12 % (16 uA at tt). Its IM2 is the difference of the stepped and unstepped phasors at 1 MHz (transistor runs by the mechanism bench below, model runs by the model bench with `-area "xdut.xcore.x419 1.1"`, build/mb/step):

| run | tt | slow |
|---|---|---|
| transistors, real tails | +9.91 + 0.35j uV | +18.33 + 1.55j uV |
| transistors, tails replaced by ideal sinks of the same currents | -3.53 - 0.31j uV | -4.95 - 0.45j uV |
| model | -2.24 - 0.04j uV | -3.02 - 0.08j uV |

The model follows the circuit with ideal tails, and the real tails add +13 uV at tt and +23 uV at slow. The same step with every pair device's saved collector current (build/mb/side) shows where it acts: the LO-less-RF IM2 of pair A falls by 5.4 nA and that of pair B, whose tail did not move, rises by 4.8 nA, while the model moves pair A by +2.1 nA and pair B by -0.3 nA. The step therefore acts on the IM2 like a change of the pairs' offset difference, which the model's DC sweep does not see (it reads +0.0020 and -0.0003 mV with the step). Not the cause: the LO current that the step leaves at the outputs (9.0 uA at 1.22 GHz into the nominal circuit moved the IM2 by +0.64 - 0.47j uV, build/mb/side/inject.sp).

### The tail devices' charge

benches/model/mechanism/iip2_tail_step.spice is the two-tone deck with switches for these runs, and `make iip2-tail-step` runs them (benches/model/mechanism/tail_step.toml, about 6 CPU-minutes a run). Every run holds the nominal circuit (the kit's nominal libraries) and steps X419, one of tail A's three devices, from area 1 to 1.1 by alter, which raises tail A by 1.126 % at tt and 1.143 % at slow. The nominal circuit has its own IM2 (4.9 uV at tt, 7.6 uV at slow), so the step's own IM2 is the difference of the two runs' phasors, given below per % of tail current (extracted core, build/h_mech/CASE).

| case | tt | slow |
|---|---|---|
| tail devices (case1) | 8.81 uV | 16.09 uV |
| tails replaced by ideal sinks of the same DC currents, the devices left at area 1e-6 and their base current on VBN (case2) | 3.14 uV, opposite phase | 4.34 uV |
| pair units' ibei times 1.19, slow's beta (case3_beta) | 9.77 uV | not run |
| pair units' ibei times 2 (case3_beta2) | 9.03 uV | not run |
| pair units' rbx and rbi times 0.961, slow's value (case3_rb) | 8.46 uV | not run |
| pair units' rbx and rbi times 2 (case3_rb2) | 8.61 uV | not run |
| LO, tones and the limiter's capacitors ten times slower, tail devices (case4, case4_slow) | 2.12 uV | 11.86 uV |
| the same with ideal sinks (case4_ideal, case4_ideal_slow) | 5.39 uV | 7.33 uV |
| tail devices' share, case1 less case2 as phasors | 11.94 uV | 20.43 uV |
| tail devices' share ten times slower | 3.41 uV | 6.82 uV |

The pairs' base current and base resistance do not set the extra IM2: doubling either moved the step's IM2 by 2 to 3 %, within the resolution of a two-run difference. With ideal sinks the pairs turn the current difference into 3 to 4 uV per % (62.5 dBm for 1 % alone at tt), as the model does (2.0 uV per % at tt and 2.7 at slow, build/mb/step). The tail devices add four to five times that, and their share falls by about 10 dB when every charge is ten times slower, so it is a charge effect of the tail devices, which the model's ideal tails leave out. It is 4.7 dB larger at slow than at tt, which carries most of the slow corner's 5.2 dB. At slow the tail devices' base-collector junctions sit forward biased by 0.29 V (tail node 0.570 V, VBN 0.863 V; zero at tt), which may add to their charge there, but no run tests it. Not run: the fast corner, steps other than 1.1, a split of the tail devices' charge into its capacitances and their output conductance, the pairs' stored charge alone, and mismatch samples. The ten times slower runs have 4 to 6 % larger drives with the tail devices and up to 15 % with ideal sinks, so their static parts carry that difference too. A first pair of slow runs read the LO node's capacitance at 50 MHz, where the limiter's lead network reads as 1.4 pF, and came out with a third of the drive; they are void (build/h_mech/void).

The mechanism is therefore named as far as these runs go: the tails' current mismatch makes IM2 mostly through the tail devices' charge, which moves with the LO and the RF on the pairs' emitters, and acts on the two pairs in opposite senses. The matched tails of the next step shrink the mismatch that feeds it.

### The tail share alone does not follow the samples (attempt 2)

`make tail-charge` (at f640e4f, since replaced by `make charge`) ran the runs above at tt, slow and fast and wrote the tail devices' share per unit of tail difference: 13.44 + 0.66j uV at tt, 23.28 + 2.01j uV at slow and 6.04 + 0.81j uV at fast for steps of 1.120, 1.137 and 1.105 % (20 mV tones; phasors written re cos + im sin). Added to the model as a current at the outputs, it made the model worse on four of six samples (row 2 above). The samples' IM2 less the model's, per % of the sample's tail difference, is 34, 28, 9 and -4 uV on tt samples 1 to 4 (build/att/a1, build/att/predict.py), so the tails alone cannot be the missing part.

### A pair-unit step has the other sign on transistors

On the nominal circuit, X346, one of the 24 units of pair A's LO device, at area 2 moves the pairs' offset difference by -1.10 mV at tt, -0.93 mV at slow and -1.32 mV at fast (model bench, error mode, `-area`; build/att/unit at tt, then the charge record's runs in build/charge). The step's IM2, stepped less unstepped:

| run | tt | slow | fast |
|---|---|---|---|
| transistors | +28.22 + 2.35j uV | +56.90 + 4.70j uV | +9.04 - 0.09j uV |
| model, attempt 1 | -17.79 - 1.47j uV | -11.99 - 0.97j uV | -18.15 - 1.43j uV |

The transistors turn a pair offset into IM2 of the other sign and 1.6 (tt), 4.7 (slow) and 0.5 (fast) times the size that the model's tanh pairs give, which hardly move with the corner. With that and the tail step, tt samples 1 to 4 fall in line: the nominal circuit's -5.0 uV, plus -25.7 uV per mV of offset difference, plus 8.85 uV per % of tail difference, gives 72.0, -40.7, 12.3 and 0.0 uV against the transistors' 71.1, -41.6, 7.5 and -2.6 uV. Both steps act through something that the quasi-static pairs leave out. For the tail step the runs above name the tail devices' charge. For the pair step, `make iip2-pair-step` (the mechanism deck with X346 at area 1 and 2, nominal circuit, build/h_mech/pair_case1, pair_case2 and pair_case4) gives the step's IM2, stepped less unstepped:

| case | tt | slow |
|---|---|---|
| tail devices (pair_case1) | +28.13 + 1.93j uV | +56.90 + 4.70j uV |
| tails replaced by ideal sinks of the same DC currents (pair_case2) | +32.72 + 2.60j uV | +62.08 + 5.38j uV |
| LO, tones and the limiter's capacitors ten times slower, tail devices (pair_case4) | -12.40 - 2.28j uV | -9.29 + 4.36j uV |
| model, attempt 1 (table above) | -17.79 - 1.47j uV | -11.99 - 0.97j uV |

The tail devices do not set the pair step's IM2 (ideal sinks give 16 % and 9 % more). Ten times slower, the transistors give the model's sign and about its size, so the quasi-static pairs are right at low frequency, and at 2.44 GHz the pairs' own charge turns the offset's IM2 over and makes it 2 to 5 times larger. The slower runs carry 4 to 6 % more drive, as noted for the tail step. So the missing IM2 has two parts: the tails' current difference through the tail devices' charge, and the pairs' offset through the pairs' own charge.

Checked and ruled out on the way:
- An offset with the LO on. Each pair's offset that makes the model's tanh give the pair's own mean current split over the whole-circuit record (LO running, RF off) differs from the DC sweep's by a common 0.06 to 0.12 mV on both pairs, and the difference d_a - d_b by at most 0.012 mV (tt and slow samples 1 to 4, build/att/dyn). The IM2 is not a static offset seen with the LO on.
- IM2 carried back to the pins. The transistors' pins carry 0.03 to 0.52 uV at 2LO - 1 MHz and 2LO + 1 MHz (tt samples 1 and 4, build/att/pins), which the mixer's gain of about 5 turns into at most 2.6 uV of IM2, against 71 uV on sample 1.

The diagnostic decks of this section (build/att/dyn and build/att/pins) are copies of the model bench's whole-circuit record and two-tone deck with more nodes saved. Their printed area factors were compared with the same sample's iip2_error record by extract::same_draws after the runs: the same draws on all 102 pair and tail devices of tt samples 1 to 4 and slow samples 1 and 2.

Slips on the way:
- The first tail-step record looked for run folders named by the step alone, but signoff names them by every --at setting (ideal_tails too), so `make tail-charge` stopped with "cannot read"; it now finds one folder per corner and step, and fails on none or several.
- With the charge term off, the bench printed the quadrature share as 0/0 and stopped with a domain error; it now prints 0 % for a zero term.
- A Tcl edit through a Python string joined a continued line into one, which the next patch then failed to find; the line was rewritten and the tests rerun.
- The first conversion of the record's k to the model's g took the record's phasor as the usual one, but the decks write re cos + im sin, its conjugate; with the small quadrature parts it moved g by under 1 %, and the bench now takes the conjugate.
- `make iip2-transistors` stopped before writing its record, because signoff sim exits non-zero when the model misses the iip2 row; it now goes on to the record, which itself fails on any missing sample.
- The charge record's first print check refused every run whose circuit differed, which would have voided the planted fault's runs; a record of another circuit is now used and reported, and the row charge_record_current judges the match on the design.

### The charge term (attempt 3)

model/priham.va takes the IM2 that its quasi-static pairs leave out as a current at its outputs, i_ch = (g_0 + g_d (d_a - d_b) + g_t (it_a - it_b) / mean) v_pins^2. `make charge` measures its coefficients at tt, slow and fast by three runs of the model bench in error mode on the nominal circuit, with the term off: as it is, with X346 at area 2 and with X419 at area 1.1 (benches/model/charge.toml, 9 runs of about 7 CPU-minutes, build/charge). records/charge.tcl takes the transistors' IM2 less the model's in each run, solves the two steps for the offset and tail parts, divides by the tones' product at the pins and writes model/charge.csv (generated, with its generator named in the file). The model bench reads its corner's row and turns each k into g = -k / (a_buf Z) through the sample's own load Z at 1 MHz, with the sample's own d_a - d_b and tail difference from its DC sweep. The coefficients are measured on the nominal circuit only, so every sample's figure is a prediction; none is fitted to a sample's two-tone run.

| corner | k_0 (per V^2) | k_d (per V^3) | k_t (per V^2) | pair step | tail step |
|---|---|---|---|---|---|
| tt | -0.00735 + 0.00100j | -119.6 - 9.9j | +3.174 + 0.265j | -1.099 mV | +1.119 % |
| slow | -0.00958 + 0.00190j | -211.4 - 17.4j | +5.403 + 0.413j | -0.935 mV | +1.135 % |
| fast | -0.00198 + 0.00267j | -58.7 - 2.9j | +1.054 - 0.170j | -1.319 mV | +1.104 % |

The offset part grows 1.8 times from tt to slow and falls to half at fast, as the transistors' IIP2 falls at slow and rises at fast.

`make iip2-transistors` with the charge term (the same transistor runs, every sample's two runs on the same draws by the record's check; build/iip2_transistors, circuit, model and record of commit 793b17e):

| corner | transistors, worst / median of 20 | model, worst / median of 20 | model minus transistors | within 3 dB |
|---|---|---|---|---|
| tt | 35.22 / 42.22 dBm | 34.92 / 42.12 dBm | -16.6 to +5.4 dB | 15 of 20 |
| slow | 29.68 / 37.24 dBm | 29.54 / 36.88 dBm | -10.1 to +6.6 dB | 18 of 20 |
| fast | 43.78 / 52.14 dBm | 44.16 / 52.30 dBm | -11.5 to +8.9 dB | 12 of 20 |

The errors of 10 dB and more fall on samples whose transistors make little IM2 (66 to 72 dBm). Sample 6 reads 5.4, 6.6 and 8.3 dB high at tt, slow and fast (transistors 40.45, 38.32 and 44.50 dBm), the one sample below 45 dBm that the model gets more than 3 dB wrong. With the term the model's samples 1 and 20 at slow read 29.54 and 29.68 dBm, so the iip2 row fails at slow as the transistors do; it is listed in signoff/pending, and the tails of the next step are its repair. The term is linear in the offset and tail differences, and the samples' IM2 is not quite: tt sample 3 keeps 5 uV of error. Not run: steps of other sizes, a pair-unit step on pair B, and steps of the loads, the limiter or the buffer, which the term leaves to the model's own equations.

## CI on a slower day

The clean-clone CI of 793b17e took 32.1 minutes and 205 CPU-minutes, and that of 743c76b, with the cut below, 36.6 minutes and 228.5 CPU-minutes, over both limits each time, although it ran only one iip2 run more than the run of 2a1aa2c (28.1 minutes, 179.2 CPU-minutes). Every bench took 13 to 22 % more CPU time (trim 61.7 against 54.8 CPU-minutes, iip2_error 37.6 against 31.8), while one conversion run alone took 82 s, as before: the machine was slower under eight runs at once. Two hours later the same conversion run alone took 90 s, and every bench of the 743c76b run took 13 to 38 % longer than on 2a1aa2c. CI has no margin for such a day. Not yet tried: starting the coherent microseconds of iip2_error earlier (signoff runs the project's own rows after the locked ones), a cheaper record for the vce bench's four phases, and a trim bench that restarts a new temperature with enough periods to settle. Since the iip2 row now fails at slow without the planted fault lo_units, signoff still reruns iip2 on the fault's copy (60 runs, four at a time, about 7 minutes at the end) but can judge nothing from it, which is listed.

Cuts tried, each checked against the runs it replaces:
- The model bench's DC sweep of each pair now runs 2 mV steps only within 60 mV of the LO level, and reads the tail from a separate run at the two ends of the 240 mV span, in place of 241 points across it. Offsets, tails and slope factors agree to 0.0001 uV and 1e-7, and the IIP2 to 0.001 dB, on samples 1 to 4 at tt, slow and fast (build/att/narrow against build/iip2_transistors/model); the DC deck takes about 6 s in place of 8 s. Kept.
- The trim bench's first point at -20 and 85 C restarted from the 27 C settled state, shifted by the change of the LO-off operating point, for 60 LO periods, in place of 122 periods from the operating point. It read 2.012 mV in place of 1.876 mV at 2.7 V and 85 C on tt sample 5 (build/att/trimT), so the restart does not settle across a temperature step. Rejected.
- The model's time step of 8 ps in place of 4 ps moved the model's IIP2 by up to 2.9 dB (fast sample 3, build/att/step8). Rejected.

## Tails that match, and the IIP2 stretch attempts

Each tail is three npn13G2 Nx=10 instances with rsil degeneration. The kit gives every instance one 10 % area draw whatever its Nx, so tail A and tail B differ by about 2.9 % (sigma), and at slow the tail devices sit with their base-collector junctions forward biased by 0.29 V (tail node 0.570 V, VBN 0.863 V). Three attempts at the IIP2 were recorded. The first two replaced the tails by matched NMOS and were withdrawn after the all-corner record found two samples at fast near +22 dBm. The third keeps the HBT tails and takes the larger LO swing of the second, and is the kept design.

### NMOS tails (attempts 1 and 2, withdrawn)

Each tail became one lv NMOS of 8 fingers of 17u/1u, whose gate VGT came from the bias block: a 200 uA sink (npn13G2 Nx=4 on VBN) turned around by a 32u/2u PMOS pair into a 19u/1u master, with 1.4 pF on the gate line. The kit draws the lv NMOS threshold with 3.9 mV um / sqrt(W L), so 136 um2 of gate at gm/Id near 8 /V gives about 0.4 % of current sigma between the two tails, against 2.9 %. layout/tails.tcl drew both tails as one row of 18 fingers, drain strips A B B A B A A B with a dummy at each end, and core.toml passed (zero DRC errors, LVS match, dac_full_scale 92.2, 76.2 and 111.4 mV at tt, slow and fast). The extracted tails matched within 0.13 % in their capacitance to VSS (43.92 and 43.87 fF, against 29.2 fF for the HBT tails). The whole change (schematics, layout script, bench and model-bench edits, with the 480 ohm loads of attempt 1 and the leak resistor into VGT) is on the branch mos-tails, commit aef2e2e, and not on main.

Slips met on the way, each fixed before the record:
- The first master, 4.53u/1u at 50 uA, gave 2.04 mA a side at tt in place of 1.5 mA. A narrow single finger against 17 um fingers at a higher drain voltage does not scale by width.
- The lv NMOS has a low output resistance at these lengths: about 11 % more drain current from 0.45 to 1.0 V, at 1, 2 and 3 um alike.
- The core-alone benches of core.toml still made VBN from an npn diode for the tails, so the NMOS gates sat at 0.82 V and dac_full_scale read 0.18 mV.
- The PMOS turn-around let the operating point fail ("timestep too small", trouble at QREF) on 3 of 20 trim samples and on the model bench's tt sample 10. A 780 kohm rhigh from VCC into VGT made all four converge.

Runs of the nominal circuit with one unit of pair A's LO device at area 2 (about 0.9 mV of pair offset difference, extracted core, NMOS tails) showed where the pairs' IM2 can be moved. At slow the step gave 54.5 uV of IM2. The LO node's shaping capacitor moved it little (52.2 uV at 20 fF, 59.8 uV at 110 fF in place of 53 fF), and so did 100 or 300 fF more on each tail node (53.7 and 50.2 uV). A larger LO swing lowered it: 43.0 uV with the stage-2 loads at 556 ohm and a 20 ohm common drop, 37.5 uV at 620 ohm and 10 ohm, for a gain 0.34 dB lower at slow and 0.75 dB lower at tt (build/exp/r_cs_*, r_ct*, r_amp1 and r_amp2). Halving the pair units to 12 a device, on the schematic, halved the IM2 for each millivolt of offset but cost 3 dB of gain.

The record of all three corners (20 samples each, transistors, NMOS tails and the 620 ohm loads, with the leak resistor then across the PMOS diode) gave 34.00 dBm worst at slow and 38.85 dBm at tt, but 22.19 and 22.71 dBm on fast samples 1 and 18, where the model read 50.2 and 54.2 dBm. On fast sample 1 the IM2 was 313 uV. With the trim code at 28 and 24 in place of 32 (IF offset -7.1 and +7.4 mV in place of -21.1 mV) it read 94.5 and 128.5 uV, and with the 480 ohm loads 639 uV. With ideal sinks of the same DC current beside the NMOS cut off (threshold shift of 1.5 V, so that the draws stay the same) it read 30.3 uV (42.39 dBm). The NMOS tails therefore make this IM2 themselves: their current follows the tail node, whose low-frequency voltage carries the rectified RF, and the pairs' unequal split turns that into IM2 at the IF. The HBT tails, degenerated and with a high output resistance, do not. A repair would raise the NMOS's output resistance (source degeneration, which costs headroom at slow) and was not attempted in this session. The run folders are build/exp/r_videal, r_t620_24, r_t620_28, r_v480 and r_v620.

### The kept design (attempt 3)

The tails stay three npn13G2 Nx=10 a side, and the limiter's second stage takes the larger swing of attempt 2: loads of 620 ohm (in place of 480 ohm) and a 10 ohm common drop (in place of 60 ohm), xschem/lo_limiter.sch.

| attempt | change | transistors at slow, worst and median of 20 | model at slow, worst | gain at tt, slow, fast | NF at tt, slow, fast | trimmed offset, worst of 20 | largest Vce |
|---|---|---|---|---|---|---|---|
| before | HBT tails, 480 ohm loads | 29.68 and 37.24 dBm (samples 1 and 20 below +30 dBm) | 29.54 dBm | 14.36, 14.53, 13.85 dB | 11.80, 11.59, 12.43 dB | 1.88 mV | 1.318 V |
| 1 | matched NMOS tails | 30.46 and 41.26 dBm | 30.39 dBm | 14.93, 14.54, 14.76 dB | 11.72, 11.50, 12.33 dB | 2.66 mV on 17 samples (3 operating points failed) | 1.308 V |
| 2 | attempt 1 and the 620 ohm, 10 ohm loads | 33.85 and 44.98 dBm; fast: 22.19 dBm (with the leak resistor) | 32.81 dBm | 14.12, 14.10, 13.70 dB | not run | not run | 1.309 V |
| 3 | HBT tails and the 620 ohm, 10 ohm loads | 32.25 and 38.34 dBm; fast: 42.73 and 51.10 dBm | 31.85 dBm (fast 43.12 dBm) | see README | see README | see README | see README |

Attempts 1 and 2 used the same 20 samples, since only resistor values differ between them; the kept design's HBT tails draw other parts. Attempt 1's rows are build/att16/a1, attempt 2's a scratch copy of the project (its run folders build/att/circuit, model and rows1), and attempt 3's figures come from `make iip2-transistors` at slow and fast (doc/records/iip2_transistors.csv) and the clean-clone CI run (README). Attempt 3 at tt on transistors was not run.

Attempt 3 is kept. Every sample is above +30 dBm on transistors at slow and fast, and on the model at every corner in the CI run (README). Its worst sample at slow is 2.6 dB above the earlier circuit's, which had the 480 ohm loads. No attempt reaches the +40 dBm stretch at slow: the IM2 left is the pairs' offset turned into IM2 through their own charge, which the shaping pole and the tail nodes hardly move, and the LO swing is near what the gain allows. The matched tails of the first two attempts are not in the kept design, so the tails still differ by about 2.9 % and still sit with 0.29 V of forward base-collector bias at slow.

### CI with the kept design

The first clean-clone CI of the kept design (commit b048b27) took 31.4 minutes and 199.4 CPU-minutes on 8 cores, with its first 3 minutes shared with the last runs of the IIP2 record: core.toml passed, and priham.toml failed only on two pending rows that no longer covered a failure (iip2 and the planted fault lo_units, which the kept design meets and catches). Every row's figure in the README comes from that run. The list was corrected and CI run again on a clean clone of commit c875d89: exit 0, core.toml PASS, priham.toml OPEN with model_iip2_error and the stretch rows listed, 54 tests passed, 32.1 minutes and 204.7 CPU-minutes. No cut was made to CI's cost in this round, so it stays at the CPU limit and over the time limit; the Tcl sort changed no bench.

The kept design's transistor record at tt (`make iip2-transistors IIP2_CORNERS=tt`, this round, run folder build/iip2_transistors/tt) gives a worst of 36.59 dBm and a median of 43.62 dBm, against the model's 36.09 and 43.64 dBm on the same draws, so every sample is above +30 dBm on transistors at every corner. `make iip2-transistors` now runs each corner into a folder of its own and writes the record from all three, so that one corner can be run again alone.

## Trim points judged at their settled value

Runs of 250 LO periods from the operating point (tt samples 1 to 3, code and supply as the trim bench chose, extracted core; the decks of build/att/trim_a3 and trim_c92 run longer, their folders not kept) showed that the bench's first point at a new temperature had not settled after 122 periods. Its 10-period means still moved by 0.04 mV per block at 85 C, shrinking by a ratio of 0.53 to 0.59 per 10 periods, which is the IF pole's 15 ns. The bench had read:

| point | 250 periods | bench before | bench now |
|---|---|---|---|
| sample 1, code 28, 2.7 V, 85 C | -2.000 mV | -2.078 mV | -2.001 mV |
| sample 1, code 28, 2.9 V, 85 C | -1.964 mV | -1.978 mV | -1.970 mV |
| sample 1, code 28, 2.5 V, 27 C | -1.026 mV | -1.021 mV | -1.023 mV |
| sample 1, code 28, 2.9 V, 27 C | -1.012 mV (+-0.003) | -1.022 mV | -1.007 mV |
| sample 1, code 32, 2.7 V, 27 C | -12.384 mV | -12.401 mV | -12.384 mV |
| sample 1, code 28, 2.7 V, -20 C | -0.731 mV | -0.732 mV | -0.732 mV |
| sample 2, code 33, 2.5 V, 85 C | -1.251 mV | -1.250 mV | -1.238 mV |
| sample 2, code 33, 2.7 V, 85 C | -1.280 mV | -1.213 mV | -1.281 mV |
| sample 2, code 33, 2.9 V, 85 C | -1.306 mV | -1.288 mV | -1.291 mV |
| sample 3, code 31, 2.7 V, 85 C | -0.946 mV | -0.968 mV | -0.946 mV |
| sample 3, code 32, 2.7 V, 27 C | -3.654 mV | -3.659 mV | -3.647 mV |

Fix: each run is judged by the means a1, a2, a3 of three equal blocks of whole LO periods at its end, extrapolated to a3 + d2 r / (1 - r), with d1 = a2 - a1, d2 = a3 - a2 and r = d2 / d1 (Aitken's extrapolation of a geometric series; measure::settled_offset, with Tcl tests). A run whose blocks differ by less than 2 uV is taken as settled, and one whose ratio is not between 0 and 0.85 gives its last block's mean; the bench prints each run's blocks, ratio and choice. A new temperature now restarts from the same code at 2.7 V and 27 C, shifted by the change of the LO-off operating point, as the supply steps do. The rejected attempt of the section CI on a slower day judged that restart against the cold start, which was itself 0.03 to 0.08 mV from settled at 85 C; a restart leaves the same error as a cold start 30 periods later (sample 1, 85 C). The runs are now 92 LO periods for the first point (blocks of 10), 50 for the first code step (blocks of 10), 15 for a later code step (blocks of 5), 30 for a supply step (blocks of 10) and 72 for a new temperature (blocks of 10), 526 periods a sample in place of 762. The column 'bench now' is this setting (build/att/trim_t3): every checked point is within 0.015 mV of the 250-period runs. Two other settings were run on the same samples: 19-period code steps and 92-period new temperatures read within 0.012 mV (build/att/trim_c92), and supply steps of 24 periods in blocks of 8 read up to 0.021 mV off (build/att/trim_t2), so the supply steps stay at 30.

Slips on the way: the first version ran the first point for only 80 periods, so that the supply steps at 85 C restarted from a state with 0.3 mV of the IF error still in it, and one read -2.152 mV where settled it is near -2.07 mV (ratio 0.85, judged by its last block). Blocks that start at the first sample of a run missed it by 4e-18 s of rounding; the mean now allows a millionth of a block.

Cost: under the same load, three tt samples took 679 CPU-seconds with the bench before and 574 with the first point still at 122 periods (-15 %); the kept setting runs 526 periods a sample against 672 for that one. In the clean-clone CI of 9400fe3 (582 periods a sample) the trim bench took 49.9 CPU-minutes for 20 samples, against 64.8 in that of c875d89, on a day when every other bench took 8 to 36 % longer (iip2 26 % longer in spite of the cut below). Checked at slow on samples 1 and 2 (build/att/trim_c92s): both trims end normally (codes 27 and 33, worst 1.59 and 0.59 mV), but slow is not a row of the trim bench, and no 250-period runs were made there.

## The model bench's DC sweep of the pair ends

A DC sweep that starts at an end of the 240 mV span needs ngspice's true gmin stepping for its first point, because dynamic gmin stepping fails there: pair A's ends took 4.9 s of the 10.7 s deck. Each end is now a sweep of two points out from the resting level, whose first point converges by dynamic gmin stepping. The deck takes 7.1 s in place of 10.7 s alone, and the pairs' tails, offsets and slope factors and the IIP2 are the same to the printed digits on tt samples 1 and 2 (build/att/iip2_dc against the clean-clone CI of c875d89). Since the planted fault lo_units reruns the 60 iip2 runs four at a time, each second of an iip2 run is 15 seconds of CI.

A larger time step of the model bench's 35 ns drive record, 20 ps in place of 10 ps, halves its 3,500 time points but moved the IIP2 by 0.05 to 1.3 dB on tt samples 1 to 4. Rejected.

## CI within its budget

The clean-clone CI of 9400fe3 (trim and DC-sweep cuts above) exited 0 with core.toml in SIGNOFF PASS and priham.toml in SIGNOFF OPEN (only model_iip2_error and stretch rows failing, all listed), 56 tests passed, but took 34.4 minutes and 215 CPU-minutes (211 user, 4 system): over both limits. Its rows took 1516 s and the two planted faults 515 s. Every bench but trim took 8 to 36 % more CPU time than in the CI of c875d89, so the machine was slower that day, and two things set the time:
- The rows' runs start in the order of the rows, and the project's own rows come after the specification's. The six coherent microseconds of iip2_error (7 to 8 minutes each) started at 918 s, and from 1104 s to 1513 s they ran alone with two to seven cores idle.
- The planted fault lo_units reruns the iip2 row's 60 runs four at a time, so that each second of an iip2 run is 15 seconds of CI.

Changes:
- The model bench runs the one-tone and two-tone model circuits as two instances in one deck and one transient, in place of two decks. Alone, the two decks took 3.26 and 2.89 s and the one deck 3.51 s. ngspice's time step now follows both circuits, which moves the model's gain by -0.0005 to -0.0011 dB and its IIP2 by -0.004 to +0.009 dB on samples 1 to 4 at tt, slow and fast (build/att/iip2_comb against the CI of 9400fe3).
- The trim bench's code steps and new temperatures were shortened as above.

Tried and withdrawn: the two model-against-transistor rows in a file of their own that signoff/priham.toml included before the specification's limits. signoff still started the specification's rows first (conversion, lo_drive, noise and trim were running and iip2_error was not after 4 minutes of a clean-clone CI of c05526d, which was stopped there), so the include order does not set the run order, and the rows went back into signoff/priham.toml. Also withdrawn: the resting operating point of the held core given as .nodeset to the model bench's DC sweeps. At tt the DC deck took 4.3 s in place of 12 s, with the same figures, but at slow and fast every sweep still needed gmin stepping and the deck took 46 s (build/att/iip2_ns).

The clean-clone CI of 2364c0e (these changes, with the two rows back in signoff/priham.toml) exited 0 with the same verdicts and 56 tests passed, in 33.4 minutes and 208.6 CPU-minutes (205.4 user, 3.2 system): rows 1447 s, planted faults 524 s. iip2_error started at 873 s in place of 918 s and again ended the rows alone; the fault's 60 iip2 runs took about 34 s each, four at a time. Both limits are still missed, and ci_budget is listed in signoff/pending with these figures. Not tried: an iip2 drive record shorter than 35 ns with its DC part extrapolated (the DC part settles with about 5 ns and a slower part, design notes above), and merging the model bench's two load sweeps into one two-dimensional sweep (about 0.6 s a run).

## Kept drive above the specification's point

The specification sets the LO drive near 1.5 to 2 times 2Vt peak. The kept circuit's limiter (620 ohm stage-2 loads, 10 ohm common drop) gives a peak of 3.22, 2.81 and 3.67 times 2Vt at tt, slow and fast at 27 C (lo_shape, extracted core, build/runs/lo_shape_tt, lo_shape_slow and lo_shape_fast, commit b081ac9).

| corner | a at -20, 27, 85 C | peak over 2Vt at 27 C | c2 at 27 C | c0 over temperature |
|---|---|---|---|---|
| tt | 2.97, 2.95, 2.88 | 3.22 | 0.190 | within 1.42 % |
| slow | 2.57, 2.54, 2.47 | 2.81 | 0.205 | within 2.63 % |
| fast | 3.44, 3.42, 3.36 | 3.67 | 0.171 | within 0.74 % |

Two of the limiter's own aims are missed: c2 of 0.18 or more at fast, and c0 within 2 % over temperature at slow. Cause: the swing was raised to hold the iip2 row at slow (The kept design, above), and it grows 34 % from slow to fast with the process while staying within 5 % over temperature at each corner. No fix has been made yet. The trimmed offset (2.07 mV worst) and the gain rows are still met with this drive. The runs that would set the drive no larger than IIP2 needs at each corner, and a run at the specification's drive on the project's own samples, have not been made. The departure is listed in signoff/pending as lo_drive_point.
