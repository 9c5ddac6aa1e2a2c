v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=INP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUTN}
T {series resistors, 27.4 kOhm: 70/w + 260 l/(w + 6 nm) at w = 1 um, l = 105.75 um} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS1 w=1u l=105.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RS2 w=1u l=105.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 190 0 0 {name=l4 sig_type=std_logic lab=OUTN}
T {28 pF across the outputs, four 68.3 um squares under the kit's largest MIM, alternate plates on each side for symmetry} 400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CD1 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD2 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CD3 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CD4 model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=OUTP}
T {wire loads} 1200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1360 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
