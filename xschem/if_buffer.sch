v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MF_P l=0.5u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=45p ps=329.6u pd=309u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/isolbox.sym} 350 0 0 0 {name=DI_P model=isolbox spiceprefix=X l=30u w=40u}
C {devices/lab_pin.sym} 350 -60 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 350 0 0 0 {name=l6 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 350 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QS_P model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 220 170 0 0 {name=l8 sig_type=std_logic lab=CS_P}
C {devices/lab_pin.sym} 180 200 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=ES_P}
C {devices/lab_pin.sym} 220 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 220 300 0 0 {name=RS_P w=4u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l12 sig_type=std_logic lab=ES_P}
C {devices/lab_pin.sym} 220 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MF_N l=0.5u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X as=48p ad=45p ps=329.6u pd=309u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/isolbox.sym} 750 0 0 0 {name=DI_N model=isolbox spiceprefix=X l=30u w=40u}
C {devices/lab_pin.sym} 750 -60 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 750 0 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 750 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QS_N model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 sig_type=std_logic lab=CS_N}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=ES_N}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 620 300 0 0 {name=RS_N w=4u l=72u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=ES_N}
C {devices/lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {gate area 150 um2: gain 0.95 into 5 kohm per side} 200 -80 0 0 0.2 0.2 {}
T {8 units of 50 uA, 0.4 mA per side} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 200 0 0 {name=RC_P w=2u l=144u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l40 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l41 sig_type=std_logic lab=CS_P}
C {sg13g2_pr/rsil.sym} 1200 200 0 0 {name=RC_N w=2u l=144u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l42 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l43 sig_type=std_logic lab=CS_N}
T {about 500 ohm: drops 0.17 V at -20 C so the sink stays under 1.4 V at 2.9 V} 1000 120 0 0 0.2 0.2 {}
