v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBPC}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=FEED}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=E}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=SUMP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SUMN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p8 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 20 30 0 0 {name=p9 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 0 0 0 {name=p11 sig_type=std_logic lab=VDD}
T {element 0.5/40 um, gate at VBPC: 20 um2 each for the carry mismatch, narrow for little junction leakage at 125 C} 80 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 150 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 0 {name=p12 sig_type=std_logic lab=drain}
C {lab_pin.sym} -80 180 0 0 {name=p13 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -120 150 0 0 {name=p14 sig_type=std_logic lab=EB}
C {lab_pin.sym} -80 150 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=p16 sig_type=std_logic lab=drain}
C {lab_pin.sym} 120 180 0 0 {name=p17 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 80 150 0 0 {name=p18 sig_type=std_logic lab=E}
C {lab_pin.sym} 120 150 0 0 {name=p19 sig_type=std_logic lab=VDD}
T {steering pair at the smallest width: it carries 7.8 nA and its drain junctions leak into SUMP and SUMN} 180 130 0 0 0.25 0.25 {}
T {every pair equal, because each element serves every bit in turn} 180 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=p21 sig_type=std_logic lab=EB}
C {lab_pin.sym} -20 300 0 0 {name=p22 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 300 0 0 {name=p23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p24 sig_type=std_logic lab=EB}
C {lab_pin.sym} 20 430 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=p26 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 400 0 0 {name=p27 sig_type=std_logic lab=VSS}
T {local inverter as in ds_unit: E high turns M2 on into SUMP} 80 330 0 0 0.25 0.25 {}
