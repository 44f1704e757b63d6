v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=IBP}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RL_P w=1u l=146u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MB_P l=1u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X as=16.5p ad=16.5p ps=116.6u pd=116.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCM_P model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=RL_N w=1u l=146u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB_N l=1u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X as=16.5p ad=16.5p ps=116.6u pd=116.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CCM_N model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 300 230 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MB_D l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3p ad=1.5p ps=21.2u pd=10.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 30 0 0 {name=l17 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CIF model=cap_cmim spiceprefix=X w=60u l=60u m=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 700 230 0 0 {name=l22 sig_type=std_logic lab=OUTN}
T {R_L near 975 ohm: 0.95 V drop at 65 % of I_T} 0 -80 0 0 0.2 0.2 {}
T {bleed 21 fingers to the diode 2: 0.525 mA from 50 uA, 105 um2, Vov near 0.5 V for low gm} 0 -100 0 0 0.2 0.2 {}
T {1 pF to VCC per side for the 2.44 GHz feedthrough} 0 260 0 0 0.2 0.2 {}
T {IF pole near 15 MHz with 2 x R_L} 700 260 0 0 0.2 0.2 {}
