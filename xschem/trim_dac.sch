v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VDIG}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=IBD}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=TRIM5}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=TRIM4}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=TRIM3}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=TRIM2}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=TRIM1}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=TRIM0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP_D l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP_O l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.8p ad=4.8p ps=32.6u pd=32.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l5 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=VCC}
T {IBD is a sink, so a PMOS pair turns it around into the NMOS master} 0 -400 0 0 0.2 0.2 {}
T {turn-around 16u/4u: IBD stays near 1.3 V at slow} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MM_0 l=4u w=63u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X as=18.9p ad=18.9p ps=126.6u pd=126.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l9 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {master: 9 unit widths, 12.8 uA} 0 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MU0_0 l=4u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.1p ad=2.1p ps=14.6u pd=14.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l73 sig_type=std_logic lab=DS0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l74 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MSP_0 l=0.45u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.525p ad=0.525p ps=4.1u pd=4.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l77 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 0 0 0 {name=l78 sig_type=std_logic lab=TT0}
C {devices/lab_pin.sym} -380 30 0 0 {name=l79 sig_type=std_logic lab=DS0}
C {devices/lab_pin.sym} -380 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 0 0 0 {name=MSN_0 l=0.45u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.525p ad=0.525p ps=4.1u pd=4.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 0 0 0 {name=l82 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} -230 30 0 0 {name=l83 sig_type=std_logic lab=DS0}
C {devices/lab_pin.sym} -230 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -60 0 0 {name=MIP1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 -30 0 0 {name=l85 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} -820 -60 0 0 {name=l86 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} -780 -90 0 0 {name=l87 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 -60 0 0 {name=l88 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 60 0 0 {name=MIN1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 30 0 0 {name=l89 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} -820 60 0 0 {name=l90 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} -780 90 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 60 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -60 0 0 {name=MIP2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l93 sig_type=std_logic lab=TT0}
C {devices/lab_pin.sym} -620 -60 0 0 {name=l94 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l95 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l96 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 60 0 0 {name=MIN2_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 30 0 0 {name=l97 sig_type=std_logic lab=TT0}
C {devices/lab_pin.sym} -620 60 0 0 {name=l98 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} -580 90 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 60 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MU1_0 l=4u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.2p ad=4.2p ps=28.6u pd=28.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 370 0 0 {name=l101 sig_type=std_logic lab=DS1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l102 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MSP_1 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.05p ad=1.05p ps=7.6u pd=7.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 270 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 300 0 0 {name=l110 sig_type=std_logic lab=TT1}
C {devices/lab_pin.sym} -380 330 0 0 {name=l111 sig_type=std_logic lab=DS1}
C {devices/lab_pin.sym} -380 300 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 300 0 0 {name=MSN_1 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.05p ad=1.05p ps=7.6u pd=7.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 270 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 300 0 0 {name=l114 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -230 330 0 0 {name=l115 sig_type=std_logic lab=DS1}
C {devices/lab_pin.sym} -230 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 240 0 0 {name=MIP1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 270 0 0 {name=l117 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -820 240 0 0 {name=l118 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} -780 210 0 0 {name=l119 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 240 0 0 {name=l120 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 360 0 0 {name=MIN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 330 0 0 {name=l121 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -820 360 0 0 {name=l122 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} -780 390 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 360 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 240 0 0 {name=MIP2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 270 0 0 {name=l125 sig_type=std_logic lab=TT1}
C {devices/lab_pin.sym} -620 240 0 0 {name=l126 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -580 210 0 0 {name=l127 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 240 0 0 {name=l128 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 360 0 0 {name=MIN2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 330 0 0 {name=l129 sig_type=std_logic lab=TT1}
C {devices/lab_pin.sym} -620 360 0 0 {name=l130 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} -580 390 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 360 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MU2_0 l=4u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=8.4p ad=8.4p ps=56.6u pd=56.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 670 0 0 {name=l133 sig_type=std_logic lab=DS2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l134 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 730 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 600 0 0 {name=MSP_2 l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.1p ad=2.1p ps=14.6u pd=14.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 570 0 0 {name=l149 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 600 0 0 {name=l150 sig_type=std_logic lab=TT2}
C {devices/lab_pin.sym} -380 630 0 0 {name=l151 sig_type=std_logic lab=DS2}
C {devices/lab_pin.sym} -380 600 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 600 0 0 {name=MSN_2 l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.1p ad=2.1p ps=14.6u pd=14.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 570 0 0 {name=l153 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 600 0 0 {name=l154 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} -230 630 0 0 {name=l155 sig_type=std_logic lab=DS2}
C {devices/lab_pin.sym} -230 600 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 540 0 0 {name=MIP1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 570 0 0 {name=l157 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} -820 540 0 0 {name=l158 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} -780 510 0 0 {name=l159 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 540 0 0 {name=l160 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 660 0 0 {name=MIN1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 630 0 0 {name=l161 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} -820 660 0 0 {name=l162 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} -780 690 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 660 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 540 0 0 {name=MIP2_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 570 0 0 {name=l165 sig_type=std_logic lab=TT2}
C {devices/lab_pin.sym} -620 540 0 0 {name=l166 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} -580 510 0 0 {name=l167 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 540 0 0 {name=l168 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 660 0 0 {name=MIN2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 630 0 0 {name=l169 sig_type=std_logic lab=TT2}
C {devices/lab_pin.sym} -620 660 0 0 {name=l170 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} -580 690 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 660 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MU3_0 l=4u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=16.8p ad=16.8p ps=112.6u pd=112.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 970 0 0 {name=l173 sig_type=std_logic lab=DS3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l174 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 900 0 0 {name=MSP_3 l=0.45u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.2p ad=4.2p ps=28.6u pd=28.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 870 0 0 {name=l205 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 900 0 0 {name=l206 sig_type=std_logic lab=TT3}
C {devices/lab_pin.sym} -380 930 0 0 {name=l207 sig_type=std_logic lab=DS3}
C {devices/lab_pin.sym} -380 900 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 900 0 0 {name=MSN_3 l=0.45u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.2p ad=4.2p ps=28.6u pd=28.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 870 0 0 {name=l209 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 900 0 0 {name=l210 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -230 930 0 0 {name=l211 sig_type=std_logic lab=DS3}
C {devices/lab_pin.sym} -230 900 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 840 0 0 {name=MIP1_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 870 0 0 {name=l213 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -820 840 0 0 {name=l214 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} -780 810 0 0 {name=l215 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 840 0 0 {name=l216 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 960 0 0 {name=MIN1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 930 0 0 {name=l217 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -820 960 0 0 {name=l218 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} -780 990 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 960 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 840 0 0 {name=MIP2_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 870 0 0 {name=l221 sig_type=std_logic lab=TT3}
C {devices/lab_pin.sym} -620 840 0 0 {name=l222 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -580 810 0 0 {name=l223 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 840 0 0 {name=l224 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 960 0 0 {name=MIN2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 930 0 0 {name=l225 sig_type=std_logic lab=TT3}
C {devices/lab_pin.sym} -620 960 0 0 {name=l226 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} -580 990 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 960 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MU4_0 l=4u w=112u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=33.6p ad=33.6p ps=224.6u pd=224.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l229 sig_type=std_logic lab=DS4}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l230 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1200 0 0 {name=MSP_4 l=0.45u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.4p ad=8.4p ps=56.6u pd=56.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 1170 0 0 {name=l293 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l294 sig_type=std_logic lab=TT4}
C {devices/lab_pin.sym} -380 1230 0 0 {name=l295 sig_type=std_logic lab=DS4}
C {devices/lab_pin.sym} -380 1200 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 1200 0 0 {name=MSN_4 l=0.45u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.4p ad=8.4p ps=56.6u pd=56.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 1170 0 0 {name=l297 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 1200 0 0 {name=l298 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} -230 1230 0 0 {name=l299 sig_type=std_logic lab=DS4}
C {devices/lab_pin.sym} -230 1200 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1140 0 0 {name=MIP1_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 1170 0 0 {name=l301 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} -820 1140 0 0 {name=l302 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} -780 1110 0 0 {name=l303 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 1140 0 0 {name=l304 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1260 0 0 {name=MIN1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 1230 0 0 {name=l305 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} -820 1260 0 0 {name=l306 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} -780 1290 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 1260 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1140 0 0 {name=MIP2_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 1170 0 0 {name=l309 sig_type=std_logic lab=TT4}
C {devices/lab_pin.sym} -620 1140 0 0 {name=l310 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} -580 1110 0 0 {name=l311 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 1140 0 0 {name=l312 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1260 0 0 {name=MIN2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 1230 0 0 {name=l313 sig_type=std_logic lab=TT4}
C {devices/lab_pin.sym} -620 1260 0 0 {name=l314 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} -580 1290 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 1260 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MU5_0 l=4u w=224u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X as=67.2p ad=67.2p ps=448.6u pd=448.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l317 sig_type=std_logic lab=DS5}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l318 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1500 0 0 {name=MSP_5 l=0.45u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=16.8p ad=16.8p ps=112.6u pd=112.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 1470 0 0 {name=l445 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -420 1500 0 0 {name=l446 sig_type=std_logic lab=TT5}
C {devices/lab_pin.sym} -380 1530 0 0 {name=l447 sig_type=std_logic lab=DS5}
C {devices/lab_pin.sym} -380 1500 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 1500 0 0 {name=MSN_5 l=0.45u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=16.8p ad=16.8p ps=112.6u pd=112.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -230 1470 0 0 {name=l449 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 1500 0 0 {name=l450 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -230 1530 0 0 {name=l451 sig_type=std_logic lab=DS5}
C {devices/lab_pin.sym} -230 1500 0 0 {name=l452 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1440 0 0 {name=MIP1_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 1470 0 0 {name=l453 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -820 1440 0 0 {name=l454 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} -780 1410 0 0 {name=l455 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -780 1440 0 0 {name=l456 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1560 0 0 {name=MIN1_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 1530 0 0 {name=l457 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -820 1560 0 0 {name=l458 sig_type=std_logic lab=TRIM5}
C {devices/lab_pin.sym} -780 1590 0 0 {name=l459 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 1560 0 0 {name=l460 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1440 0 0 {name=MIP2_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 1470 0 0 {name=l461 sig_type=std_logic lab=TT5}
C {devices/lab_pin.sym} -620 1440 0 0 {name=l462 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -580 1410 0 0 {name=l463 sig_type=std_logic lab=VDIG}
C {devices/lab_pin.sym} -580 1440 0 0 {name=l464 sig_type=std_logic lab=VDIG}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1560 0 0 {name=MIN2_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 1530 0 0 {name=l465 sig_type=std_logic lab=TT5}
C {devices/lab_pin.sym} -620 1560 0 0 {name=l466 sig_type=std_logic lab=TB5}
C {devices/lab_pin.sym} -580 1590 0 0 {name=l467 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 1560 0 0 {name=l468 sig_type=std_logic lab=VSS}
T {bit k: one device of 2^k unit widths, unit 7u/4u at 1.42 uA for a 2.6 mV step} 0 -250 0 0 0.2 0.2 {}
T {switch width 1.75 x 2^k um: the unit density of 0.8 uA/um holds every bit node near 0.28 V at VDIG 1.08 V, slow} -450 -80 0 0 0.2 0.2 {}
T {input inverters on VDIG: complement, then true} -850 -150 0 0 0.2 0.2 {}
