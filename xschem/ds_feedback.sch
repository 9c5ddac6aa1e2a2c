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
T {switches at the summing nodes} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=A1}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {under 1% of Rf at ss, 1.08 V, -40 C} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MS2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 820 230 0 0 {name=l22 sig_type=std_logic lab=A1}
C {lab_pin.sym} 780 200 0 0 {name=l23 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 820 200 0 0 {name=l24 sig_type=std_logic lab=SUMP}
T {well at SUMP, no body effect} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS3 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS4 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1220 230 0 0 {name=l30 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=SUMN}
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
