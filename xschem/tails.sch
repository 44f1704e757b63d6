v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TAILA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=TAILB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {1.5 mA: 3 x Nx=10 at the 50 uA unit density, Vce 0.31 V at a 0.35 V tail, slow} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QTA_0 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ETA_0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 20 100 0 0 {name=RTA_0 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=ETA_0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QTA_1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=ETA_1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 220 100 0 0 {name=RTA_1 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=ETA_1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QTA_2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=ETA_2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 420 100 0 0 {name=RTA_2 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 sig_type=std_logic lab=ETA_2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {1.5 mA: 3 x Nx=10 at the 50 uA unit density, Vce 0.31 V at a 0.35 V tail, slow} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QTB_0 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=ETB_0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 20 400 0 0 {name=RTB_0 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=ETB_0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QTB_1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 sig_type=std_logic lab=ETB_1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 220 400 0 0 {name=RTB_1 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=ETB_1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QTB_2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=ETB_2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 420 400 0 0 {name=RTB_2 w=5u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l35 sig_type=std_logic lab=ETB_2}
C {devices/lab_pin.sym} 420 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
