v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=LO}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=RFP}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=RFN}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=TAILA}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=TAILB}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {QA_rf: 24 units, sigma(dA-dB) 1.06 mV} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA_rf_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA_rf_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA_rf_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QA_rf_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA_rf_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QA_rf_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA_rf_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QA_rf_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA_rf_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QA_rf_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA_rf_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l43 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QA_rf_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l45 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l46 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l47 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA_rf_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QA_rf_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l54 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l55 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA_rf_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QA_rf_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l63 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QA_rf_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=QA_rf_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l69 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l70 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l71 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QA_rf_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l75 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=QA_rf_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l78 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l79 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QA_rf_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l83 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QA_rf_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l85 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l86 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l87 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QA_rf_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l90 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l91 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=QA_rf_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l94 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l95 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {QA_lo: 24 units, sigma(dA-dB) 1.06 mV} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QA_lo_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l98 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 20 230 0 0 {name=l99 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 20 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QA_lo_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 200 0 0 {name=l102 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 230 0 0 {name=l103 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 120 200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QA_lo_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l106 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 220 230 0 0 {name=l107 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QA_lo_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l110 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 230 0 0 {name=l111 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 320 200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QA_lo_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l113 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l114 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 420 230 0 0 {name=l115 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 420 200 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=QA_lo_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l117 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l118 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 520 230 0 0 {name=l119 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 520 200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QA_lo_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l121 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l122 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 620 230 0 0 {name=l123 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 620 200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=QA_lo_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l126 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 230 0 0 {name=l127 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 720 200 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QA_lo_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l129 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l130 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 820 230 0 0 {name=l131 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=QA_lo_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 170 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l134 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 920 230 0 0 {name=l135 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 920 200 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QA_lo_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l137 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l138 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l139 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=QA_lo_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l141 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l142 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l143 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QA_lo_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l145 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l146 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l147 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=QA_lo_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l149 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l150 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l151 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QA_lo_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l153 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l154 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l155 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QA_lo_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l157 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l158 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l159 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QA_lo_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l162 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l163 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 200 0 0 {name=QA_lo_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l165 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l166 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l167 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QA_lo_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l169 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l170 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l171 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 200 0 0 {name=QA_lo_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l173 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l174 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l175 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=QA_lo_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l177 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l178 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l179 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=QA_lo_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l181 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l182 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l183 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=QA_lo_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l185 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l186 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l187 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 200 0 0 {name=QA_lo_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l189 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l190 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l191 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {QB_rf: 24 units, sigma(dA-dB) 1.06 mV} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QB_rf_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l193 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l194 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l195 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=QB_rf_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l197 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 400 0 0 {name=l198 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 120 430 0 0 {name=l199 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 120 400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QB_rf_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l201 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l202 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 220 430 0 0 {name=l203 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QB_rf_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l205 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 400 0 0 {name=l206 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l207 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 320 400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QB_rf_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l209 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l210 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l211 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 420 400 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=QB_rf_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l213 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 400 0 0 {name=l214 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 520 430 0 0 {name=l215 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 520 400 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QB_rf_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l217 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 580 400 0 0 {name=l218 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l219 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 620 400 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=QB_rf_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l221 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 400 0 0 {name=l222 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 720 430 0 0 {name=l223 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 720 400 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QB_rf_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l225 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l226 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 820 430 0 0 {name=l227 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 820 400 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QB_rf_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l229 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 400 0 0 {name=l230 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 920 430 0 0 {name=l231 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 920 400 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QB_rf_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l233 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 980 400 0 0 {name=l234 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l235 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 400 0 0 {name=QB_rf_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l237 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l238 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l239 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QB_rf_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l241 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l242 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l243 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 400 0 0 {name=QB_rf_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l245 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l246 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l247 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QB_rf_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l249 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l250 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l251 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QB_rf_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l253 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l254 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l255 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QB_rf_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l257 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l258 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l259 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 400 0 0 {name=QB_rf_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l261 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l262 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l263 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QB_rf_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l265 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l266 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l267 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 400 0 0 {name=QB_rf_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l269 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l270 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l271 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QB_rf_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l273 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l274 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l275 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=QB_rf_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l277 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l278 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l279 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=QB_rf_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l281 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l282 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l283 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 400 0 0 {name=QB_rf_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l285 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l286 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l287 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {QB_lo: 24 units, sigma(dA-dB) 1.06 mV} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QB_lo_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l289 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l290 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 20 630 0 0 {name=l291 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=QB_lo_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l293 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 600 0 0 {name=l294 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 630 0 0 {name=l295 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 120 600 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QB_lo_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l297 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 600 0 0 {name=l298 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 220 630 0 0 {name=l299 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 220 600 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=QB_lo_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l301 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 600 0 0 {name=l302 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 630 0 0 {name=l303 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 320 600 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QB_lo_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l305 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l306 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 420 630 0 0 {name=l307 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 420 600 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=QB_lo_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 570 0 0 {name=l309 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l310 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 520 630 0 0 {name=l311 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 520 600 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QB_lo_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l313 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l314 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 620 630 0 0 {name=l315 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 620 600 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 600 0 0 {name=QB_lo_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l317 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l318 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 630 0 0 {name=l319 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 720 600 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QB_lo_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l321 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l322 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 820 630 0 0 {name=l323 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 820 600 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QB_lo_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l325 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l326 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 920 630 0 0 {name=l327 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 920 600 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QB_lo_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l329 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 980 600 0 0 {name=l330 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l331 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 600 0 0 {name=QB_lo_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l333 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l334 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l335 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QB_lo_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l337 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l338 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l339 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=QB_lo_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l341 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l342 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l343 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QB_lo_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l345 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l346 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l347 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QB_lo_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l349 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l350 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l351 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QB_lo_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l353 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l354 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l355 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 600 0 0 {name=QB_lo_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l357 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l358 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l359 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QB_lo_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l361 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l362 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l363 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 600 0 0 {name=QB_lo_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l365 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l366 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l367 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QB_lo_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l369 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l370 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l371 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 600 0 0 {name=QB_lo_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l373 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l374 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l375 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 600 0 0 {name=QB_lo_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l377 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l378 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l379 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 600 0 0 {name=QB_lo_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l381 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l382 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l383 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l384 sig_type=std_logic lab=VSS}
