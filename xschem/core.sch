v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VDIG}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=LO}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=RFP}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=RFN}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=IBP}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=IBD}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=TRIM5}
C {devices/ipin.sym} -400 80 0 0 {name=p13 lab=TRIM4}
C {devices/ipin.sym} -400 120 0 0 {name=p14 lab=TRIM3}
C {devices/ipin.sym} -400 160 0 0 {name=p15 lab=TRIM2}
C {devices/ipin.sym} -400 200 0 0 {name=p16 lab=TRIM1}
C {devices/ipin.sym} -400 240 0 0 {name=p17 lab=TRIM0}
C {pairs.sym} 0 0 0 0 {name=xpairs}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l1 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l2 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l3 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -60 20 0 0 {name=l6 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} -60 40 0 0 {name=l7 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} -60 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {tails.sym} 0 400 0 0 {name=xtails}
C {devices/lab_pin.sym} -60 360 0 0 {name=l9 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} -60 380 0 0 {name=l10 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} -60 400 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -60 420 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {loads.sym} 400 0 0 0 {name=xloads}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 10 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 340 30 0 0 {name=l17 sig_type=std_logic lab=IBP}
C {trim_dac.sym} 400 400 0 0 {name=xdac}
C {devices/lab_pin.sym} 340 280 0 0 {name=l18 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 340 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 320 0 0 {name=l20 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} 340 340 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 360 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 340 380 0 0 {name=l23 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 340 400 0 0 {name=l24 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} 340 420 0 0 {name=l25 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 340 440 0 0 {name=l26 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 340 460 0 0 {name=l27 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 340 480 0 0 {name=l28 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 340 500 0 0 {name=l29 sig_type=std_logic lab=TRIM0}
