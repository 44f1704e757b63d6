v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO limiter} -400 -1060 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=LOP}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=LON}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=LO}
C {devices/opin.sym} -400 -760 0 0 {name=p7 lab=RFB}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=LOB}
C {sg13g2_pr/cap_cmim.sym} -200 -600 0 0 {name=CINP model=cap_cmim spiceprefix=X w=52e-6 l=52e-6 m=1}
C {devices/lab_pin.sym} -200 -630 0 0 {name=l8 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -200 -570 0 0 {name=l9 sig_type=std_logic lab=INP}
T {4 pF: high-pass near 400 MHz} -180 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=CINN model=cap_cmim spiceprefix=X w=52e-6 l=52e-6 m=1}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l10 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l11 sig_type=std_logic lab=INN}
C {sg13g2_pr/rsil.sym} -100 -600 0 0 {name=RTP w=2e-6 l=13e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -630 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 -570 0 0 {name=l13 sig_type=std_logic lab=N1TOP}
T {50 ohm each side} -80 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -100 -400 0 0 {name=RTN w=2e-6 l=13e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l15 sig_type=std_logic lab=N1TOP}
C {sg13g2_pr/rsil.sym} 100 -900 0 0 {name=RCM1 w=1e-6 l=83e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -930 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 -870 0 0 {name=l17 sig_type=std_logic lab=N1TOP}
T {584 ohm: common drop, also the input bias} 120 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 60 -780 0 0 {name=R1A w=1e-6 l=119e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -810 0 0 {name=l18 sig_type=std_logic lab=N1TOP}
C {devices/lab_pin.sym} 60 -750 0 0 {name=l19 sig_type=std_logic lab=O1N}
T {834 ohm: 0.25 V swing at 0.3 mA, limits from -3 dB} 80 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 160 -780 0 0 {name=R1B w=1e-6 l=119e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -810 0 0 {name=l20 sig_type=std_logic lab=N1TOP}
C {devices/lab_pin.sym} 160 -750 0 0 {name=l21 sig_type=std_logic lab=O1P}
C {sg13g2_pr/npn13G2.sym} 40 -660 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -690 0 0 {name=l22 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l23 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 60 -630 0 0 {name=l24 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 60 -660 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 180 -660 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 200 -690 0 0 {name=l26 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 160 -660 0 0 {name=l27 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l28 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 200 -660 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -560 0 0 {name=QDT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -590 0 0 {name=l30 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l31 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 60 -530 0 0 {name=l32 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 60 -560 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {diodes in every sink: Vce below 1.4 V at 2.9 V cold} 80 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 -460 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 60 -490 0 0 {name=l34 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -430 0 0 {name=l36 sig_type=std_logic lab=ES1}
C {devices/lab_pin.sym} 60 -460 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {0.3 mA} 80 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 60 -370 0 0 {name=RES1 w=3e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l38 sig_type=std_logic lab=ES1}
C {devices/lab_pin.sym} 60 -340 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 500 -900 0 0 {name=RCM2 w=4e-6 l=5.7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -930 0 0 {name=l40 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 500 -870 0 0 {name=l41 sig_type=std_logic lab=N2TOP}
T {10 ohm: the larger swing takes the mean drop} 520 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 460 -780 0 0 {name=R2A w=2e-6 l=177e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 -810 0 0 {name=l42 sig_type=std_logic lab=N2TOP}
C {devices/lab_pin.sym} 460 -750 0 0 {name=l43 sig_type=std_logic lab=O2N}
T {620 ohm: 0.62 V swing, PTAT current times rsil; a larger drive cuts the IM2 that the pair offsets make at slow} 480 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 -780 0 0 {name=R2B w=2e-6 l=177e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -810 0 0 {name=l44 sig_type=std_logic lab=N2TOP}
C {devices/lab_pin.sym} 560 -750 0 0 {name=l45 sig_type=std_logic lab=O2P}
C {sg13g2_pr/npn13G2.sym} 440 -660 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l46 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l47 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 460 -630 0 0 {name=l48 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 580 -660 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 600 -690 0 0 {name=l50 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 560 -660 0 0 {name=l51 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l52 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 -560 0 0 {name=QDT2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 460 -590 0 0 {name=l54 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l55 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 460 -530 0 0 {name=l56 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 -460 0 0 {name=QS2A model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 460 -490 0 0 {name=l58 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l60 sig_type=std_logic lab=ES2A}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {1.0 mA in two halves} 480 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 460 -370 0 0 {name=RES2A w=5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l62 sig_type=std_logic lab=ES2A}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -460 0 0 {name=QS2B model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 -490 0 0 {name=l64 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l66 sig_type=std_logic lab=ES2B}
C {devices/lab_pin.sym} 620 -460 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 620 -370 0 0 {name=RES2B w=5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l68 sig_type=std_logic lab=ES2B}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 900 -900 0 0 {name=RCF w=4e-6 l=67e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -930 0 0 {name=l70 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 900 -870 0 0 {name=l71 sig_type=std_logic lab=VCCF}
T {120 ohm: follower Vce below 1.4 V} 920 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -760 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 920 -790 0 0 {name=l72 sig_type=std_logic lab=VCCF}
C {devices/lab_pin.sym} 880 -760 0 0 {name=l73 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l74 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {0.9 mA, twin of QF2: equal loads keep the duty cycle at 50 %} 940 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -660 0 0 {name=RCOMP w=0.5e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -690 0 0 {name=l76 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l77 sig_type=std_logic lab=M1}
T {2 k: RCOMP + RS + RST = RLPF + centre taps, so LO and RF base DC agree} 940 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -660 0 0 {name=CB model=cap_cmim spiceprefix=X w=45e-6 l=45e-6 m=1}
C {devices/lab_pin.sym} 1020 -690 0 0 {name=l78 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l79 sig_type=std_logic lab=M1}
T {3 pF bypass keeps RCOMP out of the pole, 6 ns} 1040 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -560 0 0 {name=RS w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -590 0 0 {name=l80 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l81 sig_type=std_logic lab=M2}
T {502 ohm + 98 ohm into 53 fF, the drawn core's 177 fF of LO wiring and the base load: tau near 200 ps} 940 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 -460 0 0 {name=RST w=10e-6 l=0.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -490 0 0 {name=l82 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l83 sig_type=std_logic lab=LO}
T {rhigh part cancels the base load C rising with temperature (c0 flat)} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -370 0 0 {name=CS model=cap_cmim spiceprefix=X w=6.0e-6 l=6.0e-6 m=1}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l84 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 -760 0 0 {name=QDF1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1200 -790 0 0 {name=l86 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1160 -760 0 0 {name=l87 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l88 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 1200 -760 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 -660 0 0 {name=QSF1A model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1200 -690 0 0 {name=l90 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l92 sig_type=std_logic lab=ESF1A}
C {devices/lab_pin.sym} 1200 -660 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 -570 0 0 {name=RESF1A w=5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l94 sig_type=std_logic lab=ESF1A}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 -660 0 0 {name=QSF1B model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1360 -690 0 0 {name=l96 sig_type=std_logic lab=SF1}
C {devices/lab_pin.sym} 1320 -660 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=l98 sig_type=std_logic lab=ESF1B}
C {devices/lab_pin.sym} 1360 -660 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1360 -570 0 0 {name=RESF1B w=4e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l100 sig_type=std_logic lab=ESF1B}
C {devices/lab_pin.sym} 1360 -540 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 -260 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l102 sig_type=std_logic lab=VCCF}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l103 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l104 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {0.9 mA, 18 units} 940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -160 0 0 {name=RS2 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l106 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l107 sig_type=std_logic lab=Q2}
T {replica of RS and RST} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 -60 0 0 {name=RST2 w=10e-6 l=0.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l108 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l109 sig_type=std_logic lab=LOB}
C {sg13g2_pr/cap_cmim.sym} 1020 30 0 0 {name=CS2 model=cap_cmim spiceprefix=X w=13.66e-6 l=13.66e-6 m=1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l110 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {0.28 pF: what QF1 drives on the LO node less the 168 fF of neutralising caps on LOB, so QF2 sees what QF1 sees} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 40 0 0 {name=RLPF w=0.5e-6 l=2.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 10 0 0 {name=l112 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 920 70 0 0 {name=l113 sig_type=std_logic lab=RFB}
T {1.51 k from E1: plus the 1.06 k of centre taps it equals RCOMP + RS + RST, so the RF side takes the LO node's own mean} 940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 130 0 0 {name=CLPF model=cap_cmim spiceprefix=X w=49e-6 l=49e-6 m=1}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l114 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 -260 0 0 {name=QDF2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l116 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1160 -260 0 0 {name=l117 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l118 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 -160 0 0 {name=QSF2A model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l120 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l122 sig_type=std_logic lab=ESF2A}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 -70 0 0 {name=RESF2A w=5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l124 sig_type=std_logic lab=ESF2A}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 -160 0 0 {name=QSF2B model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1360 -190 0 0 {name=l126 sig_type=std_logic lab=SF2}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l127 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l128 sig_type=std_logic lab=ESF2B}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 1360 -70 0 0 {name=RESF2B w=4e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l130 sig_type=std_logic lab=ESF2B}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {same load on E2 as RLPF and CLPF put on E1, so the twin followers stay matched} 2020 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 40 0 0 {name=RLPFD w=0.5e-6 l=2.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 10 0 0 {name=l200 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l201 sig_type=std_logic lab=RFD}
C {sg13g2_pr/cap_cmim.sym} 2100 130 0 0 {name=CLPFD model=cap_cmim spiceprefix=X w=49e-6 l=49e-6 m=1}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l202 sig_type=std_logic lab=RFD}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l203 sig_type=std_logic lab=VSS}
