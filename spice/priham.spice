* Priham receive mixer, top level

.include wires/lo_limiter.spice
.include wires/bias.spice
.include wires/if_buffer.spice

.subckt priham VCC VSS VDIG IREF LOP LON RFP RFN IFP IFN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* blocks
xbias VCC VSS IREF VBN IBP IBD bias
xlo VCC VSS LOP LON VBN LO RFB LOB lo_limiter
xcore VCC VSS VDIG LO RFP RFN OUTP OUTN VBN IBP IBD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 core
xbuf VCC VSS OUTP OUTN IFP IFN VBN if_buffer

* RF centre taps
* 2.08 kohm rppd each: the bases stay DC-coupled to the source, and the
* taps sit in parallel with the 100 ohm source at baseband, so their noise
* reaching the IF through c0 is negligible
xrtap_p RFB RFP VSS rppd w=1e-6 l=8e-6 b=0 m=1
xrtap_n RFB RFN VSS rppd w=1e-6 l=8e-6 b=0 m=1

* RF common-mode neutralisation
* The pairs' emitters swing with the LO and pull the RF bases along through
* Cbe, and the drawn array adds 39 fF from the LO tracks to each RF track.
* With a floating source that common mode raises c0 and makes every offset
* depend on the source's common-mode impedance. 84 fF from the antiphase LO
* on each pin cancels both (sized for the same IF offset with a floating and
* with a centre-tapped source, rf_cm bench on the extracted core).
xcn_p LOB RFP cap_cmim w=7.5e-6 l=7.5e-6 m=1
xcn_n LOB RFN cap_cmim w=7.5e-6 l=7.5e-6 m=1

* estimated wire loads of the undrawn blocks (the core is drawn and extracted)
xwire_lo LO RFB VSS wires_lo_limiter
xwire_bias VBN IBP IBD VSS wires_bias
xwire_buf IFP IFN VSS wires_if_buffer

.ends priham
