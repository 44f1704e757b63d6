Design review
=============

The plan was reviewed before design work by reading the specification and
the plan, with hand calculation from the kit's model cards. Each finding
below was fixed in the plan before the first circuit; the last column names
the run or test that shows the fix in this project. A second review of the
plan added the case at the end of the table (P2.1).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - AC-coupled RF bases biased through resistors: at the IF each base
       sees the bias resistor, whose noise reaches the output through c0.
       1 kohm gives about 16 dB NF.
     - blocks nf_dsb
     - RF port DC-coupled to the bases. The source is DC-continuous and the
       common mode comes through 2 kohm rppd centre taps, which sit in
       parallel with the 100 ohm source at baseband.
     - noise bench at every corner; ``make noise-shares`` lists the
       centre-tap resistors' share of the output noise
   * - 2
     - A plain CML output is nearly square at the LO node, so c2 falls to
       0.06 to 0.08 and the gain to 3 to 5 dB.
     - blocks gain rows
     - Shaping pole of rppd and cmim near 200 ps after the swing is set.
     - lo_shape bench prints a, c2 and c0 at -20, 27 and 85 C;
       conversion bench
   * - 3
     - An sg13_hv NMOS follower with its body on VSS loses about 2 dB.
     - blocks gain_typical
     - Follower in an isolated p-well with its body on its source.
     - buffer_gain bench
   * - 4
     - Large load drop forward-biases the pairs' base-collector junctions
       at the fast corner, while a large limiter drop starves the tail at
       2.5 V and -20 C.
     - blocks gain rows
     - rsil loads carry about 65 % of the current with a 0.95 V drop, a
       PMOS bleed carries the rest; headroom rebudgeted with the kit's Vbe.
     - vce bench over supply and temperature, with its listing of every
       HBT's largest Vce and Vbc (hbt_listing.txt)
   * - 5
     - Trimmed offset drifts because c0 follows the drive's shape, and the
       followers' threshold mismatch is not PTAT.
     - blocks offset_trimmed
     - Two CML stages, swing from PTAT current times rsil, shape from rppd
       and cmim; follower and bleed gate areas of 100 um2 or more.
     - trim bench on 20 samples; lo_shape bench (c0 over temperature)
   * - 6
     - IIP2 falls 1.5 dB at the slow corner; K depends on the drive's shape.
     - blocks iip2 at slow
     - 24 unit instances per device; shaping pole chosen for small K.
       With the measured drive, K is -0.0155, -0.0070 and -0.0200 at tt,
       slow and fast, so slow is not the worst corner on the model. The
       transistors' own IIP2 differs from the model's sample by sample
       (finding 15 below).
     - iip2 bench (model, 20 samples at tt, slow and fast, CI);
       ``make model-check`` (transistors, outside CI)
   * - 7
     - Frozen-LO .noise sees no source noise behind coupling capacitors and
       counts baseband-only sources by their Parseval mean.
     - wrong figure
     - DC-coupled RF port keeps the source visible; the folding separates
       baseband-only sources where the deck can, and says when it cannot.
     - Tcl tests of the folding (constant, second-harmonic and
       baseband-only envelopes)
   * - 8
     - CI time of the whole-circuit transients.
     - CI limit
     - Time constants below 20 ns, bit-wise DAC switches, only measured
       nodes saved.
     - CI log: time of each configuration; README table of bench times
   * - 9
     - The vce bench's large RF tone was undefined.
     - margin
     - LO at +3 dB and a -30 dBm RF tone, four RF phases.
     - vce bench
   * - P2.1
     - The LO swings the pair emitters, which pull the RF bases along
       through Cbe when the source floats, so the drive and c0 depend on
       the source's common-mode impedance. A sample trimmed on one
       termination shifts on the other. The second review estimated 3.4 mV
       of shift for a 25 mV untrimmed offset.
     - blocks offset_trimmed
     - Held for the plan, and larger than estimated: with a floating source
       the RF pins carried 22 mV of LO and c0 rose from 0.38 to 0.52.
       Fixed at the cause with 30 fF from the antiphase LO to each RF pin,
       which cancels the injected current, so the RF common mode stays
       still for any source. The model will take the drive as the LO node
       minus the RF-base common mode when it is built.
     - rf_cm bench (own row rf_cm_offset_shift, at most 1.2 mV for a
       3 mV pair offset, every corner)

Review of the whole circuit
---------------------------

The landed circuit was reviewed from its netlists, benches and notes and
from a clean-clone CI run. The findings below were mended in the schematic
before the core was drawn, except where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The untrimmed offset had a sigma of 15.8 mV over 20 samples, and
       codes 0 to 63 reached about +-47 mV, 2.6 sigma on the negative
       side, so some parts could not be trimmed.
     - yield (offset_trimmed)
     - DAC step of 2.6 mV and full scale +-82.4 mV at tt on the schematic
       of that fix, 2.78 mV and +-87.6 mV on the extracted core (dac_step).
       The larger drive lowered the sigma to 9.9 mV (offset-spread,
       extracted core), so the range is 8.9 sigma. The sigma's breakdown
       by source is in the design notes.
     - trim bench (20 samples, CI); ``make offset-spread`` (200 samples);
       core.toml row dac_full_scale on the extracted core
   * - 11
     - The lo_shape block run drove a stand-in core and overstated the
       drive; the whole circuit had c0/c2 near 2.35 and missed the stretch
       noise figure.
     - nf_dsb_stretch, gain margin
     - lo_shape drives the whole circuit. Three recorded attempts at a
       larger drive; the second is kept (a = 2.23 at tt on the schematic of
       that attempt, 2.33 on the extracted core, lo_shape). The stretch row
       stays listed with its best figure.
     - lo_shape at every corner; noise bench
   * - 12
     - CI took 27.8 min and 213 CPU-minutes before the extracted core, the
       faults and the model.
     - CI limit
     - DAC bits as one device each, a 0.2 us least-squares conversion
       record, KLU for the transients, and a merged extraction of the drawn
       core.
     - CI log; README table of CPU-minutes per bench; conversion_record
   * - 13
     - The neutralising capacitors were 4.4 x 4.4 um in the top level but
       38 fF in the design notes, and block-run figures made with
       stand-ins were not marked.
     - documents
     - Notes corrected. The capacitors are now 7.5 x 7.5 um (84 fF) for the
       drawn core's LO coupling. Stand-in figures say so in the README.
     - reading; rf_cm bench on the extracted core
   * - 14
     - The pair emitters swing at 2LO and Cbe carries it to the RF bases,
       so the RF pins carry LO and 2LO in common mode, and differentially
       with mismatch. 2LO sits inside the RF band, and what a balun or LNA
       reflects as differential mixes to DC. No row bounds it.
     - datasheet, integration
     - The datasheet gives the LO and 2LO levels at the RF pins, common
       mode and differential, nominal and worst of 20 samples, for a
       floating source and for one whose pins each see 50 ohm to AC
       ground.
     - rf_leakage bench (``make leakage``, tt with 20 samples, and tt,
       slow and fast without mismatch)
   * - 15
     - The model did not predict a sample's IIP2: transistor two-tone runs
       of samples 1 to 8 at tt gave 35.2 to 63.5 dBm where the model gave
       41.1 to 58.0 dBm, with errors from -17.6 to +15.6 dB and the ranks
       unlike.
     - iip2 judged on a model that does not follow the transistors
     - Transistor IIP2 on 20 samples beside the model's. Group runs that
       keep each sample's draws locate the missing IM2 in the tails' DC
       current mismatch and in the pair units beyond their offsets. The
       model now carries each pair's current over the LO period (measured
       from the pair devices' collector currents), which helps the worst
       samples, but the tails' term is not found, so the own row
       model_iip2_error (3 dB on samples 1 to 4) stays listed after three
       attempts with 3.1 to 14.2 dB.
     - ``make iip2-transistors`` (doc/records/iip2_transistors.csv);
       ``make iip2-mechanism``; iip2_error bench (CI); design notes
   * - 16
     - Quasi-static figures sat about 0.5 dB above the transistors: the
       frozen-LO gain read 14.27 dB against 13.80 dB from the conversion
       transient, and the model's gain was 0.49 to 0.59 dB high.
     - nf_dsb optimistic; model_gain
     - The noise bench refers the converted RF to the pins at 2.441 GHz
       phase by phase and counts the source at 290 K. frozen_gain_db is
       within 0.15 dB of the transient at tt (+0.09 dB) but not at slow
       (-0.19 dB) or fast (+0.39 dB). The model takes the RF input
       capacitance, the pairs' current over the LO period and the load
       with the LO on, and reads 0.04 to 0.11 dB below the transistors.
     - noise bench (frozen_gain_db against conversion); model bench
   * - 17
     - The planted fault lo_units was caught on 2 of 60 runs, by 1 dB.
     - fault strength
     - Judged again with each pair's current in the model, without making
       the design worse: the fault now fails iip2 at every corner (8, 2 and
       9 of 20 samples below +30 dBm at tt, slow and fast; 29.79 dBm at
       worst at slow).
     - lo_units fault run in CI
   * - 18
     - Only the core is drawn.
     - every row on the finished layout
     - Not yet done: the limiter, bias, IF buffer and the RF input network
       are still schematics with estimated wires.
     - listed; the next work
   * - 19
     - The rf_cm bench's 10 pF "AC ground" is 13 ohm at 1.22 GHz.
     - own row's case
     - 1 nF to a tap node that is stepped to the RF common mode's level
       with the LO running, so the case settles in the window. 0.25, 0.50
       and 0.09 mV at tt, slow and fast.
     - rf_cm bench at every corner
   * - 20
     - Documents gave the trim step, range and sigma and the drive a from
       different runs; the locked supply_current text omitted IREF.
     - documents
     - One figure each from the extracted core (2.78 mV, +-87.6 mV, 8.9
       sigma, a = 2.33), with schematic figures of earlier steps marked as
       such; the lock copied.
     - reading; ``signoff lock``

Review of the transistor IIP2 work
----------------------------------

The landed benches, model, records and notes were reviewed, with
transistor two-tone runs of the project's own benches on 8 samples of
another seed. Each row below gives the fix made here and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The model bench measured each sample's pair offsets, tails and load
       mismatch on a deck of the bias and core alone, while its transient
       and every transistor bench held the whole circuit. The kit draws
       mismatch in expansion order, so the model was built for another
       part with the same sample number.
     - iip2, model_iip2_error, fault lo_units
     - The DC sweep holds the whole circuit in its order, with sources
       after it. Every deck of the bench prints the area factors of the
       96 pair units and 6 tails, and the bench refuses a run where any
       differs. No other bench compares decks of different instance lists.
       The iip2 record, the iip2 and iip2_error benches and the fault were
       rerun; the earlier attempts are marked as made on other draws.
     - model, iip2 and iip2_error benches at every run; tests
       draws_same_part and draws_other_part_refused
   * - 22
     - Transistor IIP2 was run at tt only, and falls 5 to 8 dB at slow.
     - iip2 on transistors at slow
     - ``make iip2-transistors`` runs 20 samples at tt, slow and fast with
       the model beside them. The transistors' worst is 35.22, 29.68 and
       43.78 dBm, and samples 1 and 20 fall below +30 dBm at slow. That
       is listed; the matched tails of the next step are the repair.
       The model's charge term (attempt 3, measured on the nominal circuit
       at each corner by a pair-unit step and a tail step) makes the
       model's worst and median of 20 follow the transistors' within
       0.4 dB at every corner, so the iip2 row now fails at slow on the
       model too (29.54 dBm); that is listed. model_iip2_error_slow is met
       (0.50 dB), and model_iip2_error is listed at 4.27 dB after three
       attempts. On the kept design (620 ohm limiter loads, design notes,
       The kept design) the transistors' worst of 20 is 36.59,
       32.25 and 42.73 dBm at tt, slow and fast, every sample above
       +30 dBm, and the model's 36.09, 31.85 and 43.12 dBm; the iip2 row
       is met at every corner.
     - doc/records/iip2_transistors.csv; iip2 and iip2_error benches
   * - 23
     - Each tail is three Nx = 10 instances, one 10 % draw each, so the
       tails differ by about 2.9 % (sigma), and the note's "about 1 %" for
       one device at area 1.329 was off.
     - iip2_stretch, iip2 at slow
     - Measured: one tail device at area 1.1 raises its tail by 1.12 %
       (tt) and 1.14 % (slow). The tails are not changed here.
     - mechanism runs in the design notes
   * - 24
     - The model takes one drive for both pairs and drops the RF pins'
       differential LO.
     - model_iip2_error
     - Each pair takes its own drive, the LO node less its RF base, from
       the same record. It moves the model by 0.2 to 1.1 dB.
     - iip2 and iip2_error benches
   * - 25
     - CI took 34.5 minutes and 217.5 CPU-minutes, with the last coherent
       microsecond alone at the end and the trim bench at 79
       CPU-minutes.
     - CI limit
     - Each trim point after the first starts from a settled state of
       every node, which also removed a settling error of up to 0.54 mV,
       and a sample costs 2.8 instead of 4.5 CPU-minutes. The slow
       iip2_error row is queued before the tt one. A clean clone took
       28.1 minutes and 179.2 CPU-minutes with the two new slow samples,
       within the limits but above the 25-minute and 170 CPU-minute aim.
       The README records each bench's CPU-minutes. Later rounds grew it
       again (32.1 minutes and 204.7 CPU-minutes for c875d89). Each trim
       point is now judged by three blocks extrapolated to its settled
       value (which also removed errors of up to 0.078 mV at 85 C) in 526
       LO periods a sample in place of 762, and the model's two circuits
       run in one deck; the clean-clone CI of 2364c0e still took 33.4
       minutes and 208.6 CPU-minutes on a slower afternoon, so the limit
       is not met and ci_budget is listed in signoff/pending.
     - clean-clone CI
   * - 26
     - The addendum to finding 15 compared pairs-only runs made with
       ``mm_ok=0``, which shifts the other draws.
     - documents
     - Void. The project's documents never cited those figures; the group
       runs that set each area by alter stand.
     - reading

Review of the datasheet's port levels
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The IF common mode range (0.88 to 1.08 V) holds only at the
       corners, not at 2.5 V, 85 C or 2.9 V, -20 C.
     - documents
     - Port table gives it for the corners and says how it moves.
     - reading
