# Priham

Priham is the receive mixer of a wearable patch's 2.4 GHz body-area radio, built on IHP SG13G2. It is a bipolar harmonic mixer: two identical npn13G2 differential pairs share one LO node and take the RF in antiphase, and their outputs are subtracted. Each pair's transconductance is even in the LO, so the 2.441 GHz RF mixes with the second harmonic of a 1.220 GHz LO down to a 1 MHz IF, and the LO fundamental cancels. LO leakage therefore cannot self-mix into the baseband.

```
            VCC                                         VCC
             |                                           |
 LOP --+  +--------------+        LO    +-------------------------------+
       +--| lo_limiter   |-------------->| core                          |
 LON --+  | 2 CML stages,|   RFB        |  pairs   QA_rf QA_lo          |
          | followers,   |---+          |          QB_rf QB_lo  OUTP ---+--> if_buffer --> IFP
          | 200 ps pole  |   |          |  tails   2 x 1.5 mA     OUTN ---+--> if_buffer --> IFN
          +--------------+   | 2 x 2 k  |  loads   rsil + PMOS bleed,   |
                 ^           +--taps--> |          IF filter capacitor  |
 RFP, RFN -------|------------------->  |  trim_dac 63 x 1.42 uA <------+-- TRIM[5:0] (VDIG)
                 |                      +-------------------------------+
 IREF ---> bias (mirror master, base-current helper): VBN, IBP, IBD to every block
 LOB (antiphase LO) ---> 84 fF to each RF pin, cancelling the LO that the pair emitters and the array's tracks couple into the RF bases
```

## Results

Every figure below comes from the whole circuit with the core extracted from its layout and the other blocks (limiter, bias, IF buffer) as schematics, or from the Verilog-A model where the row says so, in the last run of `.ci/run` on a clean clone (`signoff run signoff/priham.toml`, SIGNOFF OPEN). signoff's tables label these rows "schematic", because three of the four blocks still are. The model's parameters come from the same run's block runs at each corner and sample. doc/datasheet.md gives the same figures for an integrator, with the port, leakage, trim and power-up figures beside them.

| row of the specification | limit | tt | slow | fast | from | run |
|---|---|---|---|---|---|---|
| conversion gain, transistors at typical | at least 13 dB | 13.61 dB | | | extracted core | conversion |
| conversion gain, every corner, extracted core | at least 10 dB | 13.61 dB | 14.17 dB | 12.83 dB | extracted core | conversion |
| gain change, LO 3 dB below to 3 dB above nominal | at most 1.5 dB | 0.025 dB | 0.030 dB | 0.009 dB | extracted core | lo_drive |
| DSB noise figure, estimate from .noise | at most 14 dB (stretch 11 dB) | 11.75 dB | 11.07 dB | 12.77 dB | extracted core, estimate from .noise | noise, RF referred to the pins at 2.441 GHz and the source at 290 K |
| offset after trim, 20 mismatch samples, 2.5 to 2.9 V and -20 to 85 C | at most 4 mV | 2.07 mV (worst sample) | | | extracted core | trim |
| offset before trim, 20 mismatch samples | reported | 0.12 to 20.07 mV | | | extracted core | trim |
| IIP2 on the model, worst of 20 mismatch samples | at least +30 dBm (stretch +40 dBm) | 36.09 dBm | 31.85 dBm | 43.12 dBm | model with each sample's pair offsets, tails, pairs' currents, loads, drives and charge term, on the sample's own draws | iip2 |
| IIP2 on transistors, 20 mismatch samples (outside CI, not a row) | | 36.59 dBm worst, 43.62 dBm median | 32.25 dBm worst, 38.34 dBm median | 42.73 dBm worst, 51.10 dBm median | extracted core | `make iip2-transistors` (tt in this round, slow and fast in the round before, same circuit) |
| supply current from VCC, VDIG and IREF, LO on, at typical | at most 9 mA | 6.88 mA | | | extracted core | supply |
| largest Vce of any HBT, LO +3 dB, 2.5 and 2.9 V, -20 and 85 C | at most 1.4 V | 1.321 V | 1.323 V | 1.324 V | extracted core | vce |
| model against transistors, conversion gain | within 1 dB | 0.134 dB | 0.106 dB | 0.178 dB | model and extracted core | model |
| phase margin of the base-current helper loop | at least 45 deg | 85.1 deg | 85.6 deg | 84.0 deg | schematic (bias block) | stability |
| offset shift between a floating and a centre-tapped RF source, 3 mV pair offset (the project's own row) | at most 1.2 mV | 0.30 mV | 0.54 mV | 0.04 mV | extracted core | rf_cm |
| model's IIP2 against the transistors', tt samples 1 to 4 (the project's own row) | within 3 dB | 4.76 dB (worst of 0.50, 0.41, 4.76 and 0.15 dB), unmet after three attempts | | | model and extracted core | iip2_error |
| model's IIP2 against the transistors', slow samples 1 and 2 (the project's own row) | within 3 dB | | 0.63 dB (worst of 0.40 and 0.63 dB) | | model and extracted core | iip2_error |
| the model's charge record names this circuit (the project's own row) | 1 | 1 | | | model/charge.csv against the iip2 bench's netlist | iip2 |

The model's gain is measured against the transistors with the RF input capacitance, each pair's current over the LO period and the load measured with the LO running (see Model); the landed model before those terms read 0.535, 0.489 and 0.585 dB above the transistors. The rf_cm bench holds the centre tap by 1 nF, precharged to the RF bases' DC level with the LO running; with the earlier 10 pF (13 ohm at the LO) it read 0.22, 0.47 and 0.11 mV.

The drawn core alone passes `signoff run signoff/core.toml` (SIGNOFF PASS): zero DRC errors, an LVS match, and its own row, the DAC's full-scale step at DC on the extracted core, at least 60 mV, with 76 to 112 mV at the three corners. Of the three planted faults, rf_antiphase (pair B's RF device on RFP, in schematic and layout) gives -64.5 dB on gain_typical and base_strap (one unit's base on the RFN track) fails LVS, so both are caught. lo_units (QA_lo with 18 of its 24 units) pulls the model's IIP2 below +30 dBm on 17 of 20 samples at tt and all 20 at slow (worst 24.76 and 20.18 dBm), so iip2 fails on the patched copy and the fault is caught (see IIP2 below).

On the kept circuit (clean-clone CI of b048b27) the frozen-LO gain reads 13.56, 13.82 and 13.06 dB at tt, slow and fast against 13.05, 13.59 and 12.28 dB from the conversion transient referred to the EMF (+0.51, +0.23 and +0.78 dB). The rest of this paragraph is the previous circuit's (commit 743c76b). The noise bench also prints the conversion gain of its frozen LO points, referred to the source EMF, with the RF taken to the pins at 2.441 GHz: 13.88, 13.75 and 13.69 dB at tt, slow and fast (extracted core, estimate from .noise, build/noise_rf/tt, slow and fast). The conversion transient of the same runs gives 13.80, 13.94 and 13.30 dB referred to the EMF (14.36, 14.53 and 13.85 dB to the pins, whose 2.441 GHz amplitude is 0.838, 0.836 and 0.839 mV for the 0.894 mV EMF), so the two agree within 0.09 dB at tt but not at slow (-0.19 dB) or fast (+0.39 dB). Referred through the 1 MHz divider, as before, the frozen gain read 14.27, 14.17 and 14.06 dB (frozen_gain_quasi_static_db): the RF input is capacitive, and about 0.39 dB of the old gap of 0.47 dB at tt was that divider. Three recorded fixes did not bring the rest within 0.15 dB at every corner (doc/design_notes.md). The IF side agrees within 0.01 dB. The frozen hold sets the LO node, not the drive: the RF bases' common mode sits 8 to 18 mV lower in the held operating points than in the transient, and the held devices heat as each phase's static current sets, both of which the transient never sees. Holding the drive of the transient instead, with self-heating off in both analyses, leaves the frozen gain a uniform 0.32 to 0.35 dB above the transient at all three corners, a loss of the pairs at the LO rate that no frozen analysis holds. The noise figure may therefore be off by a few tenths of a dB either way (holding the drive, with self-heating on, gives 11.22, 10.75 and 12.12 dB; extracted core, estimate from .noise, build/noise_rf/explore/nd_tt, nd_slow and nd_fast).

`signoff run signoff/priham.toml` ends in SIGNOFF OPEN. Every row of the specification is met, iip2 included: its worst sample on the model is 36.09, 31.85 and 43.12 dBm at tt, slow and fast, and on transistors 36.59, 32.25 and 42.73 dBm (`make iip2-transistors`, doc/records/iip2_transistors.csv). The limiter's second stage now has 620 ohm loads and a 10 ohm common drop, and the larger LO swing cuts the IM2 that the pairs' offsets make at slow (design notes, Tails that match, and the IIP2 stretch attempts). Matched NMOS tails were tried first and withdrawn, because two samples at fast fell to 22.2 and 22.7 dBm on transistors, where the model read above 50 dBm; that design is on the branch mos-tails. All three planted faults are caught (lo_units now fails iip2). The project's own row model_iip2_error stays listed after three recorded attempts (4.76 dB on tt sample 3 against 3 dB), and two stretch goals are not met (the noise figure of 11 dB and the IIP2 of +40 dBm). These stay in signoff/pending with their figures, and CI prints that list.

The LO drive sits above the specification's point, which is near 1.5 to 2 times 2Vt peak, where the second harmonic is largest and flat. The lo_shape bench on the kept circuit (extracted core, limiter, bias and buffer from their schematics, run folders build/runs/lo_shape_tt, lo_shape_slow and lo_shape_fast, commit b081ac9) gives a peak drive of 3.22, 2.81 and 3.67 times 2Vt at tt, slow and fast at 27 C, which is 61, 40 and 84 % above the top of that range (a = 2.95, 2.54 and 3.42; 152.5, 131.6 and 176.8 mV of fundamental). Over -20 to 85 C the peak stays within 3.13 to 3.27, 2.71 to 2.85 and 3.59 to 3.71. The drive is that large because the 620 ohm stage-2 loads and 10 ohm common drop were chosen to hold the iip2 row at slow, where the pairs' offsets, through their own charge, make less IM2 with a larger swing (design notes, The kept design). The swing then grows 34 % from slow to fast with the process, so tt and fast carry more drive than IIP2 needs there. It costs gain: c2 is 0.190, 0.205 and 0.171 at tt, slow and fast, against 0.211 at a = 1.86 with the first landing's limiter (schematic, design notes, LO drive measured in the whole circuit). At fast, c2 falls below the limiter's own aim of 0.18, and at slow c0 moves by 2.63 % over temperature against its aim of 2 %. The previous circuit's smaller drive (480 ohm loads, a = 2.33 at tt) left two samples at slow below +30 dBm on transistors (worst 29.68 dBm, design notes, The kept design), and the work to set the drive no larger than IIP2 needs at each corner has not been done. The departure is listed in signoff/pending as lo_drive_point.

The last clean-clone CI of this round (commit 2364c0e, `git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`, 8 cores, nothing else running) exited 0: core.toml SIGNOFF PASS, priham.toml SIGNOFF OPEN with only model_iip2_error (after three attempts) and the stretch rows failing, all listed, and 56 tests passed. **It took 33.4 minutes and 208.6 CPU-minutes (205.4 user, 3.2 system), over both the 30 minutes and the 200 CPU-minutes that CI should keep**; that is listed in signoff/pending as ci_budget. The rows took 1447 s and the two planted faults 524 s. A later clean-clone CI of b081ac9, which changed only the datasheet, exited 0 with the same verdicts and 56 tests passed in 25.7 minutes and 160.9 CPU-minutes (9484 s user, 169 s system, `/usr/bin/time -v`, 8 cores, nothing else running): core.toml 12 s, priham.toml 1515 s, of which the two planted faults took 385 s. The clean-clone CI of 024a4b8, which changed only documents and the project's own rows of signoff/pending, then took 26.9 minutes and 166.4 CPU-minutes (9807 s user, 177 s system) with the same verdicts and 56 tests passed: core.toml 11 s, priham.toml 1588 s, of which the planted faults took 454 s. The circuit and benches were the same in all three runs, so the difference is the machine's, not a cut. The table below is still the run of 2364c0e, because the later runs' CPU time was not split by bench. The clean-clone CI of 9400fe3 the same afternoon, before the model-deck and shorter-trim cuts, took 34.4 minutes and 215 CPU-minutes, and the one of c875d89 the day before 32.1 minutes and 204.7 CPU-minutes; this afternoon every bench but trim took 8 to 36 % more CPU time than then. Two things set the time (design notes, CI within its budget): signoff starts the project's own rows after the specification's, so the six coherent microseconds of iip2_error start near 870 s and end the rows alone, and the planted fault lo_units reruns the iip2 row's 60 runs four at a time (about 34 s each). CPU time of each bench in that run, from its run folders' file times:

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| trim | 20 samples | 48.5 | 2.7 min |
| iip2_error | 6 (tt samples 1 to 4, slow samples 1 and 2) | 43.4 | 7.6 min |
| iip2 | 61 (20 samples at 3 corners, and tt without mismatch for charge_record_current) | 32.6 | 0.8 min |
| vce | 12 (3 corners, 4 supply and temperature points) | 14.4 | 1.4 min |
| model | 3 corners | 12.6 | 4.4 min |
| conversion | 3 corners | 5.4 | 1.9 min |
| noise | 3 corners | 4.9 | 2.1 min |
| lo_drive | 3 corners | 4.6 | 1.7 min |
| rf_cm | 3 corners | 4.5 | 1.6 min |
| supply | 1 | 0.3 | 0.3 min |
| stability | 3 corners | under 0.1 | under 0.1 min |
| fault lo_units: iip2 on the patched copy | 60 | 33.8 | 0.8 min |
| fault rf_antiphase: conversion on the patched copy | 1 | 1.9 | 1.9 min |

## Set-up

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT` and the tools below on the path:

| command | what it does |
|---|---|
| `make sim` | netlists every schematic with xschem and runs the whole circuit at typical, printing its conversion gain |
| `make check` | runs the product Tcl tests (the test command; it ends with `N passed, N failed`) |
| `make BENCH CORNER=slow` | runs one bench at one corner (benches are listed below) |
| `make layout` | draws the core with Magic (build/layout/core.gds) |
| `make extracted` | extracts the drawn core with `signoff extract` and merges its parallel MOS units (build/layout/core_merged.spice), the netlist that every bench simulates |
| `make signoff` | runs the whole sign-off, every bench at every corner |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make offset-spread` | runs the untrimmed offset on 200 fixed-seed samples, outside CI |
| `make model` | compiles the Verilog-A model (model/priham.va) with OpenVAF into build/model/priham.osdi |
| `make model-check` | runs the whole circuit's two-tone IIP2 on transistors at tt, three mismatch samples and one without mismatch, beside the 200 ns record that was checked against it, outside CI (about 25 CPU-minutes) |
| `make iip2-transistors` | runs the whole circuit's two-tone IIP2 on transistors and the model's IIP2 on 20 samples at tt, slow and fast and writes doc/records/iip2_transistors.csv, outside CI (about 330 CPU-minutes, `IIP2_CORES=6` by default) |
| `make iip2-tail-step` | runs the two tones on the nominal circuit with one tail device stepped, at tt and slow, for each case of the mechanism runs, outside CI (about 6 CPU-minutes a run) |
| `make iip2-pair-step` | the same with one unit of pair A's LO device at area 2, with the tail devices, with ideal sinks and ten times slower, outside CI |
| `make charge` | measures the model's charge term on the nominal circuit at tt, slow and fast (model bench in error mode, as it is, with a pair-unit step and with a tail step) and writes model/charge.csv, outside CI (9 runs, about 65 CPU-minutes) |
| `make iip2-mechanism` | runs the two-tone IIP2 on six samples with the HBT draws of one device group at a time (benches/scripts/iip2_groups.tcl), outside CI (about 250 CPU-minutes) |
| `make ports` | measures the RF, LO and IF port figures for the datasheet into doc/records/ports.csv, outside CI |
| `make leakage` | measures LO and 2LO at the RF pins (20 samples), the current from each supply and the power-up time into doc/records/leakage.csv, outside CI |
| `make sweeps` | runs the datasheet's gain and noise sweeps over LO drive and temperature into doc/records, outside CI |
| `make records SIGNOFF_RUN=DIR` | writes the trim and IIP2 records from the run folders of a sign-off run |
| `make plots` | draws the datasheet's plots from doc/records with gnuplot, and doc/core_layout.png from the core's GDS |

The project needs ngspice 45, xschem, Magic, Netgen, OpenVAF, KLayout's Python module (in `$PYTHON_EXE`), tclsh 8.6 with tcllib, GNU make and `signoff`, the sign-off command installed on this machine. `make plots` also needs gnuplot (Debian's gnuplot-nox), which CI does not use. `signoff run signoff/priham.toml` judges every row of the specification, and `signoff run signoff/core.toml` judges the drawn core alone (DRC, LVS and its own row). The last line of each is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages it uses, builds the netlists and the model, draws and extracts the core, runs `make check` and then `signoff run` on every configuration in signoff/.

## Ports

| pin | function |
|---|---|
| VCC | 2.5 to 2.9 V supply |
| VSS | ground and substrate |
| VDIG | 1.08 to 1.32 V logic supply of the TRIM input inverters |
| IREF | 50 uA reference current into the pin at 27 C, PTAT and tracking the rsil sheet resistance |
| LOP, LON | 1.220 GHz LO, AC-coupled and terminated inside (100 ohm differential), 0.6 V peak differential EMF nominal |
| RFP, RFN | 2.441 GHz RF, DC-coupled to the pair bases; the source must be DC-continuous between the pins |
| IFP, IFN | IF output into the baseband filter input, 10 kohm differential with 2 pF per pin |
| TRIM[5:0] | offset trim code, offset binary (100000 is the middle) |

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols: lo_limiter, bias, core (pairs, tails, loads, trim_dac), if_buffer |
| spice/ | the hand-written top level priham.spice and one estimated wire-load file per undrawn block |
| layout/ | one Magic Tcl script per drawn block (pairs, tails, loads, trim_dac) and core.tcl, which places and wires them; pcells.py writes the kit's KLayout PCells to GDS, plot.py draws the layout picture, and merge_extracted.tcl merges the parallel MOS units of the extracted core for the benches (`make extracted`) |
| benches/ | ngspice decks, one per bench, the shared fixture (sources and the baseband filter load), and the Tcl benches and post scripts that signoff runs (benches/scripts) |
| model/ | the Verilog-A model of the mixer, and the record of its charge term (charge.csv, generated by `make charge` with records/charge.tcl) |
| lib/ | the Tcl libraries that the scripts source: measurements (offset, noise folding, worst-case pick), the model's parameter extraction, netlist reading and the entry of post scripts |
| trim/ | the production trim (trim.tcl), the search of TRIM[5:0] that an integrator runs on the tester |
| records/ | the writers of model/charge.csv and doc/records, each named by the make target that runs it (records.tcl serves `make records` and `make sweeps`) |
| tests/ | the Tcl tests and their inputs (tests/cases), and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (priham.toml for the rows, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the plots and their gnuplot scripts (doc/plots), and the run records they are drawn from (doc/records, each generated by the make target named in its first line) |

## Benches

Every bench is a plain ngspice deck (or a Tcl command) named in signoff/priham.toml, and `make NAME CORNER=tt` runs one of them. The RF comes from a floating 100 ohm differential source, the LO from 100 ohm differential, IREF from the PTAT-over-rsil reference current, and IFP and IFN drive the baseband filter input. The core is simulated from its extracted layout in every bench, and the transients use KLU.

| bench | method | figures |
|---|---|---|
| conversion | -60 dBm tone at 2.441 GHz, nominal LO; least-squares fit of DC and the 1 MHz IF over 0.2 us after 0.1 us, and coherent Fourier of the RF pin voltage | gain_db, lo_rf_dc_mv |
| lo_drive | LO 3 dB below, at and 3 dB above nominal; the tone sits 20 MHz above 2LO so that one coherent IF period is 50 ns | gain_change_db |
| noise | 32 frozen LO phases, .noise and .ac at 1 MHz each, folded in benches/scripts/noise_post.tcl | nf_dsb_db (estimate from .noise), frozen_gain_db |
| noise_shares | one .noise at the balanced LO phase, grouped by block in benches/scripts/noise_shares.tcl | tap_share_pct, source_share_pct |
| trim | production trim on each mismatch sample (benches/scripts/trim_bench.tcl) | offset_before_mv, offset_after_mv, trim_code |
| model | benches/scripts/model_bench.tcl -mode gain: the conversion record of the whole circuit, the model's parameters from it and from the core at DC, then the model with the same tone | gain_error_db, circuit_gain_db, model_gain_db |
| iip2 | benches/scripts/model_bench.tcl -mode iip2, for each mismatch sample: a 35 ns whole-circuit transient for the drive and the LO at the RF pins, AC for the loads, the whole circuit at DC with its LO node, RF pins and outputs held for the sample's offsets, tails and load mismatch, a check that every deck carries the same draws, the charge term from model/charge.csv, then the model with one tone and with two tones at 2LO + 5 and 6 MHz | iip2_dbm, pair_offset_difference_mv, tail_difference_pct, charge_record_matches |
| iip2_error | benches/scripts/model_bench.tcl -mode error, for tt samples 1 to 4 and slow samples 1 and 2: the iip2 mode's model figure, then the two tones on the whole circuit for one coherent microsecond | iip2_dbm, iip2_circuit_dbm, iip2_error_db, both IM2 phasors |
| charge_nominal, charge_pair, charge_tail (benches/model/charge.toml) | benches/scripts/model_bench.tcl -mode error -charge off on the nominal circuit, as it is, with X346 at area 2 and with X419 at area 1.1, for records/charge.tcl, outside CI | the same |
| iip2_circuit (benches/model) | the two tones on the whole circuit, one coherent microsecond, the IF pole from AC probes at the corner's operating point, and the area factor of every pair and tail device printed, outside CI | iip2_circuit_dbm |
| iip2_circuit_short (benches/model) | the same from 200 ns with the tones at 2LO + 15 and 20 MHz, which missed the coherent microsecond by up to 7.7 dB and is not used | iip2_circuit_dbm |
| iip2_tail_step (benches/model/mechanism) | the two tones on the nominal circuit with one tail device at area 1 or 1.1, and switches for ideal tails, the pairs' beta and base resistance and a ten times slower LO path, outside CI | iip2_circuit_dbm, im2_re_uv, im2_im_uv, tail currents |
| iip2_groups (benches/model/mechanism.toml) | benches/scripts/iip2_groups.tcl: each HBT's area factor read from the sample, then the two tones with the kit's nominal libraries and one group's area factors set back by alter | iip2_GROUP_dbm |
| supply | transient with the LO on, mean over 24 LO periods | current_ma |
| vce | LO 3 dB above nominal, -30 dBm tone on 2LO at four phases; every HBT's largest Vce and Vbc (benches/scripts/vce_post.tcl writes hbt_listing.txt) | vce_max_v, vbc_max_v |
| stability | loop gain of the base-current helper loop by Middlebrook's method, and VBN settling at power-up | phase_margin_deg |
| rf_cm | IF offset for a 3 mV pair offset with a floating source and with each pin at 50 ohm to AC ground, code kept | offset_shift_mv |
| lo_shape | whole circuit, drive taken as the LO node less the RF bases' common mode, at 27, -20 and 85 C | a, c2, c0 of the drive |
| buffer_gain | IF buffer into its load at 1 MHz | gain_db |
| dac_step | core at DC, codes 000000, 011111, 100000 and 111111 | full_scale_mv, lsb_mv |
| conversion_record | the conversion bench's least-squares fit over 0.2, 0.3 and 0.4 us from 100, 150 and 200 ns against a coherent 1 us record | gain_1us_db and each fit's error |
| core_mix | the core alone with bench stand-ins (benches/blocks/blocks.toml, outside CI) | gain_db |
| dac (core.toml) | the drawn core alone at DC, codes 000000 and 111111, with bench stand-ins for the bias | full_scale_mv |
| offset_spread (benches/spread) | untrimmed offset at the middle code after 80 ns, 2.7 V, 27 C | offset_mv |
| unit_vbe (benches/spread) | 96 npn13G2 units at 62 uA in one sample | unit_vbe_sigma_mv |

## Block runs

`signoff run` runs only the benches that a row of the specification uses, so the block runs below are make targets. Each was run once with `signoff sim signoff/priham.toml NAME --corner tt` with the core extracted. lo_shape was run on the kept circuit (run folder build/runs/lo_shape_tt, commit b081ac9). The other rows were run on the previous circuit, with 480 ohm limiter loads (run folder build/runs/blocks_tt), and were not run again. buffer_gain, dac_step and stability do not use the limiter, but noise_shares does.

| run | figure at tt |
|---|---|
| lo_shape | drive a = 2.95 (fundamental 152.5 mV), peak 3.22, c2 = 0.190, c0 = 0.250 at 27 C; c0 within 1.42 % over -20, 27 and 85 C |
| buffer_gain | -0.44 dB into 10 kohm and 2 pF per side, 0.78 mA (bias from a bench stand-in) |
| dac_step | full scale 87.6 mV, 2.78 mV per step, middle step within 0.001 mV of one step, 0.47 V least unit drain voltage (bias from bench stand-ins) |
| noise_shares | centre-tap resistors 1.0 % and the 100 ohm source 45 % of the IF noise at the balanced LO phase |
| stability | phase margin 85.1 degrees; VBN settles 130 ns after a 200 ns supply ramp |

## Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges, with `make crossings` (benches/crossings/crossings.toml, extracted core, run folder build/crossings). Every block works at every crossing, so no crossing needed a row of its own. The table is the previous circuit's, with 480 ohm limiter loads. `make crossings` has not been run again on the kept circuit, whose drive is larger.

| block (bench) | slow, cold, 2.5 V | fast, hot, 2.5 V | slow devices, fast passives, 2.5 V, -20 C | fast devices, slow passives, 2.9 V, 85 C | judged against | met |
|---|---|---|---|---|---|---|
| limiter (lo_shape) | a = 2.02, c2 = 0.215 | a = 2.67, c2 = 0.194 | a = 2.40, c2 = 0.202 | a = 2.26, c2 = 0.212 | c2 of 0.18 or more, c0 within 2 % over temperature | yes |
| bias (stability) | 85.6 deg, 150 ns | 84.0 deg, 127 ns | 84.3 deg, 151 ns | 85.4 deg, 109 ns | bias_stability, 45 degrees | yes |
| core at DC (dac_step) | full scale 72.3 mV, drain 0.30 V, tail 0.49 V | 105.4 mV, 0.43 V, 0.61 V | 73.6 mV, 0.29 V, 0.48 V | 104.4 mV, 0.65 V, 1.02 V | 4.5 sigma of the untrimmed offset; tail of 0.35 V or more | yes |
| buffer (buffer_gain) | -0.45 dB | -0.44 dB | -0.40 dB | -0.50 dB | gain budget of the conversion rows | yes |
| whole circuit (conversion) | 14.53 dB | 13.82 dB | 14.18 dB | 14.35 dB | gain_corners, 10 dB | yes |

## Trim

The production trim is `trim/trim.tcl`, run on every mismatch sample by the trim bench (`benches/scripts/trim_bench.tcl`). At 27 C and 2.7 V, with the LO on and the RF port terminated, it sets TRIM[5:0] by successive approximation on the sign of the IF offset (six steps from the middle code), measures the two neighbouring codes and keeps the code with the smallest offset. It then measures the offset with that code at 2.5, 2.7 and 2.9 V and at -20, 27 and 85 C, and reports the largest. The offset is the mean of v(IFP) - v(IFN) over whole LO periods, extrapolated to its settled value: each run is judged by three equal blocks of whole LO periods at its end, whose means form a geometric series as the IF pole's 15 ns settles the last of the error (measure::settled_offset). The bench runs the first point from the operating point for 92 LO periods and starts every later point from a settled state of every node, shifted by the change of the LO-off operating point: a code step for 15 periods (50 for the first), a supply step for 30 and a new temperature, from the same code at 27 C, for 72. On tt samples 1 to 3 every checked point reads within 0.015 mV of runs of 250 periods from the operating point, where the bench before read up to 0.078 mV off at 85 C (design notes, Trim points judged at their settled value).

One step of the code moves the IF offset by 2.78 mV at tt and the full scale is +-87.6 mV (dac_step, extracted core), which shrinks with temperature like every offset term (+-72.3 mV at the slow crossing). `make offset-spread` gave an untrimmed offset of mean +0.06 mV and sigma 9.9 mV over 200 fixed-seed samples, from -25.7 to +27.8 mV (extracted core, tt, run folder build/offset_spread), so the range covers 8.9 sigma about zero on either side. The design notes break the sigma down by source.

## Model

model/priham.va is the specification's OpenVAF model: two tanh pairs with input offsets, tail currents and slope factors, the loads with their mismatch, IF pole and resting current, the centre taps, the RF input's capacitance between the pins (c_in) and the followers' gain. Each pair's current is scaled over the LO period by its own Fourier series of nine harmonics about its mean (mac1 to mas9 and mbc1 to mbs9), measured from the summed collector currents of that pair's 48 devices. The LO drive is the measured LO node less the RF bases' common mode, given as a Fourier series of nine harmonics, and each pair takes its own share of the LO that reaches the RF pins differentially (u0 to us9, RFP less RFN with the RF off), so pair A's drive is the LO node less RFP and pair B's the LO node less RFN. OpenVAF models are continuous-time only, so the drive is a sum of cosines of `$abstime` and the model uses no event functions. benches/scripts/model_bench.tcl takes every parameter from runs of the circuit at the corner and sample that signoff gives it (the design notes list which run measures which). Every one of its decks holds the whole circuit in the same instance order, so that the kit draws the same mismatch in each, and prints the area factor of every pair and tail device; the bench refuses a run in which any deck's draws differ from the whole circuit's record. It writes the parameters as a `.model` line into its run folder, and runs the model through the fixture's 100 ohm source. Its measurements (tone phasors, least-squares fits, the drive's series, each pair's balance from a DC sweep, the loads, IIP2) are in lib/extract.tcl, with Tcl tests.

The model's quasi-static pairs leave out IM2 that the transistors make through their charge, so the model adds it as a current at its outputs, i_ch = (g_0 + g_d (d_a - d_b) + g_t (it_a - it_b) / mean) v_pins^2, the charge term. `make charge` measures its coefficients at tt, slow and fast on the nominal circuit, by the model bench in error mode with the term off: as it is, with one unit of pair A's LO device at area 2 (the offset difference moves by about 1.1 mV) and with one tail device at area 1.1 (the tails' difference moves by about 1.1 %). Each run's transistor IM2 less the model's, per square volt of the tones at the pins, goes into model/charge.csv (generated by records/charge.tcl, and naming an MD5 print of the circuit it was measured on), and the model bench turns it into g through each sample's own load. The sample's own offset and tail differences come from its DC sweep, so no coefficient is fitted to a sample. The own row charge_record_current checks on every sign-off that the record names the circuit that the iip2 bench simulates; a planted fault's copy uses the design's record as it is.

On the sign-off run the model's gain was 0.535, 0.489 and 0.585 dB above the transistors' (extracted core) at tt, slow and fast. Two causes were found and are now measured into the model. The pairs' current swings by about 10 % at LO and again at 2LO over the LO period, because VBN carries the LO and the tail nodes' capacitance charges as they follow it, and the model took a constant tail. ngspice's AC analysis also gets the self-heating HBTs' output conductance wrong, so the AC probe put the load about 2 % above what the IF sees with the LO running. The model bench now sums the pair devices' collector currents in its whole-circuit transient, and in gain mode it measures the load, its pole and the followers with a 1 MHz current into the outputs while the LO runs. With the RF input's capacitance (196.5, 204.8 and 188.5 fF at tt, slow and fast, AC at the operating point) the model's pins carry 0.837 mV for the transistors' 0.838 mV at tt. On the previous circuit (480 ohm limiter loads) the model's gain was then 0.075, 0.043 and 0.110 dB below the transistors' (model bench, model and extracted core, nominal circuit, run folders build/model_gain/after_tt, after_slow and after_fast). On the kept circuit it is 0.134, 0.106 and 0.178 dB below (clean-clone CI of 2364c0e, results table). About 0.08 dB of the transistors' gain at tt is lost at 2.441 GHz inside the pairs (the design notes give the runs), which the model leaves out.

The transistors' own IIP2 is the reference. `make iip2-transistors` runs the two tones on the whole circuit for one coherent microsecond on 20 samples at each corner (extracted core) and the model's iip2 bench on the same samples, and doc/records/iip2_transistors.csv holds both, a row a corner and sample. Each corner runs into a folder of its own, so that one corner can be run again alone (`make iip2-transistors IIP2_CORNERS=tt`), and the record is written from all three. Every sample's two runs printed the same area factors for all pair and tail devices, which the record writer checks. On the kept circuit tt was run in this round (build/iip2_transistors/tt, commit of this round's CI, with the model bench's DC sweep of the ends from the resting level, which gives the same figures) and slow and fast in the round before (build/iip2_transistors, commit 965d554; the circuit is the same).

| corner | transistors, worst of 20 | transistors, median | model, worst of 20 | model, median | model minus transistors | model within 3 dB |
|---|---|---|---|---|---|---|
| tt | 36.59 dBm | 43.62 dBm | 36.09 dBm | 43.64 dBm | -7.49 to +3.86 dB | 16 of 20 |
| slow | 32.25 dBm | 38.34 dBm | 31.85 dBm | 39.12 dBm | -7.51 to +4.94 dB | 17 of 20 |
| fast | 42.73 dBm | 51.10 dBm | 43.12 dBm | 50.76 dBm | -20.57 to +5.16 dB | 14 of 20 |

No sample falls below +30 dBm on transistors at any corner. The model's worst and median of 20 sit within 0.8 dB of the transistors' at every corner, and it falls and rises with the corner as they do. Sample by sample it is within 3 dB on 47 of 60 runs. The largest errors are on samples whose IM2 nearly cancels (fast sample 3: 78.65 dBm on transistors, 58.08 dBm on the model). Sample 6 is the one where the model reads optimistic by more than 3 dB at every corner (3.86, 4.94 and 4.46 dB high at tt, slow and fast; transistors 40.13, 37.03 and 44.41 dBm). The own row model_iip2_error (tt samples 1 to 4, within 3 dB) is not met after three recorded attempts (4.76 dB on sample 3, which makes little IM2), and model_iip2_error_slow (slow samples 1 and 2) is met with 0.63 dB. The previous circuit's record (480 ohm limiter loads, commit 743c76b) is in the design notes.

Runs of the nominal circuit with one device stepped name the mechanism as far as they go. A tail step (`make iip2-tail-step`): the pairs themselves turn a tail current difference into IM2 much as the model's equations do, but the tail devices' charge adds four to five times as much, falls by about 10 dB when every charge is ten times slower, and grows by 4.7 dB from tt to slow; the pairs' base current and base resistance play no measurable part. A pair-unit step (`make charge`, `make iip2-pair-step`): the transistors turn a pair offset into IM2 of the other sign from the model's tanh pairs, 1.6 times as large at tt, 4.7 times at slow and 0.5 times at fast; with ideal tails it is much the same, and ten times slower it takes the model's sign and about its size, so that part is the pairs' own charge. The design notes give every run, the three attempts at the model and those made before the draw repair on other draws, and what was not run.

The planted fault lo_units (QA_lo with 18 of its 24 units, in schematic and layout) adds 7.4 mV to pair A's offset. On the kept circuit the model's IIP2 falls below +30 dBm on 17 of 20 samples at tt and all 20 at slow (worst 24.76 and 20.18 dBm) and on none at fast (worst 32.06 dBm), because the transistors, and the model, turn an offset into about a quarter as much IM2 at fast as at tt (the fault run of the clean-clone CI of c875d89). The iip2 row fails on the patched copy, so the fault is caught.

## Layout

The core (pairs, tails, loads and trim DAC) is drawn by layout/core.tcl from the four block scripts, 220 x 320 um. It passes the kit's DRC and matches its schematic in LVS (signoff/core.toml).

![Core layout](doc/core_layout.png)

The picture is made by `make plots` (layout/plot.py) from build/layout/core.gds.

| block | arrangement |
|---|---|
| pairs | 96 npn13G2 units in a 12 x 8 common-centroid array inside a ring of 44 dummies; each device has 3 units in every row and 2 in every column and its centroid at the centre; the RF, output and tail buses twist at the array's axis |
| tails | three Nx=10 transistors a side in two rows (A B A over B A B), their degeneration resistors as four segments each with end dummies |
| loads | the two rsil loads as eight interleaved segments each with end dummies; the bleed transistors as 46 fingers of one device, P and N alternating in pairs, the diode at the centre |
| trim DAC | 72 units of 7u/4u (the master's 9 and bit k's 2^k) in a 13 x 7 array with dummies, every bit centred |

The extracted capacitance of each pair of nets matches within 0.5 % in the array (RFP 32.62 and RFN 32.77 fF, OUTP 33.01 and OUTN 33.04 fF, TAILA 29.20 and TAILB 29.15 fF, block extraction). The array's tracks add 177 fF to the LO node and 39 fF from LO to each RF pin, which the shaping and neutralising capacitors in the limiter and the top level allow for. The benches simulate Magic's extraction with the DAC's and bleeds' parallel units merged into one device each and the shorted dummies dropped (layout/merge_extracted.tcl), which gives the same gain as the unmerged netlist to 0.0001 dB in 2.5 instead of 6.0 minutes (conversion, tt, before KLU).



## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise. The noise bench measures the LO-node waveform in a transient, holds the LO node at 32 phases of it, and runs .noise and .ac at 1 MHz at each, and a second .ac at 2.441 GHz for the pin voltage per unit EMF there. White sources count by the mean of their output noise over the phases (Parseval), and the reference is the source noise converted from both sidebands of the LO's second harmonic. The signal and the source's own noise converted from those sidebands are referred to the RF pins at 2.441 GHz (the 1 MHz transfer from the pins to the IF scaled by the pin voltage at 2.441 GHz, phase by phase), because the input is capacitive (25.9 - j330 ohm between the pins at 2.441 GHz, about 4.2 kohm at 1 MHz). The source's baseband noise, which reaches the IF through c0, and every other term stay at 1 MHz. The folding also counts the source at 290 K from its own output density: ngspice 45 makes the fixture's resistors, written with temp=16.85, noise at 317 K at every circuit temperature, though their resistance takes 16.85 C. With both, the estimate is 11.80, 11.59 and 12.43 dB at tt, slow and fast (extracted core, estimate from .noise, build/noise_rf/tt, slow and fast), against 11.53, 11.32 and 12.17 dB from the 1 MHz analysis alone. The RF referral adds 0.33 to 0.38 dB and the 290 K source takes off 0.07 to 0.11 dB. No source is separated as baseband-only, so sources that exist only at baseband are also counted by their Parseval mean, which makes the estimate conservative, and the other sidebands of the source and the device sources on the RF side are counted at 1 MHz, which overstates them a little (under 0.02 dB at tt for the source).
