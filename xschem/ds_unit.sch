v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=T}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=SUMP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SUMN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=p9 sig_type=std_logic lab=src}
C {lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=p11 sig_type=std_logic lab=VDD}
T {source 2/16 um: 32 um2 for 0.4% sigma, Vdsat 0.21 V} 80 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p12 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 130 0 0 {name=p13 sig_type=std_logic lab=cas}
C {lab_pin.sym} -20 100 0 0 {name=p14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 100 0 0 {name=p15 sig_type=std_logic lab=VDD}
T {cascode W/L 0.5: Vdsat 0.13 V, same density as the fine divider} 80 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M3 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=p16 sig_type=std_logic lab=cas}
C {lab_pin.sym} -80 230 0 0 {name=p17 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -120 200 0 0 {name=p18 sig_type=std_logic lab=TB}
C {lab_pin.sym} -80 200 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=p20 sig_type=std_logic lab=cas}
C {lab_pin.sym} 120 230 0 0 {name=p21 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 80 200 0 0 {name=p22 sig_type=std_logic lab=T}
C {lab_pin.sym} 120 200 0 0 {name=p23 sig_type=std_logic lab=VDD}
T {steering pair W/L 8: under 15 mV drop at ss, -40 C} 180 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=p25 sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 350 0 0 {name=p26 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 350 0 0 {name=p27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p28 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 480 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=p30 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 450 0 0 {name=p31 sig_type=std_logic lab=VSS}
T {local driver: T = 1 turns M3 on into SUMP} 80 380 0 0 0.25 0.25 {}
