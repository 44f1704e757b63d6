v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror with base-current helper} -400 -760 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 -580 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=IBP}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=IBD}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RC w=0.5e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l8 sig_type=std_logic lab=ncoll}
T {8 k: holds the reference Vce near 1.2 V} 20 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -380 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l9 sig_type=std_logic lab=ncoll}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l11 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {reference, unit sink} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 -290 0 0 {name=RREF w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l13 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -380 0 0 {name=CCOMP model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {devices/lab_pin.sym} -200 -410 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -200 -350 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2.4 pF: dominant pole, about 85 deg of margin} -180 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -640 0 0 {name=QHD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l18 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l19 sig_type=std_logic lab=nhd}
C {devices/lab_pin.sym} 320 -640 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {diode and 7 k: helper Vce below 1.4 V} 340 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -550 0 0 {name=RHD w=0.5e-6 l=13.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l21 sig_type=std_logic lab=nhd}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l22 sig_type=std_logic lab=nhc}
C {sg13g2_pr/npn13G2.sym} 300 -460 0 0 {name=QHELP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -490 0 0 {name=l23 sig_type=std_logic lab=nhc}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l24 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -330 0 0 {name=RHS w=0.5e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {32 k: about 25 uA helper bias} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -640 0 0 {name=QPD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l29 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l30 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l31 sig_type=std_logic lab=npc}
C {devices/lab_pin.sym} 620 -640 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {diode keeps the sink Vce below 1.4 V} 640 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -520 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l33 sig_type=std_logic lab=npc}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -490 0 0 {name=l35 sig_type=std_logic lab=npe}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {50 uA} 640 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 -430 0 0 {name=RP w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -460 0 0 {name=l37 sig_type=std_logic lab=npe}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 -640 0 0 {name=QDD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l39 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l40 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 920 -610 0 0 {name=l41 sig_type=std_logic lab=ndc}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {diode keeps the sink Vce below 1.4 V} 940 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -520 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l43 sig_type=std_logic lab=ndc}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -490 0 0 {name=l45 sig_type=std_logic lab=nde}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {12.8 uA: 50 mV + Vt ln(50/12.8) over 6.9 k} 940 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 920 -430 0 0 {name=RD w=0.5e-6 l=500e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l47 sig_type=std_logic lab=nde}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l48 sig_type=std_logic lab=VSS}
