# Priham receive mixer

Priham is the I-channel receive mixer of a 2.4 GHz body-area radio, built on IHP SG13G2. It is a bipolar harmonic mixer: the 2.441 GHz RF mixes with the second harmonic of a 1.220 GHz LO down to a 1 MHz IF. The LO fundamental cancels in the core and the LO sits an octave below the RF band, so leakage at the LO frequency cannot self-mix into the baseband. The 2LO that reaches the RF pins can, if your front end reflects it, and the RF port section gives its level. You supply a differential LO, a DC-continuous differential RF source, a PTAT reference current and a six-bit offset trim code, and you get a differential IF voltage that drives your baseband filter directly.

## Block diagram

```
 LOP, LON --> lo_limiter (two CML stages, followers, 200 ps shaping pole) --LO--> core
                   |  RFB (replica of the LO node's DC level)                      |
                   +-- 2 x 2.08 kohm centre taps --> RFP, RFN <-- your RF source   |
 RFP, RFN -----------------------------------------------------------------> core
   core: two npn13G2 pairs (QA_rf on RFP, QB_rf on RFN, QA_lo and QB_lo on LO),
         their tails, rsil loads with PMOS bleeds and the IF filter capacitor,
         and the 6-bit trim DAC (TRIM[5:0], VDIG levels)
 core OUTP, OUTN --> if_buffer (sg13_hv source followers) --> IFP, IFN
 IREF --> bias (mirror master with base-current helper) --> every block
```

Each pair's transconductance is even in the LO, so each collector node carries exactly its tail current at every LO phase, and only the RF mixed with the LO's even harmonics reaches the IF. The drawn core (pairs, tails, loads and trim DAC) is a common-centroid layout of 220 x 320 um.

## Ports

| pin | direction | level | notes |
|---|---|---|---|
| VCC | supply | 2.5 to 2.9 V | 6.8 mA at 2.7 V, 27 C |
| VSS | ground | 0 V | ground and substrate |
| VDIG | supply | 1.08 to 1.32 V | supplies only the TRIM input inverters; under 40 nA |
| IREF | current input | 50 uA at 27 C into the pin, PTAT, tracking the rsil sheet resistance | the pin sits at 1.45 to 1.68 V |
| LOP, LON | input | 1.220 GHz, 0.6 V peak differential EMF from 100 ohm, nominal; 3 dB either way is allowed | AC-coupled and terminated inside |
| RFP, RFN | input | 2.441 GHz, small signal | DC-coupled to the pair bases at 1.39 to 1.79 V; see the RF port below |
| IFP, IFN | output | 1 MHz IF, common mode 0.88 to 1.08 V at the slow, tt and fast corners | drives 10 kohm differential with 2 pF on each pin. The common mode follows VCC and falls as the temperature rises, so it falls below 0.88 V at 2.5 V and 85 C and rises above 1.08 V at 2.9 V and -20 C |
| TRIM5 to TRIM0 | input | CMOS at VDIG levels | offset binary, 100000 is the middle code |

## Operating conditions

The figures below were taken over these conditions unless a row says otherwise. The three corners are tt (typical devices and passives, 2.7 V, 27 C), slow (ss devices, worst-case passives and HBTs, 2.5 V, -20 C, VDIG 1.08 V) and fast (ff devices, best-case passives and HBTs, 2.9 V, 85 C, VDIG 1.32 V).

| condition | value |
|---|---|
| VCC | 2.5 to 2.9 V |
| temperature | -20 to 85 C |
| LO | 1.220 GHz, 0.6 V peak differential EMF from 100 ohm, 3 dB below to 3 dB above |
| RF source | 100 ohm differential, floating and DC-continuous between the pins (transformer or balun secondary) |
| IF load | 10 kohm differential, 2 pF from each pin to ground |
| IREF | 50 uA x (T / 300.15 K) x (7.0 / rsil sheet resistance), from a delta-Vbe / R generator on rsil |

The limiter drives the pairs harder than the specification's point of 1.5 to 2 times 2Vt peak. At nominal LO the peak drive is 3.22, 2.81 and 3.67 times 2Vt at tt, slow and fast (27 C), 61, 40 and 84 % above that range (lo_shape bench, extracted core, build/runs/lo_shape_tt, _slow and _fast). The larger swing holds IIP2 at slow, where the pairs' offsets make less IM2 with more drive, and it costs gain at tt and fast, where c2 falls to 0.190 and 0.171.

## Electrical characteristics

The figures come from one `signoff run signoff/priham.toml` in `.ci/run` on a clean clone of the project. In those runs the core is simulated from its extracted layout and the limiter, bias and IF buffer from their schematics. The IIP2 rows come from the Verilog-A model, whose parameters the same run measured on that circuit. Typical means tt, and for rows over mismatch samples, the median at tt.

The table below comes from the clean-clone CI of commit 2364c0e (kept circuit: 620 ohm limiter loads). The transistor IIP2 rows come from `make iip2-transistors` on the same circuit.

| parameter | min | typ | max | limit | from | bench |
|---|---|---|---|---|---|---|
| conversion gain, RF pins to IF at the load, 1 MHz IF | 12.83 dB (fast) | 13.61 dB | 14.17 dB (slow) | at least 13 dB at tt, 10 dB at every corner | extracted core | conversion |
| gain change, LO 3 dB below to 3 dB above nominal | 0.009 dB (fast) | 0.025 dB | 0.030 dB (slow) | at most 1.5 dB | extracted core | lo_drive |
| DSB noise figure, 100 ohm source at 290 K, estimate from .noise, RF referred to the pins at 2.441 GHz | 11.07 dB (slow) | 11.75 dB | 12.77 dB (fast) | at most 14 dB | extracted core, estimate from .noise | noise |
| IF offset after the production trim, worst of 2.5 to 2.9 V and -20 to 85 C, 20 samples | 0.27 mV | 1.17 mV | 2.07 mV | at most 4 mV | extracted core | trim |
| IF offset before trim, middle code, 2.7 V, 27 C, 20 samples | 0.12 mV | 5.99 mV | 20.07 mV | reported | extracted core | trim |
| IIP2, referred to 100 ohm differential at the RF pins, model, 20 samples at each corner | 31.85 dBm (slow; 36.09 dBm at tt, 43.12 dBm at fast) | 43.64 dBm (tt median) | 60.55 dBm | at least +30 dBm | model | iip2 |
| IIP2, referred to 100 ohm differential at the RF pins, transistors, 20 samples at tt | 36.59 dBm | 43.62 dBm (median) | 56.05 dBm | not a row; the specification judges the model | extracted core | `make iip2-transistors` (doc/records/iip2_transistors.csv) |
| the same at slow | 32.25 dBm | 38.34 dBm (median) | 53.03 dBm | not a row | extracted core | `make iip2-transistors` |
| the same at fast | 42.73 dBm | 51.10 dBm (median) | 78.65 dBm | not a row | extracted core | `make iip2-transistors` |
| supply current, VCC, VDIG and IREF, LO on, tt | | 6.884 mA | | at most 9 mA | extracted core | supply |
| largest Vce of any HBT, LO 3 dB above nominal, 2.5 and 2.9 V, -20 and 85 C | 1.258 V | | 1.324 V (fast, 2.9 V, 85 C) | at most 1.4 V | extracted core | vce |
| model's conversion gain minus the transistors' | -0.178 dB (fast) | -0.134 dB | -0.106 dB (slow) | at most 1 dB either way | model and extracted core | model |
| phase margin of the bias helper loop | 84.0 deg (fast) | 85.1 deg | 85.6 deg (slow) | at least 45 deg | schematic (bias) | stability |
| IF offset shift between a floating and a centre-tapped RF source, 3 mV pair offset | 0.04 mV (fast) | 0.30 mV | 0.54 mV (slow) | at most 1.2 mV (the project's own row) | extracted core | rf_cm |

Every sample meets the IIP2 row on the model at every corner (CI run, see the table above), and on the transistors, where the worst of 20 samples is 36.59, 32.25 and 42.73 dBm and the median 43.62, 38.34 and 51.10 dBm at tt, slow and fast (`make iip2-transistors`, doc/records/iip2_transistors.csv, extracted core). The model, with its charge term, gives a worst of 36.09, 31.85 and 43.12 dBm and a median of 43.64, 39.12 and 50.76 dBm, within 0.8 dB of the transistors' worst and median at every corner, but sample by sample it is off by -7.5 to +3.9 dB at tt, -7.5 to +4.9 dB at slow and -20.6 to +5.2 dB at fast, and one sample reads 3.9 to 4.9 dB optimistic at every corner. Use the transistor IIP2 for your budget, at the corner you run at. The +40 dBm stretch goal is not met at slow or tt, and the noise figure stays above its 11 dB stretch goal. Both stay listed with their best figures.

## Typical curves

Each plot names the run it comes from. The LO sweeps and the temperature runs are `make sweeps` (extracted core). The trim and IIP2 plots are the mismatch samples of the sign-off run above.

![Conversion gain against LO drive](gain_lo.png)

![Noise figure against LO drive, estimate from .noise](nf_lo.png)

![Conversion gain over corners and temperature](gain_temp.png)

![IF offset before and after trim](trim.png)

![IIP2 of the model over the mismatch samples](iip2.png)

![Layout of the core](core_layout.png)

## Integration

The figures in this section come from `make ports` (doc/records/ports.csv) and `make leakage` (doc/records/leakage.csv), each with the core extracted and one run per corner unless a row names samples. They were made on the circuit of commit e550a8c, before the limiter's 620 ohm loads and other later changes, and have not been rerun on the kept circuit; the LO port and leakage figures in particular may have moved with the larger LO swing.

### RF port

The RF input is high-impedance and capacitive, so you need a matching network to present 100 ohm to the LNA or balun. The impedance below was taken at 2.441 GHz with the LO running, from the pin voltage and source current of a -40 dBm tone.

| figure | slow | tt | fast |
|---|---|---|---|
| input impedance, RFP to RFN | 21.8 - j316.6 ohm | 25.9 - j330.0 ohm | 30.8 - j343.5 ohm |
| parallel equivalent | 4.62 kohm, 204.9 fF | 4.24 kohm, 196.4 fF | 3.86 kohm, 188.3 fF |
| return loss against 100 ohm | 0.34 dB | 0.38 dB | 0.42 dB |
| DC level of RFP and RFN | 1.388 V | 1.590 V | 1.793 V |
| base current into each pin | 0.90 uA | 0.86 uA | 0.75 uA |
| centre-tap resistance, each pin to the internal RFB | 2.32 kohm | 2.13 kohm | 1.94 kohm |

The pins are biased inside, through the centre taps from RFB, a replica of the LO node's DC level. Your source must be DC-continuous between RFP and RFN, as a transformer or balun secondary is, because the centre taps alone (about 4.2 kohm between the pins) turn any mismatch of the base currents into pair offset. The source must not pull the common mode. A centre tap to ground or a bias, or any leakage to another node, may carry at most 1.95 uA in all before the RF side moves 5 mV against the LO node, which is where the LO fundamental stops cancelling. Do not AC-couple the pins: a resistance between them at baseband adds its noise through the pairs' baseband gain.

The pair emitters swing at 2LO and carry LO and 2LO into the RF bases, so the pins carry both in common mode, and differentially with mismatch. 2LO lies inside the RF band, so what your balun or LNA converts to differential and reflects back into the pins mixes to DC. The table gives the levels with no RF applied, in mV peak, with the differential part also in dBm into 100 ohm. "Floating" is the floating 100 ohm source (open in common mode); "centre tap" has each pin at 50 ohm to AC ground (25 ohm in common mode).

| leakage at the RF pins | slow | tt | fast | worst of 20 samples, tt |
|---|---|---|---|---|
| LO, common mode, floating | 7.09 mV | 10.15 mV | 14.36 mV | 11.03 mV |
| 2LO, common mode, floating | 7.87 mV | 9.52 mV | 10.52 mV | 10.30 mV |
| LO, differential, floating | -89.6 dBm | -87.0 dBm | -84.3 dBm | -77.2 dBm |
| 2LO, differential, floating | -111.9 dBm | -111.0 dBm | -111.8 dBm | -81.6 dBm |
| LO, common mode, centre tap | 0.76 mV | 1.04 mV | 1.42 mV | 1.86 mV |
| 2LO, common mode, centre tap | 1.24 mV | 1.37 mV | 1.38 mV | 1.46 mV |
| LO, differential, centre tap | -89.5 dBm | -87.0 dBm | -84.5 dBm | -77.0 dBm |
| 2LO, differential, centre tap | -105.7 dBm | -104.1 dBm | -103.6 dBm | -78.0 dBm |

A source with a low common-mode impedance cuts the common mode at the pins by 7 to 10 times. The differential 2LO of a mismatched part reaches about -78 dBm at tt.

### LO port

The LO input is AC-coupled and terminated inside. The limiter is driven hard, so the impedance below is the large-signal impedance at the fundamental with the nominal drive.

| figure | slow | tt | fast |
|---|---|---|---|
| input impedance, LOP to LON | 95.6 - j58.6 ohm | 99.2 - j64.4 ohm | 102.2 - j71.5 ohm |
| return loss against 100 ohm | 10.8 dB | 10.2 dB | 9.5 dB |
| port amplitude, peak differential, 0.6 V EMF | 329 mV | 339 mV | 349 mV |

The conversion gain moves by less than 0.06 dB over LO drives from 3 dB below to 3 dB above nominal, and by at most 0.12 dB from 6 dB below to 6 dB above (gain against LO drive plot).

### IF output

| figure | slow | tt | fast |
|---|---|---|---|
| common mode of IFP and IFN | 0.880 V | 0.997 V | 1.083 V |
| differential output impedance of the followers, 100 kHz and 1 MHz | 344.5 ohm | 338.5 ohm | 338.2 ohm |

The output impedance is resistive (its reactance is under 1 ohm at 1 MHz) and was taken at the operating point with the LO off. The common mode is the same with the LO on within 0.5 mV. The IF pole of the core's load sits at 11.0, 11.5 and 12.3 MHz at slow, tt and fast (model bench), so the conversion gain at 1 MHz is 0.03 dB below its low-frequency value. Into the 10 kohm load the followers' 338 ohm costs 0.29 dB of gain, and a lower load costs more.

### Offset trim

TRIM[5:0] steers the trim DAC's current between the two outputs. A higher code lowers the differential IF offset (v(IFP) - v(IFN)). At the middle code 100000 the DAC itself adds half a step downwards, and the 64 codes cover about 31.5 steps either side. The step and range scale with temperature like every offset term, which is why the trimmed offset holds over temperature (see the trim row above).

| figure | slow | tt | fast |
|---|---|---|---|
| one step (LSB) | 2.30 mV | 2.78 mV | 3.37 mV |
| range about the middle | +-72.3 mV | +-87.6 mV | +-106.3 mV |

These come from the dac_step bench (core at DC, extracted, `make dac_step CORNER=...`). At tt the DAC adds this to the IF offset:

| code | binary | added offset at tt |
|---|---|---|
| 0 | 000000 | +87.6 mV |
| 16 | 010000 | +43.1 mV |
| 31 | 011111 | +1.4 mV |
| 32 | 100000 | -1.4 mV |
| 48 | 110000 | -45.9 mV |
| 63 | 111111 | -87.6 mV |

Each code in between adds one step. The untrimmed offset of 200 fixed-seed samples had a sigma of 9.9 mV (`make offset-spread`), so the range covers about 8.9 sigma.

The production trim (trim/trim.tcl, run by benches/scripts/trim_bench.tcl) runs at 27 C and 2.7 V with the LO on and the RF port terminated. It searches TRIM[5:0] in six steps by the sign of the IF offset, measures the two neighbouring codes and keeps the best. On 20 samples the offset after trim stayed within 1.88 mV over 2.5 to 2.9 V and -20 to 85 C.

### Power-up

With the LO running and VCC, VDIG and IREF ramped from zero over 100 ns, the IF offset settles within 0.5 mV of its final value and the IF common mode within 5 mV at 238, 305 and 395 ns after the ramp at fast, tt and slow. The trim DAC's gate line charges last and sets this time. Allow 0.5 us after the supplies and IREF are up before you read the IF offset.

### Supply currents

All with the LO on, mean over whole LO periods.

| supply | slow | tt | fast |
|---|---|---|---|
| VCC | 5.90 mA | 6.84 mA | 8.04 mA |
| VDIG | under 1 nA | under 1 nA | 35 nA |
| IREF (your reference current) | 43.3 uA | 50.0 uA | 58.8 uA |
| IREF pin voltage | 1.68 V | 1.58 V | 1.45 V |

The supply_current row (6.885 mA at tt) is the mean current from VCC, VDIG and IREF, as the specification's row names it. The benches draw IREF from VCC, so the figure is the current at the VCC pin plus the 50 uA of IREF.

## Verilog-A model

model/priham.va is a behavioural model of the whole IP for your system simulations, compiled for ngspice with `make model` (OpenVAF, build/model/priham.osdi, loaded with `pre_osdi`). Its module priham_model has the pins RFP, RFN, IFP and IFN. Inside are the two tanh pairs with input offsets d_a and d_b, tail currents it_a and it_b and slope factors n_a and n_b, a charge term (g_0, g_d, g_t) for the IM2 that the tanh pairs leave out, the two loads r_p and r_n with the IF pole f_if and their resting current i_load, the centre taps r_tap, the RF input's capacitance c_in between the pins and the followers' gain a_buf about the output level v_if. The LO drive is given as a Fourier series at f_lo (x0, xc1 to xc9, xs1 to xs9), the LO node less the RF bases' common mode. The pairs' current is scaled over the LO period by a second series about its mean (mc1 to mc9, ms1 to ms9), because the tails follow the LO on VBN and the tail nodes' capacitance. The model reads the thermal voltage from the simulation temperature.

The model bench (benches/scripts/model_bench.tcl) measures every parameter on the circuit at a corner and writes it as a `.model` line in model_parameters.txt in its run folder, which you can include as it is. The parameters below came from the model bench at tt on the previous circuit, which had 480 ohm limiter loads (run folder build/model_gain/after_tt, extracted core). They have not been measured again on the kept circuit, whose drive fundamental is 152.5 mV (a = 2.95, lo_shape bench, build/runs/lo_shape_tt), so take your own from the model bench:

| parameter | tt | what it is |
|---|---|---|
| drive fundamental | 120.1 mV | LO node less the RF bases' common mode (a = 2.33 in the lo_shape run, extracted core) |
| x0 | -0.26 mV | DC of that drive |
| it_a, it_b | 1.415 mA | tail currents |
| n_a, n_b | 1.058 | slope factors of the pairs |
| mac1 to mas9, mbc1 to mbs9 | 9.3 % at LO, 11.2 % at 2LO (both pairs) | each pair's current over the LO period, from its 48 devices' collector currents (iip2_error bench, tt sample 1) |
| u0 to us9 | 48.9 uV at LO, 26.2 uV at 2LO | RFP less RFN with the LO on and the RF off, which gives each pair its own drive (iip2 bench, tt sample 1) |
| r_p, r_n | 1056 ohm | loads as the IF sees them, from a 1 MHz current into the outputs with the LO running |
| f_if | 12.09 MHz | IF pole of the loads, from the same run |
| a_buf | 0.9494 | followers' gain at 1 MHz into the IF load, from the same run |
| c_in | 196.5 fF | RF input between the pins, AC at 2.441 GHz at the operating point |
| g_0, g_d, g_t | 7.07e-6 A/V^2, 0.117 A/V^3, -3.11e-3 A/V^2 | the charge term, i_ch = (g_0 + g_d (d_a - d_b) + g_t (it_a - it_b) / mean) v_pins^2 into the outputs: the transistors' IM2 less the tanh pairs' on the nominal circuit, as it is and per unit of a pair-unit step and a tail step (`make charge`, model/charge.csv), through this sample's load (iip2_error bench, tt sample 1) |

The model is quasi-static, apart from its charge term. Its conversion gain is 0.11 to 0.18 dB below the transistors' (model bench at tt, slow and fast, nominal circuit, clean-clone CI of 2364c0e), and its IIP2 sits -20.6 to +5.2 dB from transistor two-tone runs of the same 20 samples at tt, slow and fast, within 3 dB on 47 of 60 (`make iip2-transistors`, doc/records/iip2_transistors.csv). At the RF pins it presents the centre taps and c_in (196.5, 204.8 and 188.5 fF at tt, slow and fast), so a tone from your 100 ohm source reaches the pins with the circuit's amplitude within 0.2 %. The LO-on capacitance of the port figures above differs from c_in by 0.2 fF at most. The model has no noise, no LO or 2LO leakage, no other port impedance and no trim DAC, so its IF offset comes from the pairs and loads alone.
