v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=SUMP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=SUMN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=OUTN}
T {range decode} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {static inverter} 40 200 0 0 0.2 0.2 {}
T {Rf 21.875 kOhm: 70/w + 260 l/(w + 6 nm) at w = 1 um, l = 84.37 um} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF1 w=1u l=84.37u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 400 160 0 0 {name=RF2 w=1u l=84.37u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 130 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 190 0 0 {name=l12 sig_type=std_logic lab=SUMN}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF3 w=1u l=84.37u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=A1}
T {lower range} 620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=RF4 w=1u l=84.37u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 190 0 0 {name=l16 sig_type=std_logic lab=A2}
T {T-switches, on for the lower range} 760 -120 0 0 0.2 0.2 {}
T {Off, the middle node is held at VSS, so the gate at the summing node sees a fixed voltage and its leakage does not follow the output.} 760 -100 0 0 0.2 0.2 {}
T {well at A1, so its junctions leak into A1 when off} 840 240 0 0 0.2 0.2 {}
T {well at SUMP, no body effect} 840 640 0 0 0.2 0.2 {}
T {middle node to VSS} 840 840 0 0 0.2 0.2 {}
T {narrow NMOS for little fixed leakage at 125 C, the PMOS conducts at ss} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l100 sig_type=std_logic lab=A1}
C {lab_pin.sym} 820 30 0 0 {name=l101 sig_type=std_logic lab=M1}
C {lab_pin.sym} 780 0 0 0 {name=l102 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 820 0 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MA2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l104 sig_type=std_logic lab=M1}
C {lab_pin.sym} 820 230 0 0 {name=l105 sig_type=std_logic lab=A1}
C {lab_pin.sym} 780 200 0 0 {name=l106 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 820 200 0 0 {name=l107 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MB1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l108 sig_type=std_logic lab=M1}
C {lab_pin.sym} 820 430 0 0 {name=l109 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 780 400 0 0 {name=l110 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 820 400 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MB2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l112 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 820 630 0 0 {name=l113 sig_type=std_logic lab=M1}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 820 600 0 0 {name=l115 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l116 sig_type=std_logic lab=M1}
C {lab_pin.sym} 820 830 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l118 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 820 800 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l120 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1220 30 0 0 {name=l121 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1180 0 0 0 {name=l122 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1220 0 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MA4 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l124 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1220 230 0 0 {name=l125 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1180 200 0 0 {name=l126 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1220 200 0 0 {name=l127 sig_type=std_logic lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MB3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l128 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1220 430 0 0 {name=l129 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1180 400 0 0 {name=l130 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1220 400 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MB4 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l132 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1220 630 0 0 {name=l133 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1180 600 0 0 {name=l134 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1220 600 0 0 {name=l135 sig_type=std_logic lab=SUMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l136 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1220 830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l138 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1220 800 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {wire loads} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1600 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1760 30 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l37 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1600 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l39 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1760 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
