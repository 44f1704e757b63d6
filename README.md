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
 RFP, RFN -------|------------------->  |  trim_dac 63 x 0.8 uA <-------+-- TRIM[5:0] (VDIG)
                 |                      +-------------------------------+
 IREF ---> bias (mirror master, base-current helper): VBN, IBP, IBD to every block
 LOB (antiphase LO) ---> 30 fF to each RF pin, cancelling the LO that the pair emitters couple into the RF bases
```

## Results

Every figure below comes from the schematic (transistors, estimated wire loads), run with `signoff sim signoff/priham.toml BENCH --corner CORNER` or by CI's `signoff run`. The core is not drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built yet.

| row of the specification | limit | tt | slow | fast | from | run |
|---|---|---|---|---|---|---|
| conversion gain, transistors at typical | at least 13 dB | 14.15 dB | | | schematic | CI, conversion |
| conversion gain, every corner (extracted core once drawn) | at least 10 dB | 14.15 dB | 13.81 dB | 13.87 dB | schematic (core not drawn yet) | CI, conversion |
| gain change, LO 3 dB below to 3 dB above nominal | at most 1.5 dB | 0.077 dB | 0.086 dB | 0.040 dB | schematic | CI, lo_drive |
| DSB noise figure, estimate from .noise | at most 14 dB (stretch 11 dB) | 11.97 dB | 12.39 dB | 12.19 dB | schematic, estimate from .noise | CI, noise |
| offset after trim, 20 mismatch samples, 2.5 to 2.9 V and -20 to 85 C | at most 4 mV | 1.45 mV (worst sample) | | | schematic | CI, trim |
| offset before trim, 20 mismatch samples | reported | 1.40 to 39.6 mV | | | schematic | CI, trim |
| IIP2 on the model | at least +30 dBm (stretch +40 dBm) | not built | | | | pending |
| supply current at typical | at most 9 mA | 6.94 mA | | | schematic | CI, supply |
| largest Vce of any HBT, LO +3 dB, 2.5 and 2.9 V, -20 and 85 C | at most 1.4 V | 1.314 V | 1.315 V | 1.304 V | schematic | CI, vce |
| model against transistors, conversion gain | within 1 dB | not built | | | | pending |
| phase margin of the base-current helper loop | at least 45 deg | 85.1 deg | 85.6 deg | 84.0 deg | schematic | CI, stability |
| offset shift between a floating and a centre-tapped RF source, 3 mV pair offset (the project's own row) | at most 1.2 mV | 0.23 mV | 1.03 mV | 0.61 mV | schematic | CI, rf_cm |

The first CI run of the whole circuit lost one of the noise bench's 32 frozen-LO points at the fast corner. The bench was mended (see doc/design_notes.md), and the noise figures above come from the CI run after that mend, which gave the same values as `make noise` at each corner. Whatever is not met or not built yet is listed in signoff/pending, which CI prints; `signoff run` ends in SIGNOFF OPEN while those rows stand.

The last two CI runs took 23 to 24 minutes on 8 cores and 176 to 183 CPU-minutes, so a 2-core machine needs about 95 minutes. The times below are each bench's runs in the first of those two, read from their run folders.

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| trim | 20 samples | 115.1 | 6.4 min |
| conversion | 3 corners | 25.2 | 8.7 min |
| vce | 12 (3 corners, 4 supply and temperature points) | 20.4 | 2.4 min |
| lo_drive | 3 corners | 6.5 | 2.3 min |
| rf_cm | 3 corners | 4.8 | 1.7 min |
| noise | 3 corners | 4.1 | 1.7 min |
| supply | 1 | 0.4 | 0.4 min |
| stability | 3 corners | under 0.1 | under 0.1 min |

## Set-up

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT` and the tools below on the path:

| command | what it does |
|---|---|
| `make sim` | netlists every schematic with xschem and runs the whole circuit at typical, printing its conversion gain |
| `make check` | runs the product Tcl tests (the test command; it ends with `N passed, N failed`) |
| `make BENCH CORNER=slow` | runs one bench at one corner (benches are listed below) |
| `make signoff` | runs the whole sign-off, every bench at every corner |

The project needs ngspice 45, xschem, tclsh 8.6 with tcllib, GNU make and `signoff`, the sign-off command installed on this machine. `signoff run signoff/priham.toml` judges every row of the specification; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the Debian packages it uses, builds the netlists, runs `make check` and then `signoff run` on every configuration in signoff/.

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
| benches/ | ngspice decks, one per bench, and the shared fixture (sources and the baseband filter load) |
| tcl/ | measurements and scripts: offset, noise folding, worst-case pick, production trim, Vce listing |
| tests/ | the Tcl tests and their inputs (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |

## Benches

Every bench is a plain ngspice deck (or a Tcl command) named in signoff/priham.toml, and `make NAME CORNER=tt` runs one of them. The RF comes from a floating 100 ohm differential source, the LO from 100 ohm differential, IREF from the PTAT-over-rsil reference current, and IFP and IFN drive the baseband filter input.

| bench | method | figures |
|---|---|---|
| conversion | -60 dBm tone at 2.441 GHz, nominal LO; coherent Fourier of the IF and of the RF pin voltage over 1 us after 0.1 us | gain_db, lo_rf_dc_mv |
| lo_drive | LO 3 dB below, at and 3 dB above nominal; the tone sits 20 MHz above 2LO so that one coherent IF period is 50 ns | gain_change_db |
| noise | 32 frozen LO phases, .noise and .ac at 1 MHz each, folded in tcl/noise_post.tcl | nf_dsb_db (estimate from .noise) |
| noise_shares | one .noise at the balanced LO phase, grouped by block in tcl/noise_shares.tcl | tap_share_pct, source_share_pct |
| trim | production trim on each mismatch sample (tcl/trim_bench.tcl) | offset_before_mv, offset_after_mv, trim_code |
| supply | transient with the LO on, mean over 24 LO periods | current_ma |
| vce | LO 3 dB above nominal, -30 dBm tone on 2LO at four phases; every HBT's largest Vce and Vbc (tcl/vce_post.tcl writes hbt_listing.txt) | vce_max_v, vbc_max_v |
| stability | loop gain of the base-current helper loop by Middlebrook's method, and VBN settling at power-up | phase_margin_deg |
| rf_cm | IF offset for a 3 mV pair offset with a floating source and with each pin at 50 ohm to AC ground, code kept | offset_shift_mv |
| lo_shape | limiter and bias with a stand-in core load at -20, 27 and 85 C | a, c2, c0 of the drive |
| buffer_gain | IF buffer into its load at 1 MHz | gain_db |
| dac_step | core at DC, codes 000000, 011111, 100000 and 111111 | full_scale_mv, lsb_mv |
| core_mix | the core alone with bench stand-ins (benches/blocks/blocks.toml, outside CI) | gain_db |

## Block runs

`signoff run` runs only the benches that a row of the specification uses, so the block runs below are make targets and were run by hand, each with `make NAME CORNER=tt` on the schematic.

| run | figure at tt |
|---|---|
| lo_shape | drive a = 2.23, c2 = 0.209, c0 = 0.358, 0.359 and 0.358 at 27, -20 and 85 C (stand-in core load) |
| buffer_gain | -0.44 dB into 10 kohm and 2 pF per side, 0.78 mA |
| dac_step | full scale -46.4 mV, 1.47 mV per step, 0.45 V least unit drain voltage |
| noise_shares | centre-tap resistors 1.0 % and the 100 ohm source 46 % of the IF noise at the balanced LO phase |
| stability | VBN settles 130 ns after a 200 ns supply ramp |

## Trim

The production trim is `tcl/trim_bench.tcl`, run on every mismatch sample. At 27 C and 2.7 V, with the LO on and the RF port terminated, it sets TRIM[5:0] by successive approximation on the sign of the IF offset (six steps from the middle code), measures the two neighbouring codes and keeps the code with the smallest offset. It then measures the offset with that code at 2.5, 2.7 and 2.9 V and at -20, 27 and 85 C, and reports the largest. The offset is the mean of v(IFP) - v(IFN) over whole LO periods.

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise. The noise bench measures the LO-node waveform in a transient, holds the LO node at 32 phases of it, and runs .noise and .ac at 1 MHz at each. White sources count by the mean of their output noise over the phases (Parseval), and the reference is the source noise converted from both sidebands of the LO's second harmonic. No source is separated as baseband-only, so sources that exist only at baseband are also counted by their Parseval mean, which makes the estimate conservative.
